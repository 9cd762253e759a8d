"""The project's budget: every limit the brief does not give, and the corner table, computed here.

The spec table (lvf/data/spec.csv) repeats each limit beside its reason so that a designer reads
it at a glance; the loader (lvf.spec.validate) holds every row to this module, so a limit,
sense or kind cannot move in the table without its source moving here.  The brief's own rows
are held to the brief's figures (the spec loader) and to the brief's text (tests/test_spec.py).

Inputs are the brief's figures (the spec table's `brief` column) and the conditions table;
the budget's own choices are the named constants below, each with its reason.  Lab 1's
milestone (docs/milestone.md) replaces the provisional choices with its hand analysis; it may
tighten a limit, never ease one.
"""
import math
from dataclasses import dataclass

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


# ---------------------------------------------------------------- the 6 mW
# Provisional split of the brief's converter power over its blocks (fractions; they sum to 1).
# The preamps take half: they set the bandwidth and the noise before the comparators.
POWER_SPLIT = {
    "preamps": 0.50,
    "comparators": 0.31,
    "ladder": 0.05,
    "trim DACs": 0.04,
    "encoder": 0.06,
    "clock drivers": 0.04,
}

# ---------------------------------------------------------------- comparator
TCQ_SHARE = 0.25  # of the period: full-swing halfway through the latch phase; the other half
# of the latch phase is left for lab 3's second stage and RS latch
PREAMP_GAIN_MIN = 4.0  # lab 2's preamp gain, at least
SIGMA_CMP_AT_PREAMP_MV = 5.0  # comparator offset sigma referred to the preamp input, mV
SIGMA_PREAMP_MV = 4.0  # the preamp's own offset sigma, mV
TRIM_CELLS = 16  # the paper's 16 trim cells
TRIM_STEP_MV = 1.2  # the paper's step, referred to the preamp input, mV
WORST_IN_SIGMA = 3.0  # no Monte Carlo draw beyond 3 sigma of the budget
SYS_OFFSET_LSB = 0.1  # systematic offset: a tenth of an LSB

# ---------------------------------------------------------------- floorplan (stretch rows)
SLICE_PITCH_UM = 20.0  # the 31 slices stacked in a column at this pitch
CMP_WIDTH_UM = 30.0  # the comparator's share of a slice's width
SLICE_WIDTH_UM = 400.0  # ladder tap, preamp, trim DAC, comparator, encoder and routing
FLASH_AREA_MM2 = 0.25  # target: the column of slices plus clock drivers and references

# ---------------------------------------------------------------- calibration and T&H (stretch rows)
CAL_CLOCK_DIV = 8  # the paper's calibration clock: 1/8 of the sample clock
CAL_TIME_US = 50.0  # target, above the estimate of cal_time_estimate() with room for settling
TH_SFDR_DB = 40.0  # target; th_sfdr_cost_db() gives what one spur at the target costs the SNDR


@dataclass(frozen=True)
class Derived:
    id: str
    limit: float
    sense: str
    kind: str
    how: str  # the arithmetic, in words and numbers


def lsb_v(cond: dict) -> float:
    return cond["fs_diff"] / 2 ** int(cond["n_bits"])


def cal_time_estimate_us(cond: dict) -> float:
    """Every slice, the whole search (16 steps down, 16 up) at the calibration clock."""
    return cond["n_slices"] * 2 * TRIM_CELLS * CAL_CLOCK_DIV / cond["f_clk"] * 1e6


def ideal_sndr_db(cond: dict) -> float:
    return 6.02 * int(cond["n_bits"]) + 1.76


def th_sfdr_cost_db(cond: dict) -> float:
    """SNDR lost to one T&H spur at the target SFDR on top of the ideal quantisation noise."""
    return 10 * math.log10(1 + 10 ** (-(TH_SFDR_DB - ideal_sndr_db(cond)) / 10))


