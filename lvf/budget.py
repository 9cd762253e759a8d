"""The converter's budget (lab 1's milestone): the hand analysis, every derived limit, the corners.

docs/milestone.md explains each number; this module computes them, so the document's tables, the
spec table and the benches all come from one place.  The spec loader (lvf.spec.validate) holds
every row that the brief does not give to `derived()`, limit, sense and kind, and the corner table
to `corners()`; the brief's own rows are held to the brief's figures.

Inputs: the brief's figures (the spec table's `brief` column), the conditions table, and the
budget's own choices below, each with its reason.  A derived limit is never looser than a limit
once written for its row (WRITTEN): the milestone may tighten a provisional limit, never ease it.
"""
import math
from dataclasses import dataclass

import numpy as np

# ---------------------------------------------------------------- corners
# The brief's supply is 1.2 V (conditions: vdd_nom); the extreme corners move the devices, the
# supply, the temperature and the wiring together, each to the side that slows (ss) or speeds (ff)
# the circuit.
SUPPLY_TOL = 0.05  # +-5 % supply: a regulated on-chip supply's usual tolerance
T_ROOM = 27.0  # C, the kit's typical models are characterised here
T_HOT = 85.0  # C: at ss, hot was slower than cold for the comparator (measured, corners.csv)
T_COLD = -40.0  # C: with ff, cold is the fast and high-current end
# Magic's wiring RC styles of the kit (libs.tech/magic/sky130A.tech, "style ngspice variants"):
# slow devices with high-R high-C wiring, fast devices with low-R low-C wiring.
RC_NOMINAL, RC_SLOW, RC_FAST = "ngspice()", "ngspice(hrhc)", "ngspice(lrlc)"

# ---------------------------------------------------------------- devices (measured, docs/milestone.md)
COX_FF_UM2 = 8.4  # gate oxide of the 1.8 V devices (4.1 nm): 3.9 e0 / tox
COV_FF_UM = 0.25  # gate overlap capacitance per um of width, each side
AVT_N_MV_UM = 5.46  # Pelgrom slope of nfet_01v8_lvt (toolchain facts)
VGS_SS_HOT = 0.645  # V: nfet_01v8_lvt W 4 L 0.35 at 5 uA/um, Vds 0.4 V, ss 85 C (ngspice, milestone)
GM_ID = 16.0  # 1/V: the preamp pairs' inversion level (moderate inversion at about 4 uA/um)
RES_MATCH_PCT_UM = 3.55  # res_high_po matching, % um / sqrt(W L)

# ---------------------------------------------------------------- full scale and common modes
VDSAT_TAIL = 0.12  # V: the preamp tail source's saturation voltage (long device)
# ---------------------------------------------------------------- ladder
LADDER_R = 1700.0  # ohm, the whole string of 32 segments, as the kit's model simulates it
SEG_W_UM = 5.73  # res_high_po width of a segment (a kit fixed width)
SEG_L_UM = 0.60  # each of the two parallel resistors of a segment: 52.0 ohm by the symbol's formula
# (70.11 + 323.29 L / 5.73) / 2, 53.4 ohm in the kit's model (measured: its head resistance is 72.8 ohm)
SEG_PARALLEL = 2
KICK_DIFF_RESIDUAL = 0.10  # what the differential drive leaves of eq. 1's kickback (pair mismatch)
LADDER_R_TOL = 0.10  # the string may come out this much above LADDER_R (the kit's head resistance)
LADDER_SYS_LSB = 0.025  # systematic threshold error the ladder may add (equal segments give none)
LADDER_SETTLE_LSB = 0.02  # a tap's error at the latch instant after a full-scale step's kickback
LADDER_TAP_SIGMA_MV = 0.5  # a threshold's random ladder error: two taps' walks of 1.5 % segments
MC_COVERAGE = 4.0  # a Monte Carlo row's limit: this many sigma of the budget's spread
# ---------------------------------------------------------------- preamp
PREAMP_GAIN = 4.0  # differential gain, at least
PREAMP_W_UM, PREAMP_L_UM = 4.0, 0.5  # each input device
PREAMP_CL_FF = 25.0  # load on each output: comparator input, trim DAC, own drains, wiring
PREAMP_TAU_NS = 0.35  # output time constant: f3dB 455 MHz, 5 x the Nyquist input
LOAD_MISMATCH = 0.015  # poly load resistor mismatch (sigma, relative)
PREAMP_SYS_LSB = 0.025  # systematic threshold error the preamp may add: the ladder's share (LADDER_SYS_LSB)
PREAMP_VCM_TOL = 0.025  # V: output common mode off vcm_cmp; half of the 50 mV that the comparator's tail
# source keeps above its saturation voltage at ss (docs/lab3-design.md: 0.12-0.17 V under its pair)
SETTLE_OVERDRIVE_SHARE = 0.25  # a full-scale step's residue at the latch instant may take this much of
# the decisions row's half-LSB overdrive (the rest is for noise and offset drift)
# ---------------------------------------------------------------- trim (lab 4)
TRIM_CELLS = 16  # the paper's 16 cells
TRIM_STEP_MV = 2.2  # one cell, referred to the preamp input
COVERAGE_SIGMA = 4.0  # the trim range covers 4 sigma of the slice's raw offset
CAL_SETTLE_PERIODS = 8  # the paper's calibration clock, 1/8 of the sample clock: settle per step
TRIM_AVG = 5  # comparisons per trim decision (majority vote)
# ---------------------------------------------------------------- comparator
TCQ_SHARE = 0.25  # of the period: full-swing halfway through the latch phase; the other half
# of the latch phase is left for lab 3's second stage and RS latch
TCQ_SHARE_FULL = 0.5  # lab 3's full comparator: its RS latch holds the decision by the end of the
# latch phase, and the track phase is left to the encoder's flops
WORST_IN_SIGMA = 3.0  # no Monte Carlo draw beyond 3 sigma of the budget
SYS_OFFSET_LSB = 0.1  # systematic offset: a tenth of an LSB
PREAMP_NOISE_MV = 0.4  # preamp input-referred noise over the comparator's bandwidth
# ---------------------------------------------------------------- dynamic errors (SNDR)
SKEW_PS = 10.0  # slice-to-slice timing skew sigma (clock tree and preamp bandwidth mismatch)
F_HIGH_FRACTION = 0.45  # the binding SNDR input near Nyquist, as a fraction of f_s
F_LOW_FRACTION = 1 / 64  # the printed low-frequency input
N_FFT = 4096
BEHAV_SEEDS = 30  # the brief's 30 seeds

