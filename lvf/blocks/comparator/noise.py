"""Lab 3: the comparator's noise, the brief's way (brief, line 17): "Its noise comes from trnoise
sources sized from .noise and checked on a static case."

- density(): `.noise` at the first stage's track-phase operating point (clk low, clkb high, both
  inputs at vcm_cmp); the input-referred density over frequency, and sigma_v, that density
  integrated over the noise bandwidth of the first stage's output pole (see density()).
- source(): a seeded, reproducible Gaussian noise voltage in series with inp, one new sample a
  clock period, changing at the start of the track phase. ngspice's TRNOISE could not be made
  reproducible with any seed setting; TRRANDOM (type 2, Gaussian) with `.options seed=N` can
  (../shared/notes/toolchain-facts.md). Its samples do not depend on the time step.
  source_run() runs the source alone and reads its samples back.
- static(): the input held at a few differential levels about zero, a fixed count of decisions
  at each with the source on; the fraction of ones fitted by a Gaussian CDF (probit, maximum
  likelihood, offset and sigma free) gives sigma with a profile-likelihood interval.
- check(): for the grader, the reason a static case fails ("noise off", ...), or None.

Every deck is left in its run folder with its .spiceinit (`ngspice -b bench.cir` reruns it).
"""
import math
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy import optimize, special, stats

from ... import kit, netlist, sim, spec, xschem
from ...errors import LvfError, SimError
from ...runs import fresh

TEMPLATES = Path(__file__).parent / "templates"
PORTS = ("vdd", "vss", "clk", "clkb", "inp", "inn", "outp", "outn")
OUT_NODES = ("x1", "x2")  # the first stage's outputs (the paper's Fig. 5)
K_B = 1.380649e-23  # J/K

# .noise and .ac sweep: 50 points a decade from 1 kHz (flicker noise below it is a slow offset
# drift, not decision noise) to 1 THz (the output density has fallen more than 30x below its plateau)
F_START, F_STOP, POINTS = 1e3, 1e12, 50
F_REF = 1e6  # the low-frequency gain A0 is read here: above the flicker corner, far below the pole
GAMMA_SAT = 2 / 3  # channel noise factor of a saturated device (long-channel value)

LEVELS = (-2, -1, 0, 1, 2)  # static case levels, in units of level_scale
N_LEVELS_MIN = 5
N_PER_LEVEL_MIN = 200
N_WARM = 1  # the first period starts from the operating point and is not counted
T_STEP_STATIC = 50e-12  # max step: gave the same codes as 10 ps (docs/lab3-noise.md)
T_READ_BEFORE_FALL = 0.1e-9  # decisions are read this long before the clock falls
CONF = 0.95  # confidence of the sigma interval
NOISE_OFF_V = 1e-9  # V rms: injected samples below this read back as no noise
JOBS = 2  # ngspice processes at once in static()

def _render(template, **params):
    return sim.render(template, TEMPLATES, **params)


def _corner(corner):
    return spec.corner(corner) if isinstance(corner, str) else corner


def _dut(dut, cell, rundir):
    """The cell's SPICE netlist: `dut` itself, or an xschem schematic (.sch) netlisted into
    rundir/netlist. Returns (path, ports); refused unless the ports are the comparator's."""
    dut = Path(dut)
    path = xschem.netlist(dut, rundir / "netlist", cell) if dut.suffix == ".sch" else dut
    ports = [p.lower() for p in netlist.read_subckt(path, cell, parasitics=True).ports]
    missing = sorted(set(PORTS) - set(ports))
    extra = sorted(set(ports) - set(PORTS))
    if missing or extra:
        raise LvfError(f"{dut}: subckt {cell} ports {' '.join(ports)} are not the comparator's "
                       f"(missing {missing}, unknown {extra})")
    return path, ports


def _node(name, ports):
    """The bench's name for a node of the cell: a port is wired to the bench node of its name;
    an internal node is reached as ngspice names it inside the instance, xdut.<node>."""
    n = name.lower()
    return n if n in ports else f"xdut.{n}"


