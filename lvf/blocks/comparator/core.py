"""The comparator's bench machinery: decisions, delay and power at 200 MS/s, the sense of the outputs,
and input offset by bisection and ramp (mismatch Monte Carlo or systematic).

lvf.blocks.comparator.benches builds lab 3's benches and the sign-off on these. Every figure is
obtained twice: by ngspice's .meas (the reported figure) and by Python reading the raw waveform
or by a second method (the check). The benches read corners, supply, temperature, clock,
overdrive and load from lvf.spec; nothing here retypes them. The decks are the templates in
this block's templates/ folder; each run leaves its deck and .spiceinit in its run folder.
"""
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ... import kit, netlist, sim, spec
from ...errors import SimError

TEMPLATES = Path(__file__).parent / "templates"
N_WARM = 1  # periods before the first counted decision (start-up from the operating point)
T_SAMPLE_BEFORE_FALL = 0.1e-9  # decisions are read this long before the clock falls
T_STEP = 10e-12  # transient step and maximum step
NOISE_DELAY_EDGES = 4  # an input noise sample changes this many edge times after the period starts


@dataclass
class Decisions:
    corner: str
    view: str
    vd: list  # differential input of each period (V)
    decided: list  # +1 / -1 / 0 (invalid) from .meas, counted periods only
    # clock-to-output delay of each counted decision from .meas (s), nan if none: the later of the
    # rising output's and the falling output's crossing of half the supply (the RS latch has turned
    # over only when both have switched)
    tcq: list
    power: float  # W, from .meas AVG of the supply current
    # independent checks, from the raw waveform read in Python
    decided_py: list = field(default_factory=list)
    tcq_py: list = field(default_factory=list)
    power_py: float = math.nan  # W, from the supply charge integrated in Python
    power_q: float = math.nan  # W, from .meas INTEG of the supply current
    rundir: Path = None
    noise_sigma_v: float = 0.0  # V rms of the noise source in series with inp (0: none)
    noise_seed: int = None  # its .options seed

    @property
    def expected(self):
        return [1 if v > 0 else -1 for v in self.vd[N_WARM:]]

    @property
    def wrong(self) -> int:
        return sum(1 for d, e in zip(self.decided, self.expected) if d != e)

    @property
    def wrong_py(self) -> int:
        return sum(1 for d, e in zip(self.decided_py, self.expected) if d != e)

    @property
    def tcq_max(self) -> float:
        """Delay of the slowest decision (both outputs switched); nan (fails) when any decision has no
        output edge."""
        return math.nan if any(math.isnan(t) for t in self.tcq) else max(self.tcq)

    @property
    def tcq_max_py(self) -> float:
        return math.nan if any(math.isnan(t) for t in self.tcq_py) else max(self.tcq_py)

    @property
    def n_pos(self):
        return sum(1 for e in self.expected if e > 0)

    @property
    def n_neg(self):
        return sum(1 for e in self.expected if e < 0)


def _ports(netlist_path, cell):
    return netlist.read_subckt(netlist_path, cell, parasitics=True).ports


def _pwl(points):
    return " ".join(f"{t:.6g} {v:.6g}" for t, v in points)


def _noise(noise_sigma_v, noise_seed, noise_source, T, t_d):
    """The noise source of a decisions run, or None: noise_source as given, or lab 3's seeded
    TRRANDOM source (lvf.blocks.comparator.noise.source) made from noise_sigma_v and noise_seed,
    changing t_d after each period starts."""
    if noise_source is not None:
        return noise_source
    if isinstance(noise_sigma_v, bool) or not isinstance(noise_sigma_v, (int, float)) \
            or not math.isfinite(noise_sigma_v) or noise_sigma_v < 0:
        raise SimError(f"noise_sigma_v {noise_sigma_v!r}: a voltage >= 0 (V rms)")
    if noise_sigma_v == 0:
        return None
    from . import noise

    return noise.source(noise_sigma_v, noise_seed, period=T, delay=t_d)