# ---------------------------------------------------------------- the 6 mW (allocations, mW)
POWER_ALLOC_MW = {
    "preamps": 2.70,
    "comparators": 1.86,
    "ladder": 0.25,
    "trim DACs": 0.40,
    "encoder": 0.25,
    "clock drivers": 0.54,
}

# ---------------------------------------------------------------- floorplan (stretch rows)
SLICE_PITCH_UM = 20.0  # the 31 slices stacked in a column at this pitch
CMP_WIDTH_UM = 30.0  # the comparator's share of a slice's width
PRE_WIDTH_UM = 40.0  # the preamp's share of a slice's width (its load resistors lie along the slice)
SLICE_WIDTH_UM = 400.0  # ladder tap, preamp, trim DAC, comparator, encoder and routing
FLASH_AREA_MM2 = 0.25  # target: the column of slices plus clock drivers and references

# ---------------------------------------------------------------- stretch targets
CAL_TIME_US = 50.0  # target for the foreground calibration of all slices
TH_SFDR_DB = 40.0  # target; th_sfdr_cost_db() gives what one spur at the target costs the SNDR
FOM_FJ = 250.0  # Walden FoM target: well below the best flash of the survey at 130-180 nm and
# >= 100 MS/s (2,164 fJ) and the 1,300 fJ the brief's own limits imply

# Limits once written for a row (first landed): a derived limit never goes above (max rows) them.
# (The spine comparator's rows, first written 13 and 40 mV, were retired with it; its successors
# fcmp_offset_sigma and fcmp_offset_worst landed at 13 and 39 mV.)
WRITTEN = {"fcmp_offset_sigma": 13.0, "fcmp_offset_worst": 39.0}


@dataclass(frozen=True)
class CornerDef:
    name: str
    models: str
    mc_models: str
    vdd: float
    temp: float
    rc_style: str


def corners(cond: dict) -> dict:
    """The corner table from the brief's supply: name -> CornerDef."""
    v = cond["vdd_nom"]
    return {
        "tt": CornerDef("tt", "tt", "tt_mm", round(v, 6), T_ROOM, RC_NOMINAL),
        "ss": CornerDef("ss", "ss", "ss_mm", round(v * (1 - SUPPLY_TOL), 6), T_HOT, RC_SLOW),
        "ff": CornerDef("ff", "ff", "ff_mm", round(v * (1 + SUPPLY_TOL), 6), T_COLD, RC_FAST),
    }


@dataclass(frozen=True)
class Quantity:
    name: str
    value: float
    unit: str
    why: str  # the reason, with the arithmetic
    confirm: str  # the measurement that will confirm it


def ladder_segment_sigma() -> float:
    """Relative mismatch of a segment: the kit's matching of one resistor, over sqrt of the parallel count."""
    return RES_MATCH_PCT_UM / math.sqrt(SEG_W_UM * SEG_L_UM) / 100 / math.sqrt(SEG_PARALLEL)


