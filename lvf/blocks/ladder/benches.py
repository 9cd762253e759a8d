"""Benches of lab 1's block, the differential reference ladder (subckt `ladder`).

The block: ports refp refn vss t1 ... t31, one string of 32 equal res_high_po segments from refn
(segment 1) through t1..t31 to refp (segment 32). Slice k compares against the pair
(t_k, t_{32-k}); its differential threshold is V(t_k) - V(t_{32-k}). With refp - refn = fs_diff/2
about vcm_in the thresholds step by one LSB (fs_diff/32).

- static: references as ideal sources; taps, thresholds, DNL/INL, total resistance, power.
- mismatch: the kit's resistor mismatch (the corner's _mm section), setseed + mc_source + op.
- kickback: AC, every tap loaded to the input (single-ended and differential drive); the mid
  tap over the input beside the lead paper's eq. 1 and eq. 2 (000_9b35ba4dbd9d14ca.txt, line 37
  and lines 51-56). Gates nothing.
- settling: transient, the input steps by the full scale at the start of a track phase; the
  worst tap's error at the latch instant.
- grade: all of them over corners, as rows (row_id, corner, view, value, note).

Every deck is left in its run folder with its .spiceinit (`ngspice -b bench.cir` reruns it).
"""
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ... import budget, kit, netlist, sim, spec
from ...errors import LvfError, SimError
from ...runs import fresh

TEMPLATES = Path(__file__).parent / "templates"
N_SEG = 32
TAPS = list(range(1, N_SEG))  # t1 .. t31
MID = N_SEG // 2  # t16, the mid-ladder tap
PORTS = ["refp", "refn", "vss"] + [f"t{k}" for k in TAPS]
ALPHA_MIN, ALPHA_MAX = 0.01, 100.0
N_ALPHA = 41  # 10 a decade from 0.01 to 100
T_SETTLE_STEP = 1e-12  # transient step and maximum step of the settling bench
SETTLE_RELTOL = 1e-6  # tight tolerances: the error at the latch instant is nanovolts
SETTLE_VNTOL = 1e-12

def _render(template, **params):
    return sim.render(template, TEMPLATES, **params)


def _ports(netlist_path, cell):
    """The cell's ports; refused unless they are the ladder's, in order. An extracted netlist's R and C
    are accepted (a layout's parasitics); the grader refuses ideal elements in a student's schematic."""
    sub = netlist.read_subckt(netlist_path, cell, parasitics=True)
    ports = [p.lower() for p in sub.ports]
    if ports != PORTS:
        raise LvfError(f"{netlist_path}: subckt {cell} ports are not refp refn vss t1 ... t31 in order "
                       f"(found {' '.join(ports[:6])}{' ...' if len(ports) > 6 else ''}, {len(ports)} ports)")
    return ports


def _refs():
    """Reference voltages: vcm_in +- fs_diff/4, so refp - refn = fs_diff/2."""
    vcm, fs = spec.condition("vcm_in"), spec.condition("fs_diff")
    return round(vcm + fs / 4, 9), round(vcm - fs / 4, 9)


def _common(cell, c, netlist_path):
    vp, vn = _refs()
    return dict(model_lib=kit.model_lib(), dut_netlist=Path(netlist_path).resolve(), dut_cell=cell,
                temp=c.temp, v_refp=vp, v_refn=vn, corner=c.name, taps=TAPS)


def thresholds(taps):
    """31 differential thresholds V(t_k) - V(t_{32-k}) from the 31 tap voltages (t1 first)."""
    t = np.asarray(taps, dtype=float)
    return t - t[::-1]


def linearity(th, lsb=None):
    """Threshold DNL (30) and INL (31) in LSB against the ideal thresholds (k - 16) LSB."""
    lsb = spec.lsb() if lsb is None else lsb
    th = np.asarray(th, dtype=float)
    ideal = (np.arange(1, N_SEG) - MID) * lsb
    dnl = np.diff(th) / lsb - 1.0
    inl = (th - ideal) / lsb
    return dnl, inl


