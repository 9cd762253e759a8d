"""Benches of lab 2's block, the differential differencing preamp (preamp.sch, subckt `preamp`).

The block (the lead paper's Fig. 2, ../shared/reference/000_9b35ba4dbd9d14ca.txt, lines 33-58):
ports vdd vss inp inn refp refn outp outn vbn vbp eq eqb. One pair compares inp with refp, the other inn
with refn, their currents summed in shared loads: outp - outn = A ((inp - inn) - (refp - refn)).
Slice k compares against the ideal taps refp = vcm_in + (k - 16) LSB / 2, refn = vcm_in - (k - 16)
LSB / 2, so its threshold is (k - 16) LSB. vbn and vbp come from the converter's shared bias
(outside the slice; the benches build it, lvf/blocks/preamp/templates/pre_common.cir.j2): vbn from
a diode-connected nfet_01v8_lvt carrying I_BIAS, vbp from a replica of the cell whose output
common mode sits at vcm_cmp (a sweep of vbp finds it); eq/eqb, the equaliser's pulse at the start of each
track phase, from the converter's clock generator (the settling bench pulses it, T_EQ; the others
hold it off).

- dc: per corner, every tap's threshold, gain and output common mode (DC sweeps), the DUT's supply
  current, the AC gain, the refp gate's input capacitance, the headroom of the tails and pairs at
  the end taps.
- noise: `.noise` of the differential output, integrated far past the preamp's pole (what the
  comparator samples), over the AC gain: input-referred; the -3 dB frequency with that load.
- settle: the residue at the latch instant after a full-scale step, loaded by the comparator
  clocked at 200 MS/s, both ways.
- offset: mismatch Monte Carlo on the corner's _mm models, bisection and transfer curve.
- grade: all of them over corners, as rows (row_id, corner, view, value, note); when the measured
  input capacitance exceeds the milestone's estimate, lab 1's settling bench re-run at it.

In the noise and settling benches the outputs are loaded by lab 3's reference comparator
(netlisted by xschem into the run folder).
Every deck is left in its run folder with its .spiceinit (`ngspice -b bench.cir` reruns it).
"""
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ... import budget, kit, netlist, procs, sim, spec, xschem
from ...errors import LvfError, SimError
from ...runs import fresh

TEMPLATES = Path(__file__).parent / "templates"
BLOCKS = Path(__file__).resolve().parents[1]
PORTS = ("vdd", "vss", "inp", "inn", "refp", "refn", "outp", "outn", "vbn", "vbp", "eq", "eqb")
N_TAPS = 31
MID = 16
# the tails and the pairs: saturated at the end taps' thresholds (pre_sat, at ss)
MUST_SAT = ("XTA", "XTB", "XM1", "XM2", "XM4", "XM5")
SAT_TAPS = (1, N_TAPS)
SHORT_TAPS = (1, MID, N_TAPS)  # the short form of the threshold bench: the end taps and the mid tap
# the converter's shared bias (the benches' own; the slice sees only vbn and vbp)
BIAS_W, BIAS_L, BIAS_NF = 8, 1, 2  # um: the diode the tails mirror
I_BIAS = 35e-6  # A in that diode
VBP_STEP = 0.005  # V: the replica bias's sweep of vbp from vss to vdd
# DC transfer
SWEEP_LSB = 2.0  # each tap's sweep: +- this many LSB about the threshold
SWEEP_POINTS = 200
F_GAIN = 1e6  # Hz: the AC gain (the DC slope's second method)
F_CIN = 10e6  # Hz: the input capacitance from the refp source's current
# noise
NOISE_F_START, NOISE_F_STOP, NOISE_POINTS = 1e3, 1e11, 20
# settling
T_EQ = 0.3e-9  # s: the clock generator's equalise pulse (eq high, eqb low) at the start of each track
# phase, outside the slice like the bias; the benches without a clock hold eq low
T_SETTLE_STEP = 5e-12  # transient maximum step
T_READ_BEFORE = 50e-12  # the residue is read this long before the clock's rising edge
# offset
N_BISECT = 24
MC_STEP = 0.25e-3  # V: the transfer curve's step


def _render(template, **params):
    return sim.render(template, TEMPLATES, **params)