def kickback(alpha: float) -> float:
    """The lead paper's eq. 1: mid-ladder kickback over the input, single-ended drive."""
    return alpha * (alpha + 32) / (alpha ** 2 + 32 * alpha + 128)


def ideal_sndr_db(n_bits: int) -> float:
    return 6.02 * n_bits + 1.76


def analysis(cond: dict, brief: dict) -> dict:
    """The hand analysis: name -> Quantity, in the order docs/milestone.md gives them."""
    q = {}

    def put(name, value, unit, why, confirm):
        q[name] = Quantity(name, value, unit, why, confirm)
        return value

    fs, n_bits, n = cond["f_clk"], int(cond["n_bits"]), int(cond["n_slices"])
    T = 1 / fs
    vdd = cond["vdd_nom"]
    fs_diff = cond["fs_diff"]
    lsb = fs_diff / 2 ** n_bits
    # full scale from the headroom of the preamp's input pairs at ss
    vcm_in = cond["vcm_in"]
    lowest = vcm_in - fs_diff / 4
    fs_max = 4 * (vcm_in - VGS_SS_HOT - VDSAT_TAIL)
    put("fs_diff", fs_diff, "V", f"differential full scale; each input swings +-{fs_diff / 4:g} V about "
        f"{vcm_in:g} V; the headroom allows {fs_max:.3f} V = 4 x ({vcm_in:g} - Vgs {VGS_SS_HOT:g} - "
        f"Vdsat {VDSAT_TAIL:g})", "lab 2: every device's headroom printed at ss, the tail saturated")
    put("lsb", lsb * 1e3, "mV", f"{fs_diff:g} V / 2^{n_bits}", "-")
    put("vcm_in", vcm_in, "V", f"lowest gate {lowest:.3f} V leaves the tail node at "
        f"{lowest - VGS_SS_HOT:.3f} V >= {VDSAT_TAIL:g} V at ss", "lab 2 headroom at ss")
    put("fs_headroom", fs_max, "V", "the largest full scale the input pairs' headroom allows at ss",
        "lab 2 headroom at ss")
    # the preamp input capacitance, the ladder and its kickback
    cg = (2 / 3) * COX_FF_UM2 * PREAMP_W_UM * PREAMP_L_UM + COV_FF_UM * PREAMP_W_UM
    c_total = 2 * n * cg * 1e-15
    put("preamp_cin", cg, "fF", f"one reference gate: 2/3 Cox W L + Cov W = 2/3 x {COX_FF_UM2:g} x "
        f"{PREAMP_W_UM:g} x {PREAMP_L_UM:g} + {COV_FF_UM:g} x {PREAMP_W_UM:g}", "lab 2 input capacitance bench")
    put("ladder_c", c_total * 1e12, "pF", f"2 gates on each of the {n} taps' slices: 2 x {n} x {cg:.1f} fF",
        "lab 2 input capacitance x 62")
    f_high = F_HIGH_FRACTION * fs
    alpha = math.pi * f_high * LADDER_R * c_total
    put("ladder_r", LADDER_R, "ohm", f"alpha = pi f R C = {alpha:.3f} at {f_high / 1e6:g} MHz", "-")
    k_se = kickback(alpha)
    put("kick_se", k_se * (fs_diff / 4) / lsb, "LSB", f"eq. 1 at alpha {alpha:.3f}: {k_se:.4f} of the "
        f"{fs_diff / 4:g} V single-ended input amplitude", "lab 1 kickback bench (single-ended)")
    put("kick_diff", KICK_DIFF_RESIDUAL * k_se * (fs_diff / 4) / lsb, "LSB",
        f"eq. 2 cancels it; {KICK_DIFF_RESIDUAL:g} of it is left by the pairs' mismatch",
        "lab 1 kickback bench (differential)")
    tau_tap = LADDER_R / 4 * (2 * cg + 10) * 1e-15
    tau_ladder = LADDER_R * c_total / math.pi ** 2
    put("ladder_tau", tau_ladder * 1e9, "ns", f"the string's first mode R C / pi^2; a mid tap alone "
        f"{tau_tap * 1e12:.0f} ps; {T / 2 / tau_ladder:.0f} time constants in the track phase",
        "lab 1 settling bench")
    p_ladder = vdd * (fs_diff / 2) / LADDER_R
    put("ladder_power", p_ladder * 1e3, "mW", f"{vdd:g} V x {fs_diff / 2:g} V / {LADDER_R:g} ohm "
        "(the references come from the supply)", "lab 1 ladder power")
    put("ladder_seg", LADDER_R / 2 ** n_bits, "ohm", f"two res_high_po {SEG_W_UM:g} x {SEG_L_UM:g} um in "
        f"parallel (about 70 ohm of head resistance each); mismatch {ladder_segment_sigma():.2%} a segment",
        "lab 1 ladder Monte Carlo")
    # the preamp
    drop = PREAMP_GAIN * 2 / GM_ID
    r_load = PREAMP_TAU_NS * 1e-9 / (PREAMP_CL_FF * 1e-15)
    i_side = drop / r_load
    p_pre = 2 * i_side * vdd
    put("preamp_gain", PREAMP_GAIN, "V/V", "the comparator's offset and noise count 1/4 at the slice "
        "input", "lab 2 gain bench")
    put("preamp_vcm_out", vdd - drop, "V", f"gain = gm/Id x drop / 2: drop = 2 x {PREAMP_GAIN:g} / "
        f"{GM_ID:g} = {drop:g} V", "lab 2 output common mode; conditions vcm_cmp")
    put("preamp_bw", 1 / (2 * math.pi * PREAMP_TAU_NS * 1e-9) / 1e6, "MHz", f"R_L {r_load / 1e3:.1f} kohm x "
        f"{PREAMP_CL_FF:g} fF", "lab 2 settling bench")
    put("preamp_power", p_pre * 1e6, "uW", f"2 x {drop:g} V / {r_load / 1e3:.1f} kohm x {vdd:g} V a slice",
        "lab 2 power")
    s_dev = AVT_N_MV_UM / math.sqrt(PREAMP_W_UM * PREAMP_L_UM)
    s_pairs = math.sqrt(2) * math.sqrt(2) * s_dev
    s_load = LOAD_MISMATCH * drop * 1e3 / PREAMP_GAIN
    s_pre = math.hypot(s_pairs, s_load)
    put("preamp_sigma", s_pre, "mV", f"two pairs of W {PREAMP_W_UM:g} L {PREAMP_L_UM:g} ({s_pairs:.2f} mV) "
        f"and the loads ({s_load:.2f} mV)", "lab 2 offset Monte Carlo")
    # the trim
    rng = TRIM_CELLS * TRIM_STEP_MV
    s_tot_max = rng / COVERAGE_SIGMA
    s_cmp_in = math.sqrt(max(s_tot_max ** 2 - s_pre ** 2, 0.0))
    put("trim_range", rng, "mV", f"{TRIM_CELLS} cells of {TRIM_STEP_MV:g} mV on each side, referred to "
        "the preamp input", "lab 4 trim DAC bench")
    put("trim_residual", TRIM_STEP_MV, "mV", "the search stops at the first flip: the residual lies in "
        "(0, step]", "lab 4 trim loop")
    noise_in = math.hypot(brief["cmp_noise"] / PREAMP_GAIN, PREAMP_NOISE_MV)
    put("slice_noise", noise_in, "mV", f"the comparator's {brief['cmp_noise']:g} mV / {PREAMP_GAIN:g} "
        f"and the preamp's {PREAMP_NOISE_MV:g} mV", "lab 2 .noise, lab 3 noise")
    put("trim_avg", TRIM_AVG, "comparisons", f"majority of {TRIM_AVG}: noise {noise_in:.2f} mV / "
        f"sqrt({TRIM_AVG}) = {noise_in / math.sqrt(TRIM_AVG):.2f} mV, under a quarter step",
        "the behavioural loop; lab 4 with noise on")
    put("slice_sigma_max", s_tot_max, "mV", f"the range covers {COVERAGE_SIGMA:g} sigma", "-")
    # the comparator
    put("cmp_sigma_derived", s_cmp_in * PREAMP_GAIN, "mV", f"sqrt({s_tot_max:.2f}^2 - {s_pre:.2f}^2) "
        f"x gain {PREAMP_GAIN:g}", "lab 3 offset Monte Carlo")
    put("cmp_noise", brief["cmp_noise"], "mV", "the brief's row", "lab 3 noise bench")
    put("cmp_tcq", TCQ_SHARE * T * 1e9, "ns", f"{TCQ_SHARE:g} of the period", "lab 3 decisions bench")
    put("cmp_power", POWER_ALLOC_MW["comparators"] / n * 1e3, "uW",
        f"{POWER_ALLOC_MW['comparators']:g} mW over {n} slices", "lab 3 power")
    # power
    for blk, mw in POWER_ALLOC_MW.items():
        put(f"power_{blk.replace(' ', '_')}", mw, "mW", f"allocation; estimate "
            f"{_power_estimate(blk, p_pre, p_ladder, n, vdd, fs, rng, r_load):.2f} mW", "flash5 power bench")
    # linearity and SNDR
    thr_sigma = math.sqrt((TRIM_STEP_MV / math.sqrt(12)) ** 2 + (noise_in / math.sqrt(TRIM_AVG)) ** 2
                          + (q["kick_diff"].value * lsb * 1e3) ** 2) / (lsb * 1e3)
    put("thr_sigma", thr_sigma, "LSB", "a trimmed threshold's error: residual step/sqrt(12), the "
        "averaged trim noise and the differential kickback", "the behavioural loop")
    put("dnl_expected", 3.3 * math.sqrt(2) * thr_sigma, "LSB", f"3.3 sigma of a difference of two "
        "thresholds (900 codes over 30 seeds)", "the behavioural loop; flash5 linearity")
    e_skew = 2 * math.pi * f_high * (fs_diff / 2) * SKEW_PS * 1e-12 / math.sqrt(2)
    e_q = lsb / math.sqrt(12)
    e_thr = thr_sigma * lsb
    e_noise = noise_in * 1e-3
    sndr = 10 * math.log10((fs_diff / 2) ** 2 / 2 / (e_q ** 2 + e_thr ** 2 + e_skew ** 2 + e_noise ** 2))
    put("sndr_expected", sndr, "dB", f"ideal {ideal_sndr_db(n_bits):.2f} dB with threshold errors, "
        f"{SKEW_PS:g} ps skew at {f_high / 1e6:g} MHz ({e_skew * 1e3:.2f} mV) and noise", "flash5 FFT")
    put("f_high", f_high / 1e6, "MHz", f"{F_HIGH_FRACTION:g} f_s (the coherent bin nearest it); binding",
        "flash5 FFT")
    put("f_low", F_LOW_FRACTION * fs / 1e6, "MHz", f"f_s x {F_LOW_FRACTION:g}; printed", "flash5 FFT")
    enob = (sndr - 1.76) / 6.02
    put("fom_expected", sum(POWER_ALLOC_MW.values()) * 1e-3 / (2 ** enob * fs) * 1e15, "fJ",
        f"P / (2^ENOB f_s), ENOB {enob:.2f}", "flash5 power and FFT")
    steps_mean = TRIM_CELLS + 0.8 * s_tot_max / TRIM_STEP_MV
    put("cal_time_expected", n * steps_mean * (CAL_SETTLE_PERIODS + TRIM_AVG) * T * 1e6, "us",
        f"{n} slices x {steps_mean:.1f} steps x ({CAL_SETTLE_PERIODS} + {TRIM_AVG}) periods",
        "the behavioural loop; lvf trim")
    return q


