"""Benches of lab 3's block, the full comparator (comparator.sch, subckt `comparator`).

The block: ports vdd vss clk clkb inp inn outp outn; clk low = track, clk high = latch; outp is high
for inp > inn and holds (RS latch) from the latch phase until the next decision.

- decisions: lvf.blocks.comparator.core.decisions() with this block's pattern (pattern()): 64 half-LSB
  decisions alternating in sign, then full-scale decisions each followed by half an LSB of the other
  sign, both ways; the signs alternate throughout, so every decision moves the RS latch and has a
  clock-to-output delay. An optional noise source in series with inp (noise_sigma_v and noise_seed,
  or a source object of lvf.blocks.comparator.noise). Adds the hold check: each decision still
  stands at the end of the next track phase, read from the raw waveform.
- offset: core.offset_mc() (mismatch Monte Carlo, bisection and ramp); core.offset_sys() the
  systematic offset (no mismatch) that the sign-off runs on the schematic and the extracted netlist.
- sense: core.sense() (the cell wired by port name, a static +-4 LSB input).
- headroom: `.op` in the track phase (clk low, clkb high, both inputs at vcm_cmp) printing for
  every device vgs, vds, vdsat and whether it is saturated (vds > vdsat), each vds and vgs also
  from the node voltages; counts the devices of MUST_SAT that are not saturated.
- grade: all of them over corners, as rows (row_id, corner, view, value, note).

Every deck is left in its run folder with its .spiceinit (`ngspice -b bench.cir` reruns it).
"""
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from . import noise
from ... import kit, netlist, procs, sim, spec
from . import core as cb
from ...errors import LvfError, SimError
from ...runs import fresh

TEMPLATES = cb.TEMPLATES
PORTS = ("vdd", "vss", "clk", "clkb", "inp", "inn", "outp", "outn")
N_ALTERNATING = 64  # half-LSB decisions alternating +, -, ...: 32 of each sign
N_RECOVERY_BLOCKS = 4  # blocks (s full scale, -s half LSB, s half LSB), s = +, -, +, -
# devices that must be saturated in the track phase: the tail source, the input pair, the loads,
# and the bias diode they mirror
MUST_SAT = ("XM0", "XM1", "XM2", "XL1", "XL2", "XMB")
WORKERS = 2  # ngspice processes at once
T_READ_BEFORE = cb.T_SAMPLE_BEFORE_FALL

def _render(template, **params):
    return sim.render(template, TEMPLATES, **params)


def _ports(netlist_path, cell):
    """The cell's ports; refused unless they are the comparator's, in order."""
    netlist.cell_with_ports(netlist_path, cell, PORTS)
    return PORTS


def tcq_limit() -> float:
    """s: the fcmp_tcq row (half the period)."""
    return spec.row("fcmp_tcq").limit * 1e-9


# ---------------------------------------------------------------------------------------------
# decisions, delay, power, recovery, hold

def pattern(n_alternating=N_ALTERNATING, n_blocks=N_RECOVERY_BLOCKS) -> list:
    """Differential input of each period (V): the warm-up (-half LSB), n_alternating half-LSB
    decisions +, -, ..., then n_blocks blocks (s full scale, -s half LSB, s half LSB) with
    s = +, -, +, ...: each full-scale decision (+-fs_diff/2) is followed by half an LSB of the
    other sign (recovery, both ways). The signs alternate from start to end."""
    if n_alternating < 2 or n_alternating % 2:
        raise LvfError(f"pattern: n_alternating {n_alternating} must be even and >= 2")
    if n_blocks < 2:
        raise LvfError(f"pattern: n_blocks {n_blocks} must be >= 2 (recovery both ways)")
    h = spec.condition("overdrive_lsb") * spec.lsb()
    fs = spec.condition("fs_diff") / 2
    vd = [-h] * cb.N_WARM + [h if k % 2 == 0 else -h for k in range(n_alternating)]
    for b in range(n_blocks):
        s = 1 if b % 2 == 0 else -1
        vd += [s * fs, -s * h, s * h]
    return vd