def derived(brief: dict, cond: dict) -> dict:
    """Every derived row: id -> Derived. brief: the brief's figures by row id (power in mW,
    decisions as a count); cond: the conditions table (lvf.spec.conditions())."""
    n = cond["n_slices"]
    period = 1.0 / cond["f_clk"]
    lsb = lsb_v(cond)
    cmp_power_uw = POWER_SPLIT["comparators"] * brief["power"] * 1e3 / n
    sigma = PREAMP_GAIN_MIN * SIGMA_CMP_AT_PREAMP_MV
    out = [
        Derived("cmp_wrong", brief["decisions"], "max", "binding",
                "the brief's decisions row, applied to the spine comparator"),
        Derived("cmp_tcq", round(TCQ_SHARE * period * 1e9, 9), "max", "binding",
                f"{TCQ_SHARE:g} x the {period * 1e9:g} ns period"),
        Derived("cmp_power", round(cmp_power_uw, 6), "max", "binding",
                f"{POWER_SPLIT['comparators']:g} x {brief['power']:g} mW / {n:g} slices"),
        Derived("cmp_offset_sigma", round(sigma, 6), "max", "binding",
                f"preamp gain {PREAMP_GAIN_MIN:g} x {SIGMA_CMP_AT_PREAMP_MV:g} mV at the preamp input"),
        Derived("cmp_offset_worst", round(WORST_IN_SIGMA * sigma, 6), "max", "binding",
                f"{WORST_IN_SIGMA:g} x cmp_offset_sigma"),
        Derived("cmp_offset_sys", round(SYS_OFFSET_LSB * lsb * 1e3, 6), "max", "binding",
                f"{SYS_OFFSET_LSB:g} x the {lsb * 1e3:g} mV LSB"),
        Derived("cmp_drc_magic", 0, "max", "binding", "the brief: zero errors on the kit's full DRC deck"),
        Derived("cmp_drc_klayout", 0, "max", "binding", "the brief: zero errors on the kit's full DRC deck"),
        Derived("cmp_npc", 0, "max", "binding", "zero, as the kit's DRC (no kit deck checks NPC on GDS)"),
        Derived("cmp_lvs", 0, "max", "binding", "the brief: matches its schematic with pins and sizes"),
        Derived("cmp_area", round(SLICE_PITCH_UM * CMP_WIDTH_UM, 6), "max", "stretch",
                f"{SLICE_PITCH_UM:g} um slice pitch x {CMP_WIDTH_UM:g} um"),
        Derived("area", FLASH_AREA_MM2, "max", "stretch",
                f"target; {n:g} slices x {SLICE_PITCH_UM:g} x {SLICE_WIDTH_UM:g} um = "
                f"{n * SLICE_PITCH_UM * SLICE_WIDTH_UM * 1e-6:.3f} mm2 inside it"),
        Derived("cal_time", CAL_TIME_US, "max", "stretch",
                f"target; estimate {cal_time_estimate_us(cond):.1f} us"),
        Derived("th_sfdr", TH_SFDR_DB, "min", "stretch",
                f"target; one spur there costs {th_sfdr_cost_db(cond):.2f} dB of the ideal "
                f"{ideal_sndr_db(cond):.2f} dB SNDR"),
    ]
    return {d.id: d for d in out}


def check_consistency(cond: dict) -> list:
    """The budget's own sums, as a list of broken statements (empty when it holds together)."""
    bad = []
    if abs(sum(POWER_SPLIT.values()) - 1.0) > 1e-9:
        bad.append(f"the power split sums to {sum(POWER_SPLIT.values()):g}, not 1")
    total = 3 * math.hypot(SIGMA_CMP_AT_PREAMP_MV, SIGMA_PREAMP_MV)
    if total > TRIM_CELLS * TRIM_STEP_MV * 1.001:
        bad.append(f"3 sigma of the slice offset ({total:.2f} mV) exceeds the trim range "
                   f"({TRIM_CELLS * TRIM_STEP_MV:g} mV)")
    if cond["n_slices"] * SLICE_PITCH_UM * SLICE_WIDTH_UM * 1e-6 > FLASH_AREA_MM2:
        bad.append("the slices alone do not fit the area target")
    if cal_time_estimate_us(cond) > CAL_TIME_US:
        bad.append("the calibration time estimate exceeds its target")
    return bad