def _power_estimate(blk, p_pre, p_ladder, n, vdd, fs, rng_mv, r_load):
    """The hand estimate of each block's power (mW), beside its allocation."""
    if blk == "preamps":
        return n * p_pre * 1e3
    if blk == "comparators":
        return n * 50e-6 * 1e3  # the spine comparator's 50 uW at ff
    if blk == "ladder":
        return p_ladder * 1e3
    if blk == "trim DACs":  # full-scale trim current into the load: range x gain / R_L, from vdd
        return n * (rng_mv * 1e-3 * PREAMP_GAIN / r_load) * vdd * 1e3
    if blk == "encoder":  # 31 NAND3 + ROM lines + 5 flops: about 25 fF switched per slice per cycle
        return n * 25e-15 * vdd ** 2 * fs * 1e3
    if blk == "clock drivers":  # clk and clkb, 30 fF a slice each
        return 2 * n * 30e-15 * vdd ** 2 * fs * 1e3
    raise KeyError(blk)


@dataclass(frozen=True)
class Derived:
    id: str
    limit: float
    sense: str
    kind: str
    how: str  # the arithmetic, in words and numbers


def lsb_v(cond: dict) -> float:
    return cond["fs_diff"] / 2 ** int(cond["n_bits"])


def th_sfdr_cost_db(cond: dict) -> float:
    """SNDR lost to one T&H spur at the target SFDR on top of the ideal quantisation noise."""
    return 10 * math.log10(1 + 10 ** (-(TH_SFDR_DB - ideal_sndr_db(int(cond["n_bits"]))) / 10))