@dataclass
class Static:
    corner: str
    v_refp: float
    v_refn: float
    taps: list  # V, t1..t31 (echoed by ngspice)
    thresholds: list  # V, slice 1..31
    dnl: list  # LSB, 30
    inl: list  # LSB, 31
    i_ref: float  # A, delivered by refp
    i_refn: float  # A, delivered by refn (negative: it sinks the ladder current)
    i_vss: float  # A, into the substrate terminal (leakage; zero for a resistor string)
    vdd: float  # the corner's supply
    taps_raw: list = field(default_factory=list)  # V, the same taps read from the raw file
    rundir: Path = None

    @property
    def dnl_peak(self):
        return float(np.max(np.abs(self.dnl)))

    @property
    def inl_peak(self):
        return float(np.max(np.abs(self.inl)))

    @property
    def r_total(self):
        """ohm: (refp - refn) over the reference current."""
        return (self.v_refp - self.v_refn) / self.i_ref

    @property
    def p_refs(self):
        """W delivered by the two ideal references: (refp - refn) x I."""
        return self.v_refp * self.i_ref + self.v_refn * self.i_refn

    @property
    def p_vdd(self):
        """W: the corner's supply x the reference current, as the budget counts the ladder
        (ladder_power = vdd_nom x (fs_diff/2) / R: the references come from the supply).
        The lad_power row uses this one."""
        return self.vdd * self.i_ref