@dataclass
class BlockDecisions:
    run: cb.Decisions  # .meas and Python figures of core.decisions()
    held: list  # +1 / -1 / 0: the outputs at the end of the next track phase (last period: None)
    seed_echoed: float = None  # the seed ngspice reported ($rndseed), noise on
    rundir: Path = None

    @property
    def counted(self) -> int:
        return len(self.run.decided)

    @property
    def expected(self):
        return self.run.expected

    @property
    def hold_wrong(self) -> int:
        """Decisions that do not stand through the next track phase (the RS latch lost them)."""
        return sum(1 for h, e in zip(self.held, self.expected) if h is not None and h != e)

    @property
    def wrong(self) -> int:
        """Wrong decisions (.meas at the end of the latch phase) plus decisions not held."""
        return self.run.wrong + self.hold_wrong

    @property
    def recovery(self) -> list:
        """(large input, half-LSB input after it, its decision, expected) for each recovery pair."""
        vd, big = self.run.vd, spec.condition("fs_diff") / 2
        out = []
        for k in range(cb.N_WARM + 1, len(vd)):
            if abs(abs(vd[k - 1]) - big) < 1e-9:
                j = k - cb.N_WARM
                out.append((vd[k - 1], vd[k], self.run.decided[j], self.expected[j]))
        return out

    @property
    def recovery_wrong(self) -> int:
        return sum(1 for _, _, d, e in self.recovery if d != e)

    @property
    def tcq_max(self) -> float:
        return self.run.tcq_max

    @property
    def power(self) -> float:
        return self.run.power


def _held(raw, vdd, T, n):
    """The outputs just before each next clock rise (end of the next track phase)."""
    w = sim.read_raw(raw)
    t = w["time"]
    vh = vdd / 2
    out = []
    for k in range(cb.N_WARM, n):
        ts = (k + 1) * T + T / 2 - T_READ_BEFORE
        if ts > t[-1]:
            out.append(None)
            continue
        i = np.searchsorted(t, ts)
        p, m = w["v(outp)"][i] > vh, w["v(outn)"][i] > vh
        out.append(1 if p and not m else (-1 if m and not p else 0))
    return out


def decisions(netlist_path, cell, corner, rundir, noise_sigma_v=0.0, noise_seed=None,
              noise_source=None, vd=None, view="sch") -> BlockDecisions:
    """The decisions bench at one corner with this block's pattern (or `vd`), noise optional."""
    _ports(netlist_path, cell)
    c = spec.corner(corner) if isinstance(corner, str) else corner
    rundir = fresh(rundir, keep=(netlist_path,))
    vd = pattern() if vd is None else vd
    r = cb.decisions(netlist_path, cell, c, rundir, vd, view=view, noise_sigma_v=noise_sigma_v,
                     noise_seed=noise_seed, noise_source=noise_source)
    echoed = None
    if r.noise_seed is not None:
        log = (rundir / "bench.log").read_text(errors="replace")
        echoed = sim.parse_results(log).get("seed")
        if "Cannot convert" in log or echoed != float(r.noise_seed):
            raise SimError(f"ngspice did not take the noise seed {r.noise_seed} (see {rundir / 'bench.log'})")
    held = _held(rundir / "bench.raw", c.vdd, spec.period(), len(vd))
    return BlockDecisions(run=r, held=held, seed_echoed=echoed, rundir=rundir)


@dataclass
class NoiseTrace:
    samples: np.ndarray  # V: the source's value in the middle of each track phase
    change_times: np.ndarray  # s: where it changes (steps larger than a microvolt)


def noise_trace(rundir) -> NoiseTrace:
    """The injected noise, read back from a noise-on decisions run: v(inp) - v(inp_dc)."""
    w = sim.read_raw(Path(rundir) / "bench.raw")
    if "v(inp_dc)" not in w:
        raise SimError(f"{rundir}: the run has no noise source (no v(inp_dc))")
    t, T = w["time"], spec.period()
    nz = w["v(inp)"] - w["v(inp_dc)"]
    n = int(round(t[-1] / T))
    samples = np.array([nz[np.searchsorted(t, k * T + T / 4)] for k in range(n)])
    jumps = np.where(np.abs(np.diff(nz)) > 1e-6)[0]
    return NoiseTrace(samples=samples, change_times=t[jumps + 1])