def _tightest(rid, value, sense="max"):
    """The derived value, or the limit once written where that is tighter."""
    w = WRITTEN.get(rid)
    if w is None:
        return value
    return min(value, w) if sense == "max" else max(value, w)


def _layout_rows(prefix: str) -> list:
    """A signed-off block's layout rows, `<prefix>_drc_magic` ... `<prefix>_match`: zero of each."""
    return [
        Derived(f"{prefix}_drc_magic", 0, "max", "binding", "the brief: zero errors on the kit's full DRC deck"),
        Derived(f"{prefix}_drc_klayout", 0, "max", "binding", "the brief: zero errors on the kit's full DRC deck"),
        Derived(f"{prefix}_npc", 0, "max", "binding", "zero, as the kit's DRC (no kit deck checks NPC on GDS)"),
        Derived(f"{prefix}_lvs", 0, "max", "binding", "the brief: matches its schematic with pins and sizes"),
        Derived(f"{prefix}_match", 0, "max", "binding",
                "the brief's planted fault: a broken common-centroid pair, which DRC and LVS pass, fails the "
                "project's layout check (lvf.layout.matching)"),
    ]


def derived(brief: dict, cond: dict) -> dict:
    """Every derived row: id -> Derived. brief: the brief's figures by row id (power in mW,
    decisions as a count, cmp_noise in mV); cond: the conditions table (lvf.spec.conditions())."""
    n = cond["n_slices"]
    period = 1.0 / cond["f_clk"]
    lsb = lsb_v(cond)
    a = analysis(cond, brief)
    seg_v = cond["fs_diff"] / 2 / 2 ** int(cond["n_bits"])
    seg_sig = ladder_segment_sigma()
    sigma = _tightest("fcmp_offset_sigma", math.floor(a["cmp_sigma_derived"].value * 10) / 10)
    worst = _tightest("fcmp_offset_worst", round(WORST_IN_SIGMA * sigma, 6))
    cmp_power = Derived("fcmp_power", round(POWER_ALLOC_MW["comparators"] / n * 1e3, 6), "max", "binding",
                        f"{POWER_ALLOC_MW['comparators']:g} mW of the {brief['power']:g} mW over {n:g} slices")
    out = [
        Derived("cmp_offset_sys", round(SYS_OFFSET_LSB * lsb * 1e3, 6), "max", "binding",
                f"{SYS_OFFSET_LSB:g} x the {lsb * 1e3:g} mV LSB"),
        *_layout_rows("cmp"),
        Derived("lad_r", round(LADDER_R * (1 + LADDER_R_TOL), 6), "max", "binding",
                f"the budget's {LADDER_R:g} ohm + {LADDER_R_TOL:.0%}: kickback (eq. 1) and settling were "
                "budgeted at it"),
        Derived("lad_dnl", LADDER_SYS_LSB, "max", "binding",
                f"the ladder's systematic share of a threshold's {a['thr_sigma'].value:.3f} LSB budget"),
        Derived("lad_inl", LADDER_SYS_LSB, "max", "binding",
                f"the ladder's systematic share of a threshold's {a['thr_sigma'].value:.3f} LSB budget"),
        Derived("lad_mc_dnl", round(MC_COVERAGE * math.sqrt(2) * seg_sig * seg_v / lsb, 6), "max", "binding",
                f"{MC_COVERAGE:g} sigma of a DNL from two segments of {seg_sig:.2%} mismatch, "
                f"{seg_v * 1e3:g} mV each"),
        Derived("lad_mc_inl", round(MC_COVERAGE * LADDER_TAP_SIGMA_MV * 1e-3 / lsb, 6), "max", "binding",
                f"{MC_COVERAGE:g} sigma of the budget's {LADDER_TAP_SIGMA_MV:g} mV threshold error "
                "(the behavioural Monte Carlo's ladder term)"),
        Derived("lad_settle", LADDER_SETTLE_LSB, "max", "binding",
                "a tap's error at the latch instant: a small part of a threshold's budget"),
        Derived("lad_power", POWER_ALLOC_MW["ladder"], "max", "binding",
                f"the ladder's allocation of the {brief['power']:g} mW"),
        Derived("fcmp_tcq", round(TCQ_SHARE_FULL * period * 1e9, 9), "max", "binding",
                f"{TCQ_SHARE_FULL:g} x the {period * 1e9:g} ns period: decided and latched within the latch phase"),
        cmp_power,
        Derived("fcmp_offset_sigma", sigma, "max", "binding",
                f"the tighter of {WRITTEN['fcmp_offset_sigma']:g} mV (first written) "
                f"and {a['cmp_sigma_derived'].value:.2f} mV: {a['cmp_sigma_derived'].why}"),
        Derived("fcmp_offset_worst", worst, "max", "binding",
                f"{WORST_IN_SIGMA:g} x fcmp_offset_sigma (first written {WRITTEN['fcmp_offset_worst']:g})"),
        Derived("pre_gain", PREAMP_GAIN, "min", "binding",
                f"the budget's gain: the comparator's {brief['cmp_noise']:g} mV noise and its offset count "
                f"1/{PREAMP_GAIN:g} at the slice input (slice_noise {a['slice_noise'].value:.2f} mV)"),
        Derived("pre_vcm", round(PREAMP_VCM_TOL * 1e3, 6), "max", "binding",
                f"the comparator's input common mode vcm_cmp {cond['vcm_cmp']:g} V, within half of the 50 mV "
                "its tail source keeps above saturation at ss"),
        Derived("pre_thr", PREAMP_SYS_LSB, "max", "binding",
                f"the preamp's systematic share of a threshold's {a['thr_sigma'].value:.3f} LSB budget, "
                "as the ladder's"),
        Derived("pre_settle", round(SETTLE_OVERDRIVE_SHARE * cond["overdrive_lsb"], 6), "max", "binding",
                f"{SETTLE_OVERDRIVE_SHARE:g} of the decisions row's {cond['overdrive_lsb']:g} LSB overdrive "
                "after a full-scale input"),
        Derived("pre_noise", PREAMP_NOISE_MV, "max", "binding",
                f"the budget's preamp noise: with the comparator's behind the gain, {a['slice_noise'].value:.2f} "
                f"mV at the slice input, {a['slice_noise'].value / math.sqrt(TRIM_AVG):.2f} mV after the "
                f"trim's majority of {TRIM_AVG}"),
        Derived("pre_offset_sigma", math.floor(a["preamp_sigma"].value * 10) / 10, "max", "binding",
                f"the budget's raw offset: {a['preamp_sigma'].why}; with the comparator's behind the gain "
                f"the trim range covers {COVERAGE_SIGMA:g} sigma"),
        Derived("pre_offset_worst", round(WORST_IN_SIGMA * math.floor(a["preamp_sigma"].value * 10) / 10, 6),
                "max", "binding", f"{WORST_IN_SIGMA:g} x pre_offset_sigma: no draw beyond 3 sigma of the budget"),
        Derived("pre_cin", round(a["preamp_cin"].value, 1), "max", "stretch",
                "the milestone's estimate of a reference gate, at which the ladder's kickback and settling "
                "were budgeted; when larger, lab 2's grade re-runs lab 1's settling at the measured value"),
        Derived("pre_power", round(POWER_ALLOC_MW["preamps"] / n * 1e3, 6), "max", "binding",
                f"{POWER_ALLOC_MW['preamps']:g} mW of the {brief['power']:g} mW over {n:g} slices"),
        Derived("pre_sat", 0, "max", "binding",
                "the tails and the pairs saturated at the end taps' thresholds at ss: the full scale's "
                "headroom (fs_diff) holds"),
        Derived("pre_offset_sys", round(PREAMP_SYS_LSB * lsb * 1e3, 6), "max", "binding",
                f"pre_thr's {PREAMP_SYS_LSB:g} LSB of the {lsb * 1e3:g} mV LSB at the mid tap, found by bisection: "
                "the layout's asymmetry must keep the preamp's systematic share"),
        *_layout_rows("pre"),
        Derived("pre_area", round(SLICE_PITCH_UM * PRE_WIDTH_UM, 6), "max", "stretch",
                f"{SLICE_PITCH_UM:g} um slice pitch x {PRE_WIDTH_UM:g} um"),
        Derived("fcmp_sat", 0, "max", "binding",
                "every tail, input and load device saturated in the track phase at ss: none in triode"),
        Derived("cmp_area", round(SLICE_PITCH_UM * CMP_WIDTH_UM, 6), "max", "stretch",
                f"{SLICE_PITCH_UM:g} um slice pitch x {CMP_WIDTH_UM:g} um"),
        Derived("area", FLASH_AREA_MM2, "max", "stretch",
                f"target; {n:g} slices x {SLICE_PITCH_UM:g} x {SLICE_WIDTH_UM:g} um = "
                f"{n * SLICE_PITCH_UM * SLICE_WIDTH_UM * 1e-6:.3f} mm2 inside it"),
        Derived("cal_time", CAL_TIME_US, "max", "stretch",
                f"target; expected {a['cal_time_expected'].value:.1f} us"),
        Derived("th_sfdr", TH_SFDR_DB, "min", "stretch",
                f"target; one spur there costs {th_sfdr_cost_db(cond):.2f} dB of the ideal "
                f"{ideal_sndr_db(int(cond['n_bits'])):.2f} dB SNDR"),
        Derived("fom", FOM_FJ, "max", "stretch",
                f"target; the budget predicts {a['fom_expected'].value:.0f} fJ"),
    ]
    return {d.id: d for d in out}