def _ports(netlist_path, cell, devices=True):
    """The cell's ports; refused unless they are the preamp's, in order. devices: the netlist must also
    hold the tails and pairs by their schematic names (the DC bench probes them); an extracted
    netlist, whose devices Magic numbers, is held to its ports only."""
    sub = netlist.cell_with_ports(netlist_path, cell, PORTS)
    if not devices:
        return PORTS
    names = {d.name.lower() for d in sub.devices}
    missing = [d for d in MUST_SAT if d.lower() not in names]
    if missing:
        raise LvfError(f"{netlist_path}: subckt {cell} has no device {', '.join(missing)} (the benches read "
                       "the tails XTA/XTB and the pairs XM1/XM2 (inp, refp) and XM5/XM4 (inn, refn))")
    return PORTS


def threshold(k) -> float:
    """V: the ideal threshold of slice k, (k - 16) LSB."""
    if not 1 <= k <= N_TAPS:
        raise LvfError(f"tap {k}: the taps are 1 to {N_TAPS}")
    return (k - MID) * spec.lsb()


def comparator_load(rundir) -> Path:
    """Lab 3's reference comparator, netlisted by xschem into rundir/comparator: the load on the
    preamp's outputs in every bench that has one."""
    return xschem.netlist(BLOCKS / "comparator" / "comparator.sch", Path(rundir) / "comparator",
                          cell="comparator")