# ---------------------------------------------------------------------------------------------
# density


@dataclass
class Density:
    corner: str
    out: tuple  # the first stage's output nodes (differential output v(out[0]) - v(out[1]))
    freq: np.ndarray  # Hz
    density: np.ndarray  # V/sqrt(Hz), input-referred (ngspice's inoise_spectrum)
    out_density: np.ndarray  # V/sqrt(Hz) at the differential output (onoise_spectrum)
    gain: np.ndarray  # |v(out) / vd| from the AC analysis, on the same frequencies
    a0: float  # low-frequency gain at F_REF (Python, from the AC data)
    f_pole: float  # Hz, -3 dB frequency of the gain (Python, from the AC data)
    bandwidth: float  # Hz, B = pi/2 f_pole
    sigma_v: float  # V rms: the input-referred density integrated from F_START to B
    # checks
    a0_meas: float  # .meas
    f_pole_meas: float  # .meas
    sigma_out: float  # V rms: ngspice's integral of the output density over the sweep, / a0
    sigma_hand: float  # V rms: the hand density from the operating point, times B
    density_hand: float  # V/sqrt(Hz)
    hand_terms: dict = field(default_factory=dict)  # device -> (region, noise current PSD, weight)
    gm_in: float = math.nan  # S, the input pair's gm at the operating point
    rundir: Path = None

    def density_at(self, f):
        """Input-referred density at f (log-log interpolation)."""
        return float(np.exp(np.interp(np.log(f), np.log(self.freq), np.log(self.density))))


def _integrate(f, psd, f_lo, f_hi):
    """Integral of psd over [f_lo, f_hi] (trapezoids on the sweep, the ends interpolated)."""
    inside = (f > f_lo) & (f < f_hi)
    ff = np.concatenate(([f_lo], f[inside], [f_hi]))
    pp = np.concatenate(([np.interp(f_lo, f, psd)], psd[inside], [np.interp(f_hi, f, psd)]))
    return float(np.trapezoid(pp, ff))


def _pole(f, gain, a0):
    """First frequency where the gain falls to a0/sqrt(2) (interpolated in log f)."""
    target = a0 / math.sqrt(2)
    below = np.where(gain < target)[0]
    if not len(below) or below[0] == 0:
        raise SimError(f"density: the gain never falls to a0/sqrt(2) ({a0:.3g}) in the sweep")
    i = below[0]
    lf = np.log(f[i - 1]) + (np.log(f[i]) - np.log(f[i - 1])) * (gain[i - 1] - target) / (
        gain[i - 1] - gain[i])
    return float(np.exp(lf))


def _hand_devices(sub, out):
    """Kit transistors with drain or source on an output node, with the weight of their noise
    current in the differential output (1: between one output and elsewhere; 4: between the two
    outputs, as the reset switch), and the input pair (gate on inp or inn)."""
    outs = {o.lower() for o in out}
    devs, pair = [], []
    for d in sub.devices:
        if d.model not in netlist.ALLOWED_MODELS or len(d.nodes) < 4:
            continue
        dr, g, s = (n.lower() for n in d.nodes[:3])
        on = {dr, s} & outs
        if not on:
            continue
        devs.append((d, 4 if len(on) == 2 else 1))
        if g in ("inp", "inn"):
            pair.append(d)
    return devs, pair


def _op_expr(d, what):
    return f"@m.xdut.{d.name.lower()}.m{d.model.lower()}[{what}]"