def check_consistency(cond: dict, brief: dict) -> list:
    """The budget's own sums, as a list of broken statements (empty when it holds together)."""
    a = analysis(cond, brief)
    bad = []
    if sum(POWER_ALLOC_MW.values()) > brief["power"] + 1e-9:
        bad.append(f"the power allocations sum to {sum(POWER_ALLOC_MW.values()):g} mW, over the "
                   f"brief's {brief['power']:g} mW")
    for blk, mw in POWER_ALLOC_MW.items():
        est = _power_estimate(blk, a["preamp_power"].value * 1e-6, a["ladder_power"].value * 1e-3,
                              cond["n_slices"], cond["vdd_nom"], cond["f_clk"], a["trim_range"].value,
                              PREAMP_TAU_NS * 1e-9 / (PREAMP_CL_FF * 1e-15))
        if est > mw:
            bad.append(f"the {blk} estimate {est:.2f} mW exceeds its allocation {mw:g} mW")
    if a["fs_diff"].value > a["fs_headroom"].value:
        bad.append("the full scale exceeds the input pairs' headroom at ss")
    if a["preamp_sigma"].value > a["slice_sigma_max"].value:
        bad.append("the preamp's own offset exceeds what the trim range covers")
    if abs(a["preamp_vcm_out"].value - cond["vcm_cmp"]) > 1e-9:
        bad.append(f"the preamp's output common mode {a['preamp_vcm_out'].value:g} V is not the "
                   f"comparator's input common mode {cond['vcm_cmp']:g} V")
    if a["sndr_expected"].value < brief["sndr"]:
        bad.append("the expected SNDR misses the brief's row")
    if a["dnl_expected"].value > brief["dnl_peak"]:
        bad.append("the expected peak DNL misses the brief's row")
    if cond["n_slices"] * SLICE_PITCH_UM * SLICE_WIDTH_UM * 1e-6 > FLASH_AREA_MM2:
        bad.append("the slices alone do not fit the area target")
    return bad