def static(netlist_path, cell, corner, rundir) -> Static:
    """Operating point with ideal references: taps, thresholds, DNL/INL, R, power."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    ports = _ports(netlist_path, cell)
    rundir = fresh(rundir, keep=(netlist_path,))
    expect = ["irefp", "irefn", "ivss"] + [f"d{k}" for k in TAPS]
    deck = _render("lad_static.cir.j2", title=f"lvf {cell} static {c.name}", models=c.models,
                   dut_ports=ports, raw="bench.raw", expect=expect, **_common(cell, c, netlist_path))
    res = sim.run(deck, rundir)
    vp, vn = _refs()
    taps = [vn + res[f"d{k}"] for k in TAPS]
    th = thresholds(taps)
    dnl, inl = linearity(th)
    w = sim.read_raw(rundir / "bench.raw")
    taps_raw = [float(w[f"v(t{k})"][0]) for k in TAPS]
    if res["irefp"] <= 0:
        raise SimError(f"static bench: refp delivers no current ({res['irefp']:g} A; see {rundir})")
    return Static(corner=c.name, v_refp=vp, v_refn=vn, taps=taps, thresholds=list(th), dnl=list(dnl),
                  inl=list(inl), i_ref=res["irefp"], i_refn=res["irefn"], i_vss=res["ivss"], vdd=c.vdd,
                  taps_raw=taps_raw, rundir=rundir)


@dataclass
class Mismatch:
    corner: str
    seed: int
    n: int
    taps: list  # per draw, V of t1..t31
    dnl_peak: list  # LSB, per draw
    inl_peak: list  # LSB, per draw
    seed_taken: bool
    rundir: Path = None

    @property
    def dnl_worst(self):
        return max(self.dnl_peak)

    @property
    def inl_worst(self):
        return max(self.inl_peak)


def mismatch(netlist_path, cell, n, seed, rundir, corner="tt") -> Mismatch:
    """n draws of the kit's resistor mismatch in one ngspice process (setseed, then
    mc_source + op per draw); per draw the peak threshold DNL and INL."""
    sim.check_draws(n, "the ladder Monte Carlo")
    sim.check_seed(seed)  # before the run folder is made
    c = spec.corner(corner) if isinstance(corner, str) else corner
    ports = _ports(netlist_path, cell)
    rundir = fresh(rundir, keep=(netlist_path,))
    expect = [f"d{j}_{k}" for k in range(n) for j in TAPS]
    deck = _render("lad_mismatch.cir.j2", title=f"lvf {cell} mismatch {c.name} seed {seed}",
                   models=c.mc_models, dut_ports=ports, n=n, seed=seed, expect=expect,
                   **_common(cell, c, netlist_path))
    res = sim.run(deck, rundir)
    # ngspice refuses some seeds with a warning and goes on unseeded; the deck echoes the seed it holds
    sim.check_seed_taken(rundir / "bench.log", seed, res)
    vn = _refs()[1]
    taps, dp, ip = [], [], []
    for k in range(n):
        t = [vn + res[f"d{j}_{k}"] for j in TAPS]
        dnl, inl = linearity(thresholds(t))
        taps.append(t)
        dp.append(float(np.max(np.abs(dnl))))
        ip.append(float(np.max(np.abs(inl))))
    return Mismatch(corner=c.name, seed=seed, n=n, taps=taps, dnl_peak=dp, inl_peak=ip,
                    seed_taken=True, rundir=rundir)  # check_seed_taken raised otherwise


@dataclass
class Kickback:
    corner: str
    r_total: float  # ohm, from the static bench
    c_total: float  # F
    alphas: list
    freqs: list  # Hz
    h_se: list  # complex V(t16)/V(vin), single-ended drive
    h_diff: list  # complex V(t16)/V(vinp), differential drive
    table: str
    table_path: Path = None
    plot_path: Path = None
    rundir: Path = None

    @property
    def eq1(self):
        return [budget.kickback(a) for a in self.alphas]

    @property
    def se(self):
        return [abs(h) for h in self.h_se]

    @property
    def diff(self):
        return [abs(h) for h in self.h_diff]


def alpha_grid(n=N_ALPHA):
    if int(n) != n or n < 2:
        raise LvfError(f"the kickback bench needs a count of at least 2 alphas (asked for {n})")
    return list(np.logspace(math.log10(ALPHA_MIN), math.log10(ALPHA_MAX), int(n)))


def _dual_ports(prefix):
    return ["refp", "refn", "vss"] + [f"{prefix}_t{k}" for k in TAPS]


def kickback(netlist_path, cell, c_total, rundir, alphas=N_ALPHA, r_total=None, corner="tt") -> Kickback:
    """AC kickback at f = alpha / (pi R c_total), alpha log-spaced from 0.01 to 100 (a count).

    R is the ladder's total resistance measured by static() at the corner (run in
    rundir/static unless r_total is given)."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell)
    if not c_total > 0:
        raise LvfError(f"kickback bench: c_total must be positive (got {c_total!r})")
    grid = alpha_grid(alphas)
    rundir = fresh(rundir, keep=(netlist_path,))
    if r_total is None:
        r_total = static(netlist_path, cell, c, rundir / "static").r_total
    freqs = [a / (math.pi * r_total * c_total) for a in grid]
    n = len(grid)
    expect = [f"{d}_{p}{k}" for k in range(n) for d in ("se", "df") for p in ("re", "im")]
    deck = _render("lad_kickback.cir.j2", title=f"lvf {cell} kickback {c.name}", models=c.models,
                   se_ports=_dual_ports("se"), df_ports=_dual_ports("df"), vcm=spec.condition("vcm_in"),
                   c_total=c_total, c_tap=c_total / len(TAPS), c_half=c_total / (2 * len(TAPS)),
                   r_total=r_total, freqs=[f"{f:.9e}" for f in freqs], mid=MID, expect=expect,
                   **_common(cell, c, netlist_path))
    res = sim.run(deck, rundir)
    h_se = [complex(res[f"se_re{k}"], res[f"se_im{k}"]) for k in range(n)]
    h_df = [complex(res[f"df_re{k}"], res[f"df_im{k}"]) for k in range(n)]
    out = Kickback(corner=c.name, r_total=r_total, c_total=c_total, alphas=grid, freqs=freqs,
                   h_se=h_se, h_diff=h_df, table="", rundir=rundir)
    out.table = kick_table(out)
    out.table_path = rundir / "kickback.txt"
    out.table_path.write_text(out.table)
    out.plot_path = rundir / "kickback.png"
    _plot(out, out.plot_path)
    return out


def kick_table(k: Kickback) -> str:
    """Text table: the mid tap over the input for both drives beside eq. 1 and eq. 2, and the
    kick in LSB for an input of the single-ended full-scale amplitude fs_diff/4."""
    amp_lsb = spec.condition("fs_diff") / 4 / spec.lsb()
    lines = [f"# ladder kickback, corner {k.corner}: R = {k.r_total:.1f} ohm (static bench), "
             f"C = {k.c_total * 1e12:.4g} pF, alpha = pi f R C",
             "# eq. 1: ../shared/reference/000_9b35ba4dbd9d14ca.txt line 37 (single-ended drive); "
             "eq. 2: lines 51-56 (differential drive, zero)",
             f"# LSB columns: the kick for an input amplitude of fs_diff/4 ({amp_lsb:g} LSB)",
             f"{'alpha':>9} {'f_MHz':>10} {'se_sim':>10} {'eq1':>10} {'se/eq1':>7} "
             f"{'diff_sim':>10} {'eq2':>4} {'se_LSB':>8} {'diff_LSB':>9}"]
    for a, f, hs, hd, e1 in zip(k.alphas, k.freqs, k.se, k.diff, k.eq1):
        lines.append(f"{a:9.4g} {f / 1e6:10.4g} {hs:10.4e} {e1:10.4e} {hs / e1:7.4f} "
                     f"{hd:10.3e} {0:4d} {hs * amp_lsb:8.4f} {hd * amp_lsb:9.2e}")
    return "\n".join(lines) + "\n"