def density(dut, cell, corner, rundir, out=OUT_NODES, f_start=F_START, f_stop=F_STOP,
            points=POINTS) -> Density:
    """The first stage's noise density, input-referred, and sigma_v.

    The deck holds clk low and clkb high (the track phase), both inputs at vcm_cmp, and drives
    them from one differential source vd through noiseless VCVS (+vd/2, -vd/2); the output is the
    first stage's differential output v(out[0]) - v(out[1]) (x1, x2: internal nodes, reached as
    v(xdut.x1) inside the instance). ngspice's inoise_spectrum is the output density over the
    gain from vd.

    Bandwidth. The comparator decides on the differential voltage the first stage holds on
    x1/x2 when the clock rises: the reset switch opens at that edge, and the latch regenerates from
    what the output held (the window before it adds gain, not bandwidth). In track
    the output is a single pole, H(f) = A0 / (1 + j f/f_p) (reset switch and loads against the
    nodes' capacitance), and the track phase (about 2.4 ns) lasts forty time constants
    1/(2 pi f_p) or more (37 at ss), so the held voltage carries the noise of every frequency weighted by |H|^2:

        sigma_out^2 = integral S_in(f) |H(f)|^2 df = S_in A0^2 (pi/2) f_p   (S_in flat),

    and referred to the input, sigma_v^2 = S_in B with B = (pi/2) f_p, the noise bandwidth of a
    single pole. f_p is the -3 dB frequency of |v(out)/vd| from the AC analysis in the same deck.
    sigma_v is the input-referred density integrated from f_start to B (flicker noise below
    f_start is a slow drift of the offset, not decision noise).

    Checks returned beside it: sigma_out, ngspice's own integral of the output density over the
    whole sweep divided by A0 (the held voltage's noise without the single-pole assumption), and
    sigma_hand, a hand density from the operating point of the same deck times B: every
    transistor with drain or source on an output node adds a noise current, 4kT (2/3) gm when
    saturated (|vds| > |vdsat|) and 4kT gds in triode (a switch or a load; gamma = 1 at small
    vds); one between the two outputs counts 4 times (it drives both); referred to the input by
    the input pair's gm: S_in = sum(weight x S_i) / gm_in^2 (the output conductance cancels).
    sigma_hand is nan when no transistor at the cell's top level has its gate on inp or inn and
    its drain or source on an output node (the first stage inside a sub-cell).
    """
    c = _corner(corner)
    if not (0 < f_start < F_REF < f_stop) or int(points) < 10:
        raise LvfError(f"density: the sweep must start below {F_REF:g} Hz, end above it, "
                       f"with at least 10 points a decade")
    if len(out) != 2:
        raise LvfError(f"density: give two output nodes (the first stage's differential output), not {out!r}")
    rundir = fresh(rundir, keep=(dut,))
    path, ports = _dut(dut, cell, rundir)
    sub = netlist.read_subckt(path, cell, parasitics=True)
    devs, pair = _hand_devices(sub, out)
    op = [(f"{d.name.lower()}.{w}", _op_expr(d, w)) for d, _ in devs
          for w in ("gm", "gds", "vds", "vdsat")]
    expect = ["a0", "fpole", "onoise_total"] + [n for n, _ in op]
    deck = _render(
        "cmp_noise_density.cir.j2", title=f"lvf {cell} noise density {c.name}", corner=c.name,
        models=c.models, model_lib=kit.model_lib(), dut_netlist=Path(path).resolve(),
        dut_cell=cell, dut_ports=ports, temp=c.temp, vdd=c.vdd, vcm=spec.condition("vcm_cmp"),
        c_out=spec.condition("c_out"), out_p=_node(out[0], ports), out_n=_node(out[1], ports),
        op=op, points=int(points), f_start=f_start, f_stop=f_stop, f_ref=F_REF,
        ac_file="ac.txt", noise_file="noise.txt", expect=expect,
    )
    res = sim.run(deck, rundir)
    ac = np.loadtxt(rundir / "ac.txt", ndmin=2)
    nz = np.loadtxt(rundir / "noise.txt", ndmin=2)
    f, gain = ac[:, 0], ac[:, 1]
    fn, s_out, s_in = nz[:, 0], nz[:, 1], nz[:, 3]
    if len(fn) != len(f) or not np.allclose(fn, f, rtol=1e-9):
        raise SimError(f"density: the AC and noise sweeps differ (see {rundir})")
    a0 = float(np.exp(np.interp(np.log(F_REF), np.log(f), np.log(gain))))
    fp = _pole(f, gain, a0)
    bw = math.pi / 2 * fp
    sigma_v = math.sqrt(_integrate(f, s_in ** 2, f_start, bw))

    # hand calculation from the operating point
    kt4 = 4 * K_B * (c.temp + 273.15)
    terms, s_num = {}, 0.0
    for d, weight in devs:
        n = d.name.lower()
        gm, gds = res[f"{n}.gm"], res[f"{n}.gds"]
        sat = abs(res[f"{n}.vds"]) > abs(res[f"{n}.vdsat"])
        s_i = kt4 * GAMMA_SAT * gm if sat else kt4 * gds
        terms[d.name] = ("sat" if sat else "triode", s_i, weight)
        s_num += weight * s_i
    gm_in = float(np.mean([res[f"{d.name.lower()}.gm"] for d in pair])) if pair else math.nan
    s_hand = s_num / gm_in ** 2 if pair else math.nan
    return Density(
        corner=c.name, out=tuple(out), freq=f, density=s_in, out_density=s_out, gain=gain,
        a0=a0, f_pole=fp, bandwidth=bw, sigma_v=sigma_v, a0_meas=res["a0"],
        f_pole_meas=res["fpole"], sigma_out=res["onoise_total"] / a0,
        sigma_hand=math.sqrt(s_hand * bw), density_hand=math.sqrt(s_hand), hand_terms=terms,
        gm_in=gm_in, rundir=rundir,
    )