def bias(netlist_path, cell, corner, rundir, extracted=False) -> float:
    """V: vbp of the replica bias at this corner (pre_bias.cir.j2): the output common mode of a copy
    of the cell with every input at vcm_in sits at vcm_cmp. Where the bleed sources cannot get it
    there, vbp is the rail the common mode asks for (vss: fully on, vdd: off), and the common-mode
    row shows the miss."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell, devices=not extracted)
    rundir = fresh(rundir, keep=(netlist_path,))
    deck = _render("pre_bias.cir.j2", title=f"lvf {cell} bias {c.name}", expect=["vbp", "cm"],
                   **_common(cell, c, netlist_path, None))
    res = sim.run(deck, rundir)
    return min(max(res["vbp"], 0.0), c.vdd)


def _common(cell, c, netlist_path, cmp_netlist, models=None, vbp=None):
    return dict(vbp=vbp, eq_pulse=False, model_lib=kit.model_lib(), models=models or c.models, dut_netlist=Path(netlist_path).resolve(),
                dut_cell=cell, cmp_netlist=None if cmp_netlist is None else Path(cmp_netlist).resolve(),
                temp=c.temp, vdd=c.vdd, corner=c.name, vcm_in=spec.condition("vcm_in"),
                vcm_cmp=spec.condition("vcm_cmp"), bias_w=BIAS_W, bias_l=BIAS_L, bias_nf=BIAS_NF,
                i_bias=I_BIAS, vbp_step=VBP_STEP)


# ---------------------------------------------------------------------------------------------
# DC: thresholds, gain, common mode, power, AC gain, bandwidth, input capacitance, headroom

@dataclass
class Dc:
    corner: str
    vdd: float
    crossing: dict  # tap -> V: the input vd at which outp - outn crosses zero
    gain: dict  # tap -> V/V: the DC slope there
    cm: dict  # tap -> V: the output common mode there
    idd: float  # A: the DUT's supply current at the mid tap's threshold
    i_tails: float  # A: XTA + XTB drain currents (the power's second reading)
    gain_ac: float  # V/V at F_GAIN, mid tap
    cin: float  # F: the refp gate at F_CIN
    vbp: float  # V: the replica bias
    sat: dict  # tap -> {device: (vds, vdsat)}
    rundir: Path = None

    def thr_error(self, k) -> float:
        """LSB: tap k's threshold against the ideal; +inf when the output did not cross zero within
        the sweep (+-SWEEP_LSB about the ideal)."""
        z = self.crossing[k]
        return math.inf if math.isnan(z) else (z - threshold(k)) / spec.lsb()

    @property
    def thr_worst(self):
        """(tap, LSB): the largest threshold error."""
        k = max(self.crossing, key=lambda j: abs(self.thr_error(j)))
        return k, self.thr_error(k)

    @property
    def gain_min(self):
        """(tap, V/V): the smallest gain at a threshold (0 where there was no crossing)."""
        g = {k: 0.0 if math.isnan(v) else v for k, v in self.gain.items()}
        k = min(g, key=lambda j: g[j])
        return k, g[k]

    @property
    def vcm_worst(self):
        """(tap, V): the largest output common mode error against vcm_cmp (inf where there was no
        crossing)."""
        v = spec.condition("vcm_cmp")
        e = {k: math.inf if math.isnan(c) else c - v for k, c in self.cm.items()}
        k = max(e, key=lambda j: abs(e[j]))
        return k, e[k]

    @property
    def power(self) -> float:
        return self.vdd * self.idd

    def unsat(self) -> list:
        """'XTA at tap 1' for each tail or pair with vds <= vdsat at the end taps."""
        return [f"{d} at tap {k}" for k, devs in self.sat.items() for d, (vds, vdsat) in devs.items()
                if not vds > vdsat]


def dc(netlist_path, cell, corner, rundir, vbp, taps=None, extracted=False) -> Dc:
    """The DC bench at every tap, or at `taps` (the short form: SHORT_TAPS). extracted: a netlist whose
    devices Magic numbered: no device is probed (no headroom, no tail currents: empty / nan)."""
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell, devices=not extracted)
    taps = tuple(range(1, N_TAPS + 1)) if taps is None else tuple(taps)
    for k in taps:
        threshold(k)  # a tap outside 1..31 is refused
    if MID not in taps:
        raise LvfError(f"the DC bench needs the mid tap {MID} (its operating point, AC gain and input capacitance)")
    rundir = fresh(rundir, keep=(netlist_path,))
    lsb = spec.lsb()
    sat_taps = () if extracted else tuple(k for k in SAT_TAPS if k in taps)
    expect = [f"{w}_{d.lower()}_{k}" for k in sat_taps for d in MUST_SAT for w in ("vds", "vdsat")]
    expect += ["idd", "gac", "cin", "vbp"] + ([] if extracted else ["ita", "itb"])
    sweep = SWEEP_LSB * lsb
    deck = _render("pre_dc.cir.j2", title=f"lvf {cell} dc {c.name}", expect=expect,
                   taps=[(k, threshold(k)) for k in taps], probe_tails=not extracted,
                   sweep=sweep, sweep_step=2 * sweep / SWEEP_POINTS, sweep_lsb=SWEEP_LSB,
                   sat_taps=sat_taps, must_sat=MUST_SAT, f_gain=F_GAIN, f_cin=F_CIN,
                   **_common(cell, c, netlist_path, None, vbp=vbp))
    res = sim.run(deck, rundir)
    sat = {k: {d: (res[f"vds_{d.lower()}_{k}"], res[f"vdsat_{d.lower()}_{k}"]) for d in MUST_SAT}
           for k in sat_taps}
    got = {w: {k: res.get(f"{w}{k}", math.nan) for k in taps} for w in ("z", "g", "cm")}  # nan: no crossing
    i_tails = math.nan if extracted else res["ita"] + res["itb"]
    return Dc(corner=c.name, vdd=c.vdd, crossing=got["z"], gain=got["g"], cm=got["cm"], idd=res["idd"], i_tails=i_tails,
              gain_ac=res["gac"], cin=res["cin"], vbp=res["vbp"], sat=sat, rundir=rundir)


# ---------------------------------------------------------------------------------------------
# noise

@dataclass
class Noise:
    corner: str
    onoise: float  # V rms at the differential output, integrated from NOISE_F_START to NOISE_F_STOP
    gain: float  # V/V at F_GAIN
    f3db: float  # Hz: the -3 dB frequency with the comparator's load
    rundir: Path = None

    @property
    def sigma(self) -> float:
        """V rms, input-referred."""
        return self.onoise / self.gain

    def spectrum(self):
        """(f, output density V/sqrt(Hz)) as the deck wrote it."""
        a = np.loadtxt(self.rundir / "noise_spectrum.txt")
        return a[:, 0], a[:, 1]


def noise(netlist_path, cell, corner, rundir, cmp_netlist, vbp) -> Noise:
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell)
    rundir = fresh(rundir, keep=(netlist_path, cmp_netlist))
    deck = _render("pre_noise.cir.j2", title=f"lvf {cell} noise {c.name}", expect=["gac", "f3", "onoise_total"],
                   f_gain=F_GAIN, f_start=NOISE_F_START, f_stop=NOISE_F_STOP, points=NOISE_POINTS,
                   **_common(cell, c, netlist_path, cmp_netlist, vbp=vbp))
    res = sim.run(deck, rundir)
    return Noise(corner=c.name, onoise=res["onoise_total"], gain=res["gac"], f3db=res["f3"], rundir=rundir)


# ---------------------------------------------------------------------------------------------
# settling
T_EQ = 0.3e-9  # s: the clock generator's equalise pulse (eq high, eqb low) at the start of each track
# phase, outside the slice like the bias; the benches without a clock hold eq low

@dataclass
class Settle:
    corner: str
    out: dict  # copy -> V: outp - outn at the latch instant
    overdrive: float  # V: the steady copies' input
    rundir: Path = None

    def residue(self, way) -> float:
        """V at the input: 'up' (from -full scale to +half LSB) or 'dn' (the other way)."""
        steady = self.out["s" + way]
        return (self.out[way] - steady) / (abs(steady) / self.overdrive)

    @property
    def worst_lsb(self) -> float:
        return max(abs(self.residue(w)) for w in ("up", "dn")) / spec.lsb()


def settle(netlist_path, cell, corner, rundir, cmp_netlist, vbp) -> Settle:
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell)
    rundir = fresh(rundir, keep=(netlist_path, cmp_netlist))
    T = spec.period()
    fs = spec.condition("fs_diff") / 2
    od = spec.condition("overdrive_lsb") * spec.lsb()
    t_step = 2 * T  # clk falls at 2T: the track phase the step opens ends at 2.5T, the latch instant
    t_read = t_step + T / 2 - T_READ_BEFORE
    copies = [("up", -fs, od), ("dn", fs, -od), ("sup", od, od), ("sdn", -od, -od)]
    deck = _render("pre_settle.cir.j2", title=f"lvf {cell} settle {c.name}", expect=[f"o{n}" for n, _, _ in copies],
                   copies=copies, fs=fs, od=od, t_step=t_step, t_read=t_read, t_period=T, t_half=T / 2,
                   t_edge=spec.condition("t_edge"), t_max_step=T_SETTLE_STEP, t_stop=t_step + T / 2, t_eq=T_EQ,
                   **dict(_common(cell, c, netlist_path, cmp_netlist, vbp=vbp), eq_pulse=True))
    res = sim.run(deck, rundir)
    return Settle(corner=c.name, out={n: res[f"o{n}"] for n, _, _ in copies}, overdrive=od, rundir=rundir)


# ---------------------------------------------------------------------------------------------
# offset

@dataclass
class Offsets:
    corner: str
    seed: int
    n_mc: int
    v_range: float
    bisect: list  # V per draw (+-inf beyond the range)
    sweep: list  # V per draw, the transfer curve's zero crossing (nan: none in the range)
    rundir: Path = None

    @property
    def sigma(self) -> float:
        return float(np.std(self.bisect, ddof=1))

    @property
    def worst(self) -> float:
        return float(max(abs(v) for v in self.bisect))


def offset_mc(netlist_path, cell, rundir, vbp, n_mc=30, seed=11, corner="tt", v_range=None,
              mismatch=True, extracted=False) -> Offsets:
    """Input offset of n_mc mismatch draws (the corner's _mm models) at the mid tap, by bisection and
    by the transfer curve. The range defaults to 4/3 of the worst-offset limit. mismatch=False: the
    corner's plain models, one run (n_mc must be 1): the systematic offset."""
    if mismatch:
        sim.check_draws(n_mc, "the offset Monte Carlo")
        sim.check_seed(seed)
    elif n_mc != 1:
        raise LvfError(f"the systematic offset is one run without mismatch, not {n_mc}")
    c = spec.corner(corner) if isinstance(corner, str) else corner
    _ports(netlist_path, cell, devices=not extracted)
    if v_range is None:
        v_range = round(4 / 3 * spec.row("pre_offset_worst").limit * 1e-3, 6)
    rundir = fresh(rundir, keep=(netlist_path,))
    deck = _render("pre_offset.cir.j2", title=f"lvf {cell} offset {c.name} seed {seed}",
                   expect=[f"bis{k}" for k in range(n_mc)], n_mc=n_mc, seed=seed, mismatch=mismatch,
                   n_bisect=N_BISECT, v_range=v_range, v_step=MC_STEP,
                   **_common(cell, c, netlist_path, None, models=c.mc_models if mismatch else c.models, vbp=vbp))
    res = sim.run(deck, rundir)
    if mismatch:
        sim.check_seed_taken(rundir / "bench.log", seed, res)
    resolution = 2 * v_range / 2 ** N_BISECT
    bis = []
    for k in range(n_mc):
        v = res[f"bis{k}"]
        bis.append(math.inf if v > v_range - 2 * resolution else -math.inf if v < -v_range + 2 * resolution else v)
    sweep = [res.get(f"sweep{k}", math.nan) for k in range(n_mc)]
    return Offsets(corner=c.name, seed=seed, n_mc=n_mc, v_range=v_range, bisect=bis, sweep=sweep, rundir=rundir)


# ---------------------------------------------------------------------------------------------
# grade

class GradeRows(list):
    """grade()'s rows (row_id, corner, view, value, note), with the bench results behind them:
    .dc, .noise, .settle (corner -> result), .offsets (Offsets), .ladder (lab 1's settling re-run
    at the measured input capacitance, corner -> result, or None)."""
    dc = None
    noise = None
    settle = None
    offsets = None
    ladder = None

    def extra_text(self) -> str:
        """What a grade prints after its table: the thresholds at every tap, per corner."""
        if not self.dc:
            return ""
        lines = ["threshold error at every tap (LSB; ideal references), gain (V/V):"]
        for nm, d in self.dc.items():
            errs = " ".join(f"{d.thr_error(k):+.3f}" for k in range(1, N_TAPS + 1))
            lines.append(f"  {nm}: error {errs}")
            lines.append(f"  {nm}: gain  " + " ".join(f"{d.gain[k]:.2f}" for k in range(1, N_TAPS + 1)))
        return "\n".join(lines)


def _budget():
    brief = {r.id: r.brief for r in spec.rows().values() if r.brief is not None}
    return budget.analysis(spec.conditions(), brief)


def grade(netlist_path, cell, corners, n_mc, seed, rundir, workers=None) -> GradeRows:
    """Every preamp bench for a grade, as rows (row_id, corner, view, value, note): pre_gain,
    pre_vcm, pre_thr, pre_cin, pre_power (dc), pre_noise, pre_settle at each corner; pre_sat at ss
    (when ss is graded); pre_offset_sigma and pre_offset_worst (tt_mm, n_mc draws, seed); and, when
    the largest measured input capacitance exceeds the milestone's estimate, lad_settle of lab 1's
    reference ladder at that capacitance (each corner). Steps run in threads, at most `workers`
    ngspice processes at once (default: 2)."""
    rundir = Path(rundir)
    names = spec.corner_names(corners)
    _ports(netlist_path, cell)
    sim.check_draws(n_mc, "--mc")
    sim.check_seed(seed)
    cmp_net = comparator_load(rundir)
    view = "sch"
    at = names if "tt" in names else ["tt"] + names  # the Monte Carlo runs at tt
    with procs.limit(workers or 2), ThreadPoolExecutor(3 * len(names) + 1) as pool:
        vb = {nm: pool.submit(bias, netlist_path, cell, nm, rundir / f"bias_{nm}") for nm in at}
        vb = {nm: f.result() for nm, f in vb.items()}
        fd = {nm: pool.submit(dc, netlist_path, cell, nm, rundir / f"dc_{nm}", vb[nm]) for nm in names}
        fn = {nm: pool.submit(noise, netlist_path, cell, nm, rundir / f"noise_{nm}", cmp_net, vb[nm])
              for nm in names}
        fs = {nm: pool.submit(settle, netlist_path, cell, nm, rundir / f"settle_{nm}", cmp_net, vb[nm])
              for nm in names}
        fo = pool.submit(offset_mc, netlist_path, cell, rundir / "offset_mc", vb["tt"], n_mc, seed, "tt")
        d = {nm: f.result() for nm, f in fd.items()}
        nz = {nm: f.result() for nm, f in fn.items()}
        st = {nm: f.result() for nm, f in fs.items()}
        off = fo.result()
    rows = GradeRows()
    rows.dc, rows.noise, rows.settle, rows.offsets = d, nz, st, off
    lsb = spec.lsb()
    for nm in names:
        k, g = d[nm].gain_min
        rows.append(("pre_gain", nm, view, g, f"smallest at tap {k} (DC slope at the threshold); mid tap "
                     f"{d[nm].gain[MID]:.3f}, AC {d[nm].gain_ac:.3f} at {F_GAIN / 1e6:g} MHz"))
    for nm in names:
        k, e = d[nm].vcm_worst
        rows.append(("pre_vcm", nm, view, abs(e) * 1e3, f"{d[nm].cm[k]:.4f} V at tap {k} (vbp {d[nm].vbp:.3f} V)"))
    for nm in names:
        k, e = d[nm].thr_worst
        rows.append(("pre_thr", nm, view, abs(e), (f"{e:+.4f} LSB" if math.isfinite(e) else
                     f"no crossing within {SWEEP_LSB:g} LSB") + f" at tap {k}; taps 1, 16, 31: "
                     f"{d[nm].thr_error(1):+.4f}, {d[nm].thr_error(MID):+.4f}, {d[nm].thr_error(N_TAPS):+.4f}"))
    for nm in names:
        s = st[nm]
        rows.append(("pre_settle", nm, view, s.worst_lsb,
                     f"residue at the latch instant, up {s.residue('up') / lsb:+.4f} LSB, down "
                     f"{s.residue('dn') / lsb:+.4f} LSB; -3 dB at {nz[nm].f3db / 1e6:.0f} MHz"))
    for nm in names:
        z = nz[nm]
        rows.append(("pre_noise", nm, view, z.sigma * 1e3,
                     f"output {z.onoise * 1e3:.3f} mV rms ({NOISE_F_START:g} Hz to {NOISE_F_STOP:g} Hz) / gain {z.gain:.3f}"))
    rows.append(("pre_offset_sigma", "tt_mm", view, off.sigma * 1e3,
                 f"{off.n_mc} draws, seed {seed}; transfer curve {_std(off.sweep) * 1e3:.3f} mV"))
    rows.append(("pre_offset_worst", "tt_mm", view, off.worst * 1e3,
                 f"transfer curve {max(abs(v) for v in off.sweep) * 1e3:.3f} mV; mean {np.mean(off.bisect) * 1e3:+.2f} mV"))
    for nm in names:
        rows.append(("pre_cin", nm, view, d[nm].cin * 1e15, f"refp gate at {F_CIN / 1e6:g} MHz, the mid tap's threshold"))
    for nm in names:
        rows.append(("pre_power", nm, view, d[nm].power * 1e6,
                     f"vdd {d[nm].vdd:g} V x {d[nm].idd * 1e6:.2f} uA; tails {d[nm].i_tails * 1e6:.2f} uA"))
    if "ss" in names:
        u = d["ss"].unsat()
        rows.append(("pre_sat", "ss", view, len(u), f"of {', '.join(MUST_SAT)} at taps {SAT_TAPS[0]} and "
                     f"{SAT_TAPS[1]}: {', '.join(u) or 'all saturated'}"))
    est = _budget()["preamp_cin"].value * 1e-15
    cin = max(x.cin for x in d.values())
    if cin > est:
        rows.ladder = ladder_settling(cin, names, rundir / "ladder", workers)
        for nm in names:
            s = rows.ladder[nm]
            rows.append(("lad_settle", nm, view, s.worst_se_lsb,
                         f"lab 1's reference ladder at the preamp's measured {cin * 1e15:.2f} fF a gate "
                         f"(estimate {est * 1e15:.1f} fF): C {2 * N_TAPS * cin * 1e12:.4g} pF"))
    return rows


def _std(v):
    a = np.asarray(v, dtype=float)
    return float(np.std(a, ddof=1)) if np.all(np.isfinite(a)) else math.inf


def ladder_settling(cin, corners, rundir, workers=None) -> dict:
    """Lab 1's settling bench on its reference ladder with two gates of cin (F) on each tap."""
    from ..ladder import benches as lad

    rundir = Path(rundir)
    net = xschem.netlist(BLOCKS / "ladder" / "ladder.sch", rundir / "netlist", cell="ladder")
    c_total = 2 * N_TAPS * cin
    with procs.limit(workers or 2), ThreadPoolExecutor(len(corners)) as pool:
        f = {nm: pool.submit(lad.settling, net, "ladder", nm, c_total, rundir / f"settle_{nm}") for nm in corners}
        return {nm: x.result() for nm, x in f.items()}