# ---------------------------------------------------------------------------------------------
# offset and sense

def offset(netlist_path, cell, rundir, n_mc=5, seed=11, corner="tt") -> cb.Offsets:
    """Mismatch Monte Carlo on the corner's _mm models: each draw by bisection and by a ramp.
    The RS latch starts from a metastable operating point (qa = qb) and may settle either way in
    the first period, so the ramp's first positive decision is looked for after it (a draw whose
    offset lies below the ramp's start then reads +inf, not -inf: beyond the range either way)."""
    _ports(netlist_path, cell)
    return cb.offset_mc(netlist_path, cell, fresh(rundir, keep=(netlist_path,)), n_mc=n_mc, seed=seed,
                        corner=corner)


def sense(netlist_path, cell, corner, rundir) -> cb.Sense:
    _ports(netlist_path, cell)
    return cb.sense(netlist_path, cell, corner, fresh(rundir, keep=(netlist_path,)))


# ---------------------------------------------------------------------------------------------
# headroom

@dataclass
class DeviceOp:
    name: str
    kind: str  # nfet / pfet
    vgs: float  # V, as the model reports it (a pfet's as source minus gate: positive when on)
    vds: float
    vdsat: float
    id: float  # A
    vgs_nodes: float  # V, the same from the node voltages
    vds_nodes: float

    @property
    def saturated(self) -> bool:
        return self.vds > self.vdsat


@dataclass
class Headroom:
    corner: str
    devices: list  # DeviceOp, in netlist order
    must_sat: tuple
    nodes: dict = field(default_factory=dict)  # V, every node of the cell
    rundir: Path = None

    @property
    def unsat(self) -> list:
        """The devices of must_sat that are not saturated."""
        by = {d.name.upper(): d for d in self.devices}
        return [n for n in self.must_sat if not by[n.upper()].saturated]

    @property
    def n_unsat(self) -> int:
        return len(self.unsat)

    def device(self, name) -> DeviceOp:
        for d in self.devices:
            if d.name.upper() == name.upper():
                return d
        raise LvfError(f"headroom: no device {name}")

    def table(self) -> str:
        must = {n.upper() for n in self.must_sat}
        lines = [f"headroom at {self.corner}, track phase (clk low, inputs at vcm_cmp); * must be saturated",
                 f"{'device':8s} {'vgs V':>7s} {'vds V':>7s} {'vdsat V':>8s} {'vds-vdsat':>9s} {'id uA':>8s}  state"]
        for d in self.devices:
            star = "*" if d.name.upper() in must else " "
            state = "sat" if d.saturated else "triode"
            if star == "*" and not d.saturated:
                state += "  <- must be saturated"
            lines.append(f"{d.name:7s}{star} {d.vgs:7.3f} {d.vds:7.3f} {d.vdsat:8.3f} {d.vds - d.vdsat:9.3f} "
                         f"{d.id * 1e6:8.3f}  {state}")
        return "\n".join(lines)