# ---------------------------------------------------------------------------------------------
# the transient noise source

@dataclass(frozen=True)
class NoiseSource:
    """A Gaussian noise voltage between `plus` and `minus` (plus = minus + noise): a new sample
    every `period`, the first `delay` after t = 0 (0 before it), held until the next."""
    sigma_v: float
    seed: int
    period: float
    delay: float
    plus: str = "inp"
    minus: str = "inp_dc"
    name: str = "Vnoise"

    @property
    def lines(self) -> list:
        """The element line(s) for the deck: TRRANDOM type 2 (Gaussian: sigma, mean 0)."""
        return [f"{self.name} {self.plus} {self.minus} dc 0 trrandom(2 {self.period:.9g} "
                f"{self.delay:.9g} {self.sigma_v:.9g} 0)"]

    @property
    def options(self) -> str:
        """The line that seeds ngspice's generator (TRRANDOM draws from it)."""
        return f".options seed={self.seed}"

    def t_sample(self, k):
        """A time inside sample k's hold interval (its middle)."""
        return self.delay + (k + 0.5) * self.period


def _check_sigma(sigma_v):
    if isinstance(sigma_v, bool) or not isinstance(sigma_v, (int, float)) \
            or not math.isfinite(sigma_v) or sigma_v < 0:
        raise LvfError(f"noise sigma {sigma_v!r}: give a finite voltage >= 0")
    return float(sigma_v)


def source(sigma_v, seed, period=None, delay=None, plus="inp", minus="inp_dc",
           name="Vnoise") -> NoiseSource:
    """The seeded noise source for a decision bench: sigma_v (V rms) in series with inp (the
    bench drives `minus` with the input and wires `plus` to the cell's inp), one new sample a
    clock `period` (default the spec's), changing `delay` after each period starts (default two
    edge times: the clock has fallen, the track phase begins; as the decisions bench changes its
    inputs). Put `options` (.options seed=N) and `lines` into the deck. sigma_v = 0 is a source
    that stays at 0 (noise off)."""
    sigma_v = _check_sigma(sigma_v)
    sim.check_seed(seed)
    period = spec.period() if period is None else period
    delay = 2 * spec.condition("t_edge") if delay is None else delay
    if not period > 0:
        raise LvfError(f"noise source: period {period!r} must be > 0")
    if not 0 <= delay < period / 2:
        raise LvfError(f"noise source: delay {delay!r} must lie in the track phase (0 to {period / 2:g} s)")
    return NoiseSource(sigma_v=sigma_v, seed=seed, period=period, delay=delay, plus=plus,
                       minus=minus, name=name)