def decisions(dut_netlist, cell, corner, rundir, pattern, view="sch", noise_sigma_v=0.0, noise_seed=None,
              noise_source=None, template=None) -> Decisions:
    """Run the decisions bench at one corner; return .meas figures and Python checks.

    pattern: the differential input of each period (V), the first N_WARM of them not counted; every
    counted decision must differ from the one before (each turns the RS latch over and has a delay).
    noise_sigma_v > 0 (with noise_seed) or a noise_source puts a seeded Gaussian noise voltage in
    series with inp (one sample a period, changing where the inputs change, at the start of the track
    phase). template: a deck template file (Path), default fcmp_decisions.cir.j2."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    rundir = Path(rundir)
    T = spec.period()
    t_edge = spec.condition("t_edge")
    vcm = spec.condition("vcm_cmp")
    vd = [float(v) for v in pattern]
    if len(vd) <= N_WARM or any(v == 0 or not math.isfinite(v) for v in vd):
        raise SimError("decisions: the pattern needs more than the warm-up period and no zero input")
    if any((a > 0) == (b > 0) for a, b in zip(vd[N_WARM - 1:], vd[N_WARM:])):
        raise SimError("decisions: every decision of the pattern must differ from the one before")
    n = len(vd)
    # the noise steps at the start of the track phase, just after the inputs' own edge (2 to 3
    # t_edge): a step at or just before the inputs' breakpoint stopped ngspice ("timestep too
    # small" there, seed 11, at tt with 2 t_edge and at ff with 1.5 t_edge)
    noise = _noise(noise_sigma_v, noise_seed, noise_source, T, NOISE_DELAY_EDGES * t_edge)
    t_d = 2 * t_edge  # inputs change this long after the clock fell (start of track)
    pts_p, pts_n = [(0.0, vcm + vd[0] / 2)], [(0.0, vcm - vd[0] / 2)]
    for k in range(1, n):
        t0 = k * T + t_d
        pts_p += [(t0, vcm + vd[k - 1] / 2), (t0 + t_edge, vcm + vd[k] / 2)]
        pts_n += [(t0, vcm - vd[k - 1] / 2), (t0 + t_edge, vcm - vd[k] / 2)]
    t_sample = [(k + 1) * T - T_SAMPLE_BEFORE_FALL for k in range(n)]
    t_track = [k * T for k in range(n)]
    expect = [f"{p}{k}" for k in range(N_WARM, n) for p in ("dp", "dn")] + ["iavg", "qsup"]
    deck = sim.render(
        "fcmp_decisions.cir.j2" if template is None else Path(template), TEMPLATES,
        title=f"lvf {cell} decisions {c.name} {view}", corner=c.name, models=c.models,
        model_lib=kit.model_lib(), dut_netlist=Path(dut_netlist).resolve(), dut_cell=cell,
        dut_ports=_ports(dut_netlist, cell), temp=c.temp, vdd=c.vdd, f_clk=1 / T,
        t_period=T, t_half=T / 2, t_edge=t_edge, pwl_inp=_pwl(pts_p), pwl_inn=_pwl(pts_n),
        c_out=spec.condition("c_out"), t_step=T_STEP, t_stop=n * T, n_warm=N_WARM,
        n_periods=n, t_sample=t_sample, t_track=t_track, vd=vd, t_power_from=N_WARM * T,
        raw="bench.raw", expect=expect, noise=noise,
    )
    res = sim.run(deck, rundir)
    vh = c.vdd / 2
    decided, tcq = [], []
    for k in range(N_WARM, n):
        dp, dn = res[f"dp{k}"], res[f"dn{k}"]
        decided.append(1 if (dp > vh and dn < vh) else (-1 if (dn > vh and dp < vh) else 0))
        tcq.append(max(res.get(f"tcq{k}", math.nan), res.get(f"tcqf{k}", math.nan)))
    window = (n - N_WARM) * T
    out = Decisions(corner=c.name, view=view, vd=vd, decided=decided, tcq=tcq,
                    power=-res["iavg"] * c.vdd, power_q=-res["qsup"] * c.vdd / window,
                    rundir=rundir, noise_sigma_v=noise.sigma_v if noise else 0.0,
                    noise_seed=noise.seed if noise else None)
    _check_from_raw(out, rundir / "bench.raw", c.vdd, T, N_WARM * T, n * T)
    return out


def _check_from_raw(out: Decisions, raw, vdd, T, t_from, t_to):
    """Independent figures from the waveform: decisions by which output rose first in each latch
    phase, delays from interpolated crossings (the later of that rise and the other output's fall),
    power from the integrated charge."""
    w = sim.read_raw(raw)
    t = w["time"]
    vh = vdd / 2
    clk_rise = sim.crossings(t, w["v(clk)"], vh, rising=True)
    dec, dl = [], []
    for k in range(N_WARM, N_WARM + len(out.decided)):
        lo, hi = k * T, (k + 1) * T
        edges = clk_rise[(clk_rise > lo) & (clk_rise < hi)]
        if len(edges) != 1:
            raise SimError(f"{raw}: expected one clock edge in period {k}, found {len(edges)}")
        e = edges[0]
        fp = sim.crossings(t, w["v(outp)"], vh, rising=True, after=e)
        fn = sim.crossings(t, w["v(outn)"], vh, rising=True, after=e)
        fp = fp[fp < hi][:1]
        fn = fn[fn < hi][:1]
        if len(fp) and (not len(fn) or fp[0] < fn[0]):
            first, sign = fp[0], 1
        elif len(fn):
            first, sign = fn[0], -1
        else:
            first, sign = math.nan, 0
        if sign:
            # the other output's fall: the decision is out when both have switched
            other = w["v(outn)" if sign > 0 else "v(outp)"]
            ff = sim.crossings(t, other, vh, rising=False, after=e)
            ff = ff[ff < hi][:1]
            first = max(first, ff[0]) if len(ff) else math.nan
        # a valid decision leaves exactly one output high at the end of the latch phase
        i_end = np.searchsorted(t, hi - T_SAMPLE_BEFORE_FALL)
        hp, hn = w["v(outp)"][i_end] > vh, w["v(outn)"][i_end] > vh
        if sign == 1 and not (hp and not hn) or sign == -1 and not (hn and not hp):
            sign = 0
        dec.append(sign)
        dl.append(first - e)
    m = (t >= t_from) & (t <= t_to)
    q = np.trapezoid(w["i(vdd)"][m], t[m])
    out.decided_py = dec
    out.tcq_py = dl
    out.power_py = -q * vdd / (t[m][-1] - t[m][0])


# Sense bench: the cell's ports wired by name to nodes of other names, so that no bench wiring
# can hide an inverted comparator
SENSE_NODES = {"vdd": "s_vdd", "vss": "s_vss", "clk": "s_ck", "clkb": "s_ckb", "inp": "s_hi",
               "inn": "s_lo", "outp": "s_oa", "outn": "s_ob"}
SENSE_LSB = 4  # input held at +-4 LSB: far beyond any offset of the budget


@dataclass
class Sense:
    corner: str
    view: str
    vd: float  # V, held positive in the first two periods and negative in the next two
    outp: tuple  # outp at the end of the 2nd and 4th latch phases (V)
    outn: tuple
    vdd: float
    rundir: Path = None

    @property
    def wrong(self) -> int:
        """Of the two static decisions, those where outp is not high for inp > inn and low for inp < inn."""
        h = self.vdd / 2
        ok_pos = self.outp[0] > h > self.outn[0]
        ok_neg = self.outn[1] > h > self.outp[1]
        return (not ok_pos) + (not ok_neg)


def sense(dut_netlist, cell, corner, rundir, view="sch") -> Sense:
    """outp must be high when inp > inn: a static large input of each sign, read from the waveform."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    rundir = Path(rundir)
    ports = [p.lower() for p in _ports(dut_netlist, cell)]
    missing = sorted(set(SENSE_NODES) - set(ports))
    extra = sorted(set(ports) - set(SENSE_NODES))
    if missing or extra:
        raise SimError(f"sense bench: {cell} ports {ports} are not the comparator's "
                       f"(missing {missing}, unknown {extra})")
    T = spec.period()
    vd = SENSE_LSB * spec.lsb()
    deck = sim.render(
        "fcmp_sense.cir.j2", TEMPLATES, title=f"lvf {cell} sense {c.name} {view}", models=c.models,
        model_lib=kit.model_lib(), dut_netlist=Path(dut_netlist).resolve(), dut_cell=cell,
        node=SENSE_NODES, dut_nodes=[SENSE_NODES[p] for p in ports], temp=c.temp, vdd=c.vdd,
        t_period=T, t_half=T / 2, t_edge=spec.condition("t_edge"), vcm=spec.condition("vcm_cmp"),
        vd=vd, t_swap=2 * T + 2 * spec.condition("t_edge"), c_out=spec.condition("c_out"),
        t_step=T_STEP, t_stop=4 * T, raw="bench.raw",
    )
    sim.run(deck, rundir)
    w = sim.read_raw(rundir / "bench.raw")
    t = w["time"]
    at = [np.searchsorted(t, (k + 1) * T - T_SAMPLE_BEFORE_FALL) for k in (1, 3)]
    op = w[f"v({SENSE_NODES['outp']})"]
    on = w[f"v({SENSE_NODES['outn']})"]
    return Sense(corner=c.name, view=view, vd=vd, outp=tuple(float(op[i]) for i in at),
                 outn=tuple(float(on[i]) for i in at), vdd=c.vdd, rundir=rundir)


@dataclass
class Offsets:
    corner: str
    seed: int
    n_mc: int
    v_range: float
    bisect: list  # offsets by bisection (V); +-inf where outside the search range
    ramp: list  # offsets by the slow ramp (V); +-inf where outside the ramp
    ramp_step: float  # ramp change per period (V): the ramp's resolution
    resolution: float  # width of the bisection's last interval (V)
    rundir: Path = None

    @staticmethod
    def _sigma(v):
        a = np.array(v, dtype=float)
        return float(np.std(a, ddof=1)) if len(a) > 1 and np.all(np.isfinite(a)) else math.inf

    @property
    def sigma(self):
        return self._sigma(self.bisect)

    @property
    def sigma_ramp(self):
        return self._sigma(self.ramp)

    @property
    def worst(self):
        return float(np.max(np.abs(self.bisect)))

    @property
    def worst_ramp(self):
        return float(np.max(np.abs(self.ramp)))

    @property
    def mean(self):
        return float(np.mean(self.bisect))


N_BISECT = 12
N_BIS_PERIODS = 2
N_RAMP = 64


def offset_mc(dut_netlist, cell, rundir, n_mc=5, seed=11, corner="tt", v_range=None,
              mismatch=True, n_bisect=N_BISECT, n_ramp=N_RAMP, template=None) -> Offsets:
    """Input offset of n_mc mismatch draws (the corner's _mm models), by bisection and by ramp.

    The search range defaults to 4/3 of the worst-offset limit, so a draw at the limit is
    still measured; a draw beyond the range reports +-inf (and fails the limit). template: a
    deck template file (Path) with this bench's placeholders, default fcmp_offset.cir.j2."""
    if mismatch:
        sim.check_draws(n_mc, "the offset Monte Carlo")
        sim.check_seed(seed)  # before the run folder is made
    c = spec.corner(corner)
    if v_range is None:
        v_range = round(4 / 3 * spec.row("fcmp_offset_worst").limit * 1e-3, 6)
    rundir = Path(rundir)
    T = spec.period()
    t_edge = spec.condition("t_edge")
    t_ramp = n_ramp * T
    deck = sim.render(
        "fcmp_offset.cir.j2" if template is None else Path(template), TEMPLATES,
        title=f"lvf {cell} offset {c.name}" + (f" seed {seed}" if mismatch else " (no mismatch)"),
        corner=c.name, models=c.mc_models if mismatch else c.models, mismatch=mismatch,
        model_lib=kit.model_lib(), dut_netlist=Path(dut_netlist).resolve(), dut_cell=cell,
        dut_ports=_ports(dut_netlist, cell), temp=c.temp, vdd=c.vdd, t_period=T, t_half=T / 2,
        t_edge=t_edge, vcm=spec.condition("vcm_cmp"), c_out=spec.condition("c_out"),
        seed=seed, n_mc=n_mc, n_bisect=n_bisect, n_bis_periods=N_BIS_PERIODS,
        t_bis=N_BIS_PERIODS * T, t_bis_sample=N_BIS_PERIODS * T - T_SAMPLE_BEFORE_FALL,
        v_range=v_range, n_ramp=n_ramp, t_ramp=t_ramp, t_step=T_STEP,
        expect=[f"bis{k}" for k in range(n_mc)],
    )
    res = sim.run(deck, rundir)
    if mismatch:
        sim.check_seed_taken(rundir / "bench.log", seed, res)  # a refused seed draws another sample each run
    resolution = 2 * v_range / 2 ** n_bisect
    bis, ramp = [], []
    for k in range(n_mc):
        v = res[f"bis{k}"]
        if v > v_range - 2 * resolution:
            v = math.inf
        elif v < -v_range + 2 * resolution:
            v = -math.inf
        bis.append(v)
        tf = res.get(f"tfirst{k}")
        ramp.append(_ramp_offset(tf, T, t_ramp, v_range))
    return Offsets(corner=c.name, seed=seed, n_mc=n_mc, v_range=v_range, bisect=bis,
                   ramp=ramp, ramp_step=2 * v_range * T / t_ramp, resolution=resolution,
                   rundir=rundir)


def _ramp_offset(t_first, T, t_ramp, v_range):
    """Offset from the time of the first positive decision on the ramp: the input at that
    decision's sampling edge and at the one before bracket the offset; take the middle."""
    if t_first is None or math.isnan(t_first):
        return math.inf  # never decided positive: offset above the ramp's end
    k = math.floor(t_first / T)
    t_edge = k * T + T / 2  # the clock edge that started this latch phase
    if t_edge > t_first:
        t_edge -= T
    if t_edge - T < 0:
        return -math.inf  # positive from the first decision: offset below the ramp's start

    def vd(t):
        return v_range * (-1 + 2 * t / t_ramp)

    return (vd(t_edge) + vd(t_edge - T)) / 2


def offset_sys(dut_netlist, cell, rundir, corner="tt") -> Offsets:
    """Systematic input offset: the offset bench on the corner's models without mismatch, so
    what remains is the asymmetry of the circuit or of its layout's parasitics. The search
    spans twice the limit (an offset beyond it reports +-inf and fails), in 10 bisection
    steps and a 16-period ramp, which keeps the run short on an extracted netlist."""
    v_range = round(2 * spec.row("cmp_offset_sys").limit * 1e-3, 6)
    return offset_mc(dut_netlist, cell, rundir, n_mc=1, corner=corner, mismatch=False,
                     v_range=v_range, n_bisect=10, n_ramp=16)