def headroom(netlist_path, cell, corner, rundir, must_sat=MUST_SAT) -> Headroom:
    """.op in the track phase: vgs, vds, vdsat, id of every device (the model's figures, and vgs
    and vds again from the node voltages), saturated or not; the log and headroom.txt print it."""
    _ports(netlist_path, cell)
    sub = netlist.read_subckt(netlist_path, cell)
    names = {d.name.upper() for d in sub.devices}
    missing = [n for n in must_sat if n.upper() not in names]
    if missing:
        raise LvfError(f"headroom: {cell} has no device {', '.join(missing)} (must be saturated)")
    c = spec.corner(corner) if isinstance(corner, str) else corner
    rundir = fresh(rundir, keep=(netlist_path,))
    ports = set(PORTS)
    inner = sorted({n.lower() for d in sub.devices for n in d.nodes} - ports)
    devs = [dict(name=d.name, ref=f"@m.xdut.{d.name.lower()}.m{d.model}") for d in sub.devices]
    deck = _render(
        "fcmp_headroom.cir.j2", title=f"lvf {cell} headroom {c.name}", corner=c.name,
        models=c.models, model_lib=kit.model_lib(), dut_netlist=Path(netlist_path).resolve(),
        dut_cell=cell, dut_ports=list(PORTS), temp=c.temp, vdd=c.vdd,
        vcm=spec.condition("vcm_cmp"), c_out=spec.condition("c_out"), devices=devs,
        nodes=[(n, f"xdut.{n}") for n in inner] + [(p, p) for p in PORTS],
        expect=[f"{d['name']}.vdsat" for d in devs],
    )
    res = sim.run(deck, rundir)
    v = {n: res[f"v.{n}"] for n in inner + list(PORTS)}
    out = []
    for d in sub.devices:
        dn, gn, sn = (n.lower() for n in d.nodes[:3])
        sgn = 1.0 if d.kind == "nfet" else -1.0  # the model reports a pfet's as source minus gate
        out.append(DeviceOp(name=d.name, kind=d.kind, vgs=res[f"{d.name}.vgs"], vds=res[f"{d.name}.vds"],
                            vdsat=res[f"{d.name}.vdsat"], id=res[f"{d.name}.id"],
                            vgs_nodes=sgn * (v[gn] - v[sn]), vds_nodes=sgn * (v[dn] - v[sn])))
    h = Headroom(corner=c.name, devices=out, must_sat=tuple(must_sat), nodes=v, rundir=rundir)
    (rundir / "headroom.txt").write_text(h.table() + "\n")
    return h


# ---------------------------------------------------------------------------------------------
# rows

def noise_row(st, dens, injected):
    """(value in mV or None, note) of the cmp_noise row from a static case `st` run with the
    `injected` sigma (V) and the .noise estimate `dens`: None with the reason when the noise is off,
    the sigma is not measurable, or the decisions near zero input follow the last decision rather
    than the noise (a memory)."""
    if st.sigma is None:
        return None, st.reason or "sigma not measurable"
    off = noise.check(st, injected=injected)
    if off is not None:
        return None, (f"not measurable: {off}; the decisions near zero input depend on the last one "
                      f"(a memory: is the reset strong enough?); see {st.rundir}")
    lo, hi = st.sigma_ci
    return st.sigma * 1e3, (f"static case: {len(st.levels)} levels x {st.n_per_level} decisions, 95 % "
                            f"interval {lo * 1e3:.3g} to {hi * 1e3:.3g} mV; .noise estimate "
                            f"{dens.sigma_v * 1e3:.3g} mV over {dens.bandwidth / 1e9:.3g} GHz")


def decision_note(d) -> str:
    """What a decisions row's note says: counts, holds, recovery, the noise on."""
    return (f"{d.counted} decisions, {d.run.wrong} wrong at the end of the latch phase, {d.hold_wrong} "
            f"not held; recovery from full scale {d.recovery_wrong} wrong of {len(d.recovery)}; noise "
            f"{d.run.noise_sigma_v * 1e3:.3g} mV rms, seed {d.run.noise_seed}")


# ---------------------------------------------------------------------------------------------
# grade

class GradeRows(list):
    """grade()'s rows (row_id, corner, view, value, note), with the results behind them:
    .decisions and .headroom (corner -> result), .offset (Offsets), .sense (Sense)."""
    decisions = None
    headroom = None
    offset = None
    sense = None
    noise = None  # corner -> (noise.Density, noise.Static)

    def extra_text(self) -> str:
        """What a grade prints after its table: the headroom tables."""
        if not self.headroom:
            return ""
        return "\n\n".join(h.table() for h in self.headroom.values())