def _check_seed_taken(rundir, seed, res):
    """SimError unless ngspice took `seed`: no refusal in the log, and $rndseed echoed as it."""
    log = Path(rundir) / "bench.log"
    text = log.read_text(errors="replace")
    if "Cannot convert 'option seed" in text or res.get("seed") != float(seed):
        raise SimError(f"ngspice did not take seed {seed} (see {log})")


@dataclass
class SourceRun:
    samples: np.ndarray  # V, one a period, read in the middle of each hold interval
    change_times: np.ndarray  # s, where the value starts to change
    source: NoiseSource
    rundir: Path = None


def source_run(sigma_v, seed, n, rundir, period=None, delay=None) -> SourceRun:
    """Run the noise source alone for n periods and read its samples back from the raw file."""
    src = source(sigma_v, seed, period, delay, plus="nz", minus="nref")
    if isinstance(n, bool) or not isinstance(n, int) or n < 2:
        raise LvfError(f"noise source run: n {n!r} must be a whole number >= 2")
    rundir = fresh(rundir)
    t_stop = src.delay + n * src.period
    deck = _render("cmp_noise_source.cir.j2", title=f"lvf noise source seed {seed}", n=n,
                   t_period=src.period, sigma_v=src.sigma_v, delay=src.delay,
                   options=src.options, lines=src.lines, plus=src.plus, minus=src.minus,
                   t_step=src.period / 4, t_stop=t_stop, raw="bench.raw")
    res = sim.run(deck, rundir)
    _check_seed_taken(rundir, seed, res)
    w = sim.read_raw(rundir / "bench.raw")
    t, v = w["time"], w[f"v({src.plus})"] - w[f"v({src.minus})"]
    samples = np.array([v[np.searchsorted(t, src.t_sample(k))] for k in range(n)])
    moved = np.where(np.diff(v) != 0)[0]
    return SourceRun(samples=samples, change_times=t[moved], source=src, rundir=rundir)


# ---------------------------------------------------------------------------------------------
# the probit fit


@dataclass
class ProbitFit:
    sigma: float  # V; None when not measurable
    sigma_ci: tuple  # (lo, hi) V at CONF, profile likelihood; lo may be 0, hi inf
    offset: float  # V: the input at which half the decisions are ones
    reason: str = None  # why sigma is not measurable, else None


def _nll(mu, log_s, x, k, n):
    z = (x - mu) / math.exp(log_s)
    return -float(np.sum(k * special.log_ndtr(z) + (n - k) * special.log_ndtr(-z)))


def fit_probit(levels, ones, n, conf=CONF) -> ProbitFit:
    """Maximum-likelihood fit of P(one | v) = Phi((v - offset) / sigma) to `ones` of `n`
    decisions at each level v (V); sigma's interval from the profile likelihood (2 dlnL =
    chi2_1(conf)). sigma is not measurable (None, with the reason) when fewer than two levels
    have both outcomes: the likelihood is then largest as sigma goes to 0."""
    x = np.asarray(levels, dtype=float)
    k = np.asarray(ones, dtype=float)
    n = np.broadcast_to(np.asarray(n, dtype=float), x.shape)
    if k.shape != x.shape or np.any(k < 0) or np.any(k > n) or np.any(n <= 0):
        raise LvfError(f"probit fit: give 0 <= ones <= n > 0 at each of the {len(x)} levels")
    mixed = int(np.sum((k > 0) & (k < n)))
    if mixed < 2:
        return ProbitFit(None, (None, None), None,
                         f"{mixed} level{'s' if mixed != 1 else ''} with both outcomes: sigma is "
                         "below the levels' spacing")
    span = float(np.ptp(x)) or 1.0
    xs = x / span  # fit in units of the span
    frac = k / n
    order = np.argsort(xs)
    mu0 = float(np.interp(0.5, frac[order], xs[order])) if np.all(np.diff(frac[order]) >= 0) \
        else float(np.mean(xs))
    fit = optimize.minimize(lambda p: _nll(p[0], p[1], xs, k, n), [mu0, math.log(0.25)],
                            method="Nelder-Mead", options={"xatol": 1e-9, "fatol": 1e-12,
                                                           "maxiter": 4000})
    if not fit.success:
        return ProbitFit(None, (None, None), None, f"the fit did not converge ({fit.message})")
    mu, ls = fit.x
    best = fit.fun

    def prof(log_s):
        r = optimize.minimize_scalar(lambda m: _nll(m, log_s, xs, k, n),
                                     bracket=(mu - 0.1, mu + 0.1))
        return r.fun

    target = best + stats.chi2.ppf(conf, 1) / 2
    bounds = []
    for far in (ls - 8.0, ls + 8.0):
        if prof(far) < target:
            bounds.append(0.0 if far < ls else math.inf)
        else:
            bounds.append(span * math.exp(optimize.brentq(lambda s: prof(s) - target,
                                                          *sorted((ls, far)), xtol=1e-10)))
    return ProbitFit(sigma=span * math.exp(ls), sigma_ci=tuple(bounds), offset=float(span * mu))