def markdown(cond: dict, brief: dict) -> str:
    """The analysis as a Markdown table (docs/milestone.md carries it between its budget markers)."""
    lines = ["| quantity | value | unit | why | confirmed by |", "|---|---|---|---|---|"]
    for q in analysis(cond, brief).values():
        lines.append(f"| {q.name} | {q.value:.4g} | {q.unit} | {q.why} | {q.confirm} |")
    return "\n".join(lines)



@dataclass(frozen=True)
class Figure:
    row: str  # spec row id, or "" for a printed figure
    name: str
    value: float
    unit: str
    seed: int  # the worst seed
    note: str


def behavioural(cond: dict, brief: dict, n_seeds: int = BEHAV_SEEDS, seed: int = 11, thresholds=None):
    """The behavioural Monte Carlo of the whole converter with the budget's figures (lvf/behav.py):
    returns (MCResult, [Figure]) with each figure at its worst seed, beside its spec row."""
    from . import behav

    a = analysis(cond, brief)
    fs, n_bits = cond["f_clk"], int(cond["n_bits"])
    lsb = lsb_v(cond)
    sigma = math.hypot(a["preamp_sigma"].value, WRITTEN["fcmp_offset_sigma"] / PREAMP_GAIN) * 1e-3
    mc = behav.monte_carlo(
        n_seeds, seed, lsb=lsb, n_bits=n_bits, sigma_offset=sigma, step=TRIM_STEP_MV * 1e-3,
        cells=TRIM_CELLS, n_avg=TRIM_AVG, sigma_noise=a["slice_noise"].value * 1e-3,
        sigma_skew=SKEW_PS * 1e-12, fs=fs, f_low=F_LOW_FRACTION * fs, f_high=F_HIGH_FRACTION * fs,
        n_fft=N_FFT, ladder_sigma=LADDER_TAP_SIGMA_MV * 1e-3, thresholds=thresholds)
    period = 1 / fs
    steps = mc.cal_comparisons / TRIM_AVG
    cal_us = (steps * CAL_SETTLE_PERIODS + mc.cal_comparisons) * period * 1e6
    i_hi = int(mc.worst["sndr_high"] - mc.seeds[0])
    enob = (mc.sndr_high[i_hi] - 1.76) / 6.02
    fom = sum(POWER_ALLOC_MW.values()) * 1e-3 / (2 ** enob * fs) * 1e15
    w = mc.worst
    figs = [
        Figure("dnl_peak", "peak DNL after trim", float(mc.dnl_peak.max()), "LSB", w["dnl"],
               f"median {np.median(mc.dnl_peak):.3f}"),
        Figure("inl_peak", "peak INL after trim", float(mc.inl_peak.max()), "LSB", w["inl"],
               f"median {np.median(mc.inl_peak):.3f}"),
        Figure("sndr", f"SNDR at {mc.f_high / 1e6:.3f} MHz (near Nyquist)", float(mc.sndr_high.min()), "dB",
               w["sndr_high"], f"median {np.median(mc.sndr_high):.2f}"),
        Figure("", f"SNDR at {mc.f_low / 1e6:.3f} MHz", float(mc.sndr_low.min()), "dB", w["sndr_low"],
               f"median {np.median(mc.sndr_low):.2f}"),
        Figure("cal_time", "calibration time", float(cal_us.max()), "us",
               int(mc.seeds[int(np.argmax(cal_us))]), f"median {np.median(cal_us):.1f}"),
        Figure("fom", "Walden FoM at the allocated power", fom, "fJ", w["sndr_high"],
               f"{sum(POWER_ALLOC_MW.values()):g} mW, ENOB {enob:.2f}"),
        Figure("", "slices out of trim range", float(mc.out_of_range.sum()), "count",
               int(mc.seeds[int(np.argmax(mc.out_of_range))]), f"over {n_seeds} seeds x {cond['n_slices']:g}"),
    ]
    return mc, figs