def _plot(k: Kickback, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, ax = plt.subplots(figsize=(7, 4.5))
    ax.loglog(k.alphas, k.se, "o", ms=4, label="single-ended drive (ngspice)")
    ax.loglog(k.alphas, k.eq1, "-", label="eq. 1 (single-ended)")
    floor = 1e-12  # the differential result sits at rounding level; drawn at this floor if below
    ax.loglog(k.alphas, [max(d, floor) for d in k.diff], "s", ms=4,
              label=f"differential drive (ngspice, at most {max(k.diff):.1e}, drawn at >= {floor:g}); "
                    "eq. 2 gives 0")
    ax.set_xlabel("alpha = pi f R C")
    ax.set_ylabel("|V(t16) / V(in)|")
    ax.set_title(f"ladder kickback at the mid tap, R = {k.r_total:.0f} ohm, C = {k.c_total * 1e12:.3g} pF")
    ax.grid(True, which="both", alpha=0.3)
    ax.legend(fontsize=8)
    fig.tight_layout()
    fig.savefig(path, dpi=100)
    plt.close(fig)


@dataclass
class Settling:
    corner: str
    c_total: float
    t_start: float  # s, the step starts (start of the track phase)
    t_latch: float  # s, the latch instant, half a period later
    err_se: list  # V, each tap at the latch instant less its value before the step (.meas)
    err_diff: list
    err_se_raw: list = field(default_factory=list)  # the same from the raw file, in Python
    err_diff_raw: list = field(default_factory=list)
    time: np.ndarray = None  # the raw record: time and the single-ended drive's taps (n x 31)
    taps_se: np.ndarray = None
    rundir: Path = None

    @property
    def worst_se_lsb(self):
        return max(abs(e) for e in self.err_se) / spec.lsb()

    @property
    def worst_diff_lsb(self):
        return max(abs(e) for e in self.err_diff) / spec.lsb()


def settling(netlist_path, cell, corner, c_total, rundir) -> Settling:
    """Transient: the inputs step by the full scale at the start of a track phase; each tap
    loaded as in the kickback bench; the taps' errors at the latch instant (T/2 later)."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell)
    if not c_total > 0:
        raise LvfError(f"settling bench: c_total must be positive (got {c_total!r})")
    rundir = fresh(rundir, keep=(netlist_path,))
    T = spec.period()
    t_edge = spec.condition("t_edge")
    vcm, fs = spec.condition("vcm_in"), spec.condition("fs_diff")
    t_start = 2 * t_edge
    t_latch = t_start + T / 2
    expect = [f"e{d}{k}" for k in TAPS for d in ("se", "df")]
    deck = _render("lad_settling.cir.j2", title=f"lvf {cell} settling {c.name}", models=c.models,
                   se_ports=_dual_ports("se"), df_ports=_dual_ports("df"), c_tap=c_total / len(TAPS),
                   c_half=c_total / (2 * len(TAPS)), v_lo=round(vcm - fs / 4, 9),
                   v_hi=round(vcm + fs / 4, 9),
                   t_start=t_start, t_edge=t_edge, t_latch=t_latch, t_stop=t_latch + 2 * t_edge,
                   t_step=T_SETTLE_STEP, reltol=SETTLE_RELTOL, vntol=SETTLE_VNTOL, raw="bench.raw",
                   expect=expect, **_common(cell, c, netlist_path))
    res = sim.run(deck, rundir)
    w = sim.read_raw(rundir / "bench.raw")
    t = w["time"]

    def at_latch(d):
        return [float(np.interp(t_latch, t, w[f"v({d}_t{k})"]) - w[f"v({d}_t{k})"][0]) for k in TAPS]

    return Settling(corner=c.name, c_total=c_total, t_start=t_start, t_latch=t_latch,
                    err_se=[res[f"ese{k}"] for k in TAPS], err_diff=[res[f"edf{k}"] for k in TAPS],
                    err_se_raw=at_latch("se"), err_diff_raw=at_latch("df"), time=t,
                    taps_se=np.array([w[f"v(se_t{k})"] for k in TAPS]).T, rundir=rundir)


class GradeRows(list):
    """grade()'s rows (row_id, corner, view, value, note), with the bench results behind them:
    .kickback (Kickback), .static and .settling (corner -> result), .mismatch (Mismatch)."""
    kickback = None
    static = None
    settling = None
    mismatch = None

    def extra_text(self) -> str:
        """What a grade prints after its table: the kickback beside the paper's eq. 1 and 2."""
        return kick_table(self.kickback) if self.kickback is not None else ""


def _budget():
    brief = {r.id: r.brief for r in spec.rows().values() if r.brief is not None}
    return budget.analysis(spec.conditions(), brief)


def grade(netlist_path, cell, corners, n_mc, seed, rundir, c_total=None, workers=None) -> GradeRows:
    """Every ladder bench for a grade, as rows (row_id, corner, view, value, note):
    lad_r (ohm, tt), lad_dnl and lad_inl (LSB, each corner), lad_mc_dnl and lad_mc_inl (LSB, the
    largest peak over the draws, tt), lad_settle (LSB, single-ended drive, each corner),
    lad_power (mW, the corner's vdd x the reference current, each corner). c_total defaults to
    the budget's ladder_c. Corners run in parallel threads (workers at once), one folder each."""
    rundir = Path(rundir)
    names = spec.corner_names(corners)
    _ports(netlist_path, cell)
    sim.check_draws(n_mc, "the ladder Monte Carlo")
    q = _budget()
    if c_total is None:
        c_total = q["ladder_c"].value * 1e-12
    at = names if "tt" in names else ["tt"] + names  # lad_r and the kickback are taken at tt
    view = "sch"
    with ThreadPoolExecutor(workers or len(names) + 1) as pool:
        st = {nm: pool.submit(static, netlist_path, cell, nm, rundir / f"static_{nm}") for nm in at}
        se = {nm: pool.submit(settling, netlist_path, cell, nm, c_total, rundir / f"settle_{nm}")
              for nm in names}
        mc = pool.submit(mismatch, netlist_path, cell, n_mc, seed, rundir / "mc_tt", "tt")
        r_tt = st["tt"].result().r_total
        kb = pool.submit(kickback, netlist_path, cell, c_total, rundir / "kick_tt", N_ALPHA, r_tt, "tt")
        st = {nm: f.result() for nm, f in st.items()}
        se = {nm: f.result() for nm, f in se.items()}
        mc, kb = mc.result(), kb.result()
    rows = GradeRows()
    rows.kickback, rows.static, rows.settling, rows.mismatch = kb, st, se, mc
    a_high = math.pi * q["f_high"].value * 1e6 * r_tt * c_total
    rows.append(("lad_r", "tt", view, r_tt,
                 f"(refp - refn) / I; at the budget's f_high alpha = {a_high:.3f}, eq. 1 gives "
                 f"{budget.kickback(a_high):.4f}; kickback table {kb.table_path}"))
    for nm in names:
        s = st[nm]
        rows.append(("lad_dnl", nm, view, s.dnl_peak, "peak threshold DNL, nominal ladder"))
        rows.append(("lad_inl", nm, view, s.inl_peak, "peak threshold INL against the ideal"))
    rows.append(("lad_mc_dnl", "tt", view, mc.dnl_worst, f"largest peak over {mc.n} draws, seed {seed}"))
    rows.append(("lad_mc_inl", "tt", view, mc.inl_worst, f"largest peak over {mc.n} draws, seed {seed}"))
    for nm in names:
        rows.append(("lad_settle", nm, view, se[nm].worst_se_lsb,
                     f"worst tap at the latch instant, single-ended drive (differential "
                     f"{se[nm].worst_diff_lsb:.2g} LSB), C {c_total * 1e12:.4g} pF"))
    for nm in names:
        s = st[nm]
        rows.append(("lad_power", nm, view, s.p_vdd * 1e3,
                     f"vdd {s.vdd:g} V x I {s.i_ref * 1e6:.2f} uA (the ideal references deliver "
                     f"{s.p_refs * 1e3:.4f} mW)"))
    return rows