# ---------------------------------------------------------------------------------------------
# the static case


@dataclass
class Static:
    corner: str
    seed: int
    sigma_v: float  # V, the injected source's sigma (0: the source stays at 0)
    noise: bool  # False: no noise source in the deck at all
    levels: list  # V, differential input of each level
    n_per_level: int
    ones: list  # outp high (and outn low) at the end of the latch phase, per level
    zeros: list  # outn high (and outp low)
    invalid: list  # neither or both high
    sigma: float  # V, fitted; None when not measurable
    sigma_ci: tuple  # (lo, hi) V
    offset: float  # V, fitted
    reason: str  # why sigma is not measurable ("noise off: ..."), else None
    # checks, from the samples read back from the raw file
    samples_std: float  # V, standard deviation of every injected sample of the counted periods
    threshold: float  # V, the single input threshold that best separates ones from zeros
    threshold_errors: int  # decisions that the best single threshold gets wrong
    seeds: list  # the seed of each level's source
    decisions: list = field(default_factory=list)  # per level: array of 1 / 0 / -1 (invalid)
    samples: list = field(default_factory=list)  # per level: array of injected samples (V)
    t_step: float = T_STEP_STATIC
    level_times: list = field(default_factory=list)  # s, wall time of each level's ngspice
    level_points: list = field(default_factory=list)  # time points of each level's transient
    run_time: float = math.nan  # s, wall time of the whole static case
    rundir: Path = None

    @property
    def measurable(self) -> bool:
        return self.sigma is not None


def level_seed(seed, k):
    """The seed of level k's source: drawn from `seed` and k by numpy's SeedSequence, so that the
    levels' samples are independent and no two runs' seeds share a level's sequence."""
    state = np.random.SeedSequence([seed, k]).generate_state(1, dtype=np.uint32)[0]
    return int(state) % sim.SEED_MAX + 1


def _validate_static(sigma_v, seed, levels, n_per_level, jobs):
    sigma_v = _check_sigma(sigma_v)
    sim.check_seed(seed)
    if isinstance(n_per_level, bool) or not isinstance(n_per_level, int) \
            or n_per_level < N_PER_LEVEL_MIN:
        raise LvfError(f"static case: n_per_level {n_per_level!r}: give a whole number of at least "
                       f"{N_PER_LEVEL_MIN} decisions a level")
    try:
        lv = [float(v) for v in levels]
    except (TypeError, ValueError):
        raise LvfError(f"static case: levels {levels!r} must be numbers") from None
    if len(set(lv)) < N_LEVELS_MIN or not all(math.isfinite(v) for v in lv):
        raise LvfError(f"static case: {len(set(lv))} distinct levels; give at least {N_LEVELS_MIN} "
                       "finite levels about zero")
    if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
        raise LvfError(f"static case: jobs {jobs!r} must be a whole number >= 1")
    return sigma_v, lv