def grade(netlist_path, cell, corners, n_mc, seed, rundir, noise_sigma_v=None, workers=WORKERS,
          noise_on=True) -> GradeRows:
    """Every bench of the block, as rows (row_id, corner, view, value in the row's unit, note):
    cmp_noise (mV rms, each corner: the static case's fitted sigma with the noise source sized by
    .noise, noise.density(); None with the reason when the noise is off or not measurable),
    decisions (wrong decisions of the pattern with that noise on, or noise_sigma_v when given, the
    grade's seed; decisions not held count as wrong), fcmp_tcq (ns) and
    fcmp_power (uW) at each corner, fcmp_offset_sigma and fcmp_offset_worst (mV, n_mc draws at tt),
    fcmp_sat (devices of MUST_SAT out of saturation, at the corners of its row). The sense bench
    runs at tt; a wrong sense is an error."""
    rundir = Path(rundir)
    names = spec.corner_names(corners)
    _ports(netlist_path, cell)
    sim.check_draws(n_mc, "the offset Monte Carlo")
    sim.check_seed(seed)
    view = "sch"
    # a thread for every bench, `workers` ngspice at once (procs.limit): the static case's levels
    # fill the cores the other benches leave
    n_benches = 2 + 4 * len(names)
    with procs.limit(workers), ThreadPoolExecutor(n_benches) as pool:
        mc = pool.submit(offset, netlist_path, cell, rundir / "offset_tt", n_mc, seed)
        dens = {nm: pool.submit(noise.density, netlist_path, cell, nm, rundir / f"noise_density_{nm}")
                for nm in names}
        dens = {nm: f.result() for nm, f in dens.items()}
        sig = {nm: (noise_sigma_v if noise_sigma_v is not None else dens[nm].sigma_v) if noise_on else 0.0
               for nm in names}
        dec = {nm: pool.submit(decisions, netlist_path, cell, nm, rundir / f"decisions_{nm}",
                               sig[nm], seed) for nm in names}
        st = {nm: pool.submit(noise.static, netlist_path, cell, nm, rundir / f"noise_static_{nm}",
                              sig[nm], seed, jobs=len(noise.LEVELS), held=True) for nm in names}
        hr = {nm: pool.submit(headroom, netlist_path, cell, nm, rundir / f"headroom_{nm}") for nm in names}
        se = pool.submit(sense, netlist_path, cell, "tt", rundir / "sense_tt")
        dec = {nm: f.result() for nm, f in dec.items()}
        st = {nm: f.result() for nm, f in st.items()}
        hr = {nm: f.result() for nm, f in hr.items()}
        mc, se = mc.result(), se.result()

    if se.wrong:
        raise SimError(f"{cell}: the sense bench finds outp not high for inp > inn "
                       f"({se.wrong} of 2 static decisions wrong; see {se.rundir})")
    rows = GradeRows()
    rows.decisions, rows.headroom, rows.offset, rows.sense = dec, hr, mc, se
    rows.noise = {nm: (dens[nm], st[nm]) for nm in names}
    for nm in names:
        value, note = noise_row(st[nm], dens[nm], sig[nm])
        rows.append(("cmp_noise", nm, view, value, note))
    for nm in names:
        d = dec[nm]
        rows.append(("decisions", nm, view, d.wrong, decision_note(d)))
    for nm in names:
        d = dec[nm]
        rows.append(("fcmp_tcq", nm, view, d.tcq_max * 1e9,
                     f"slowest of {d.counted} decisions, both outputs switched (Python "
                     f"{d.run.tcq_max_py * 1e9:.4g} ns)"))
    for nm in names:
        d = dec[nm]
        rows.append(("fcmp_power", nm, view, d.power * 1e6,
                     f".meas AVG of the supply current (INTEG {d.run.power_q * 1e6:.4g} uW)"))
    rows.append(("fcmp_offset_sigma", "tt", view, mc.sigma * 1e3,
                 f"{mc.n_mc} draws, seed {seed}, by bisection (ramp {mc.sigma_ramp * 1e3:.3g} mV)"))
    rows.append(("fcmp_offset_worst", "tt", view, mc.worst * 1e3,
                 f"{mc.n_mc} draws, seed {seed}, by bisection (ramp {mc.worst_ramp * 1e3:.3g} mV)"))
    for nm in names:
        if nm in spec.row("fcmp_sat").corners:
            h = hr[nm]
            rows.append(("fcmp_sat", nm, view, h.n_unsat,
                         f"of {', '.join(h.must_sat)}: {', '.join(h.unsat) or 'all saturated'}"))
    return rows