def _best_threshold(u, d):
    """The threshold on u that best separates d = 1 (above) from d = 0; (threshold, errors)."""
    o = np.argsort(u)
    u, d = u[o], d[o]
    # errors with the threshold below element i: ones below it + zeros from i on
    ones_below = np.concatenate(([0], np.cumsum(d == 1)))
    zeros_above = np.concatenate(([0], np.cumsum((d == 0)[::-1])))[::-1]
    err = ones_below + zeros_above
    i = int(np.argmin(err))
    lo = u[i - 1] if i > 0 else u[0] - 1e-3
    hi = u[i] if i < len(u) else u[-1] + 1e-3
    return float((lo + hi) / 2), int(err[i])


def static(dut, cell, corner, rundir, sigma_v, seed, levels=LEVELS, n_per_level=N_PER_LEVEL_MIN,
           level_scale=None, noise=True, t_step=T_STEP_STATIC, jobs=JOBS, held=False) -> Static:
    """The static case: the differential input held at each level (levels x level_scale volts;
    level_scale defaults to sigma_v, or to the cmp_noise row's limit when sigma_v is 0), the noise
    source on (noise=False leaves it out of the deck), n_per_level counted decisions a level, one
    ngspice process a level (`jobs` at once), each level's source seeded by level_seed(seed, k).
    Ones (outp high, outn low just before the clock falls) are counted from the raw waveform and
    fitted by fit_probit(); the injected samples are read back from v(inp) in mid-track.
    held=True is for a cell whose outputs hold each decision through the next track phase (lab 3's
    RS latch): its decisions are read just before the next clock rises, so that a slow decision
    near zero input (where the latch regenerates slowest) is read once it has settled.

    Noise off: ngspice adds no device noise in a transient, so without the source (noise=False)
    or with a zero one the decisions are deterministic. Measured on the spine comparator (lab 3's first stage, since retired): with no source all
    200 decisions at 0 V were ones; with a zero source they alternated 1, 0, 1, ... (100 of
    200): at 0 V the comparator sits within microvolts of its threshold, where the previous
    decision tips it. So noise off is told by the samples read back (below NOISE_OFF_V rms),
    not by the counts, and sigma is then reported as not measurable ("noise off: ...") whatever
    the counts show. Fewer than two mixed levels with noise injected: "sigma not measurable"."""
    sigma_v, lv = _validate_static(sigma_v, seed, levels, n_per_level, jobs)
    if level_scale is None:
        level_scale = sigma_v if sigma_v > 0 else spec.row("cmp_noise").limit * 1e-3
    if not (isinstance(level_scale, (int, float)) and math.isfinite(level_scale) and level_scale > 0):
        raise LvfError(f"static case: level_scale {level_scale!r} must be a voltage > 0")
    vds = [v * level_scale for v in lv]
    c = _corner(corner)
    t_start = time.monotonic()
    rundir = fresh(rundir, keep=(dut,))
    path, ports = _dut(dut, cell, rundir)
    T = spec.period()
    t_edge = spec.condition("t_edge")
    vcm = spec.condition("vcm_cmp")
    n_periods = N_WARM + n_per_level
    seeds = [level_seed(seed, k) for k in range(len(vds))]

    def one(k):
        src = source(sigma_v, seeds[k], T, 2 * t_edge, plus="inp", minus="inp_dc")
        vd = vds[k]
        deck = _render(
            "cmp_noise_static.cir.j2",
            title=f"lvf {cell} noise static {c.name} level {k} seed {seeds[k]}", corner=c.name,
            models=c.models, model_lib=kit.model_lib(), dut_netlist=Path(path).resolve(),
            dut_cell=cell, dut_ports=ports, temp=c.temp, vdd=c.vdd, f_clk=1 / T, t_period=T,
            t_half=T / 2, t_edge=t_edge, vcm=vcm, vd=vd, c_out=spec.condition("c_out"),
            noise_lines=src.lines if noise else [], options=src.options, n_periods=n_periods,
            n_warm=N_WARM, t_step=t_step, t_stop=n_periods * T + (T / 2 if held else 0), raw="bench.raw",
            expect=["seed"] if noise else [],
        )
        d = rundir / f"level{k}"
        t0 = time.monotonic()
        res = sim.run(deck, d)
        if noise:
            _check_seed_taken(d, seeds[k], res)
        dt = time.monotonic() - t0
        w = sim.read_raw(d / "bench.raw")
        t = w["time"]
        vh = c.vdd / 2
        dec, smp = [], []
        for p in range(N_WARM, n_periods):
            i = np.searchsorted(t, (p + 1) * T + (T / 2 if held else 0) - T_READ_BEFORE_FALL)
            hp, hn = w["v(outp)"][i] > vh, w["v(outn)"][i] > vh
            dec.append(1 if hp and not hn else (0 if hn and not hp else -1))
            j = np.searchsorted(t, p * T + T / 4)  # mid-track, after the sample changed
            smp.append(w["v(inp)"][j] - (vcm + vd / 2))
        return np.array(dec), np.array(smp), dt, len(t)

    with ThreadPoolExecutor(min(jobs, len(vds))) as pool:
        runs = list(pool.map(one, range(len(vds))))
    decisions = [r[0] for r in runs]
    samples = [r[1] for r in runs]
    ones = [int(np.sum(d == 1)) for d in decisions]
    zeros = [int(np.sum(d == 0)) for d in decisions]
    invalid = [int(np.sum(d == -1)) for d in decisions]
    valid = [o + z for o, z in zip(ones, zeros)]
    fit = fit_probit(vds, ones, valid) if min(valid) > 0 else \
        ProbitFit(None, (None, None), None, "a level without a valid decision")
    allsmp = np.concatenate(samples)
    samples_std = float(np.std(allsmp, ddof=1))
    i0 = int(np.argmin(np.abs(vds)))
    counts = f"ones {'/'.join(str(o) for o in ones)} of {n_per_level}"
    if samples_std < NOISE_OFF_V:
        # ngspice adds no device noise in a transient: without the source, the decisions are
        # deterministic, and any spread in them is the comparator's memory, not noise
        fit = ProbitFit(None, (None, None), None)
        reason = (f"noise off: the input carries no noise ({samples_std:.2g} V rms read back); "
                  f"{ones[i0]} of {valid[i0]} ones at {vds[i0] * 1e3:.3g} mV ({counts})")
    elif fit.reason is not None:
        reason = f"sigma not measurable: {fit.reason} ({counts})"
    else:
        reason = None
    u = np.concatenate([v + s for v, s in zip(vds, samples)])
    dd = np.concatenate(decisions)
    ok = dd >= 0
    thr, errs = _best_threshold(u[ok], dd[ok])
    return Static(
        corner=c.name, seed=seed, sigma_v=sigma_v, noise=noise, levels=vds,
        n_per_level=n_per_level, ones=ones, zeros=zeros, invalid=invalid, sigma=fit.sigma,
        sigma_ci=fit.sigma_ci, offset=fit.offset, reason=reason,
        samples_std=samples_std, threshold=thr, threshold_errors=errs,
        seeds=seeds, decisions=decisions, samples=samples, t_step=t_step,
        level_times=[r[2] for r in runs], level_points=[r[3] for r in runs],
        run_time=time.monotonic() - t_start, rundir=rundir,
    )


def check(result: Static, injected=None, limit=None):
    """For the grader: None when the static case measured a sigma (inside the interval of the
    injected sigma, when given, and at most `limit` V, when given); else a short reason."""
    if result.sigma is None:
        return result.reason or "sigma not measurable"
    lo, hi = result.sigma_ci
    if injected is not None and not lo <= injected <= hi:
        return (f"sigma {result.sigma * 1e3:.3g} mV ({lo * 1e3:.3g} to {hi * 1e3:.3g}) does not "
                f"hold the injected {injected * 1e3:.3g} mV")
    if limit is not None and result.sigma > limit:
        return f"sigma {result.sigma * 1e3:.3g} mV over the limit {limit * 1e3:.3g} mV"
    return None
