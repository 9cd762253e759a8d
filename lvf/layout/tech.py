"""The one SKY130 tech table of the project: GDS layers, grid, and every design-rule value the layout uses.

Values are in micrometres, keyed by the rule id the kit uses, and were read from the kit's decks
(``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` drc section, ``libs.tech/klayout/drc/sky130A_mr.drc``
and the full ``sky130A.lydrc``). ``SOURCE[id]`` names the deck(s) and the message the value was read from.

Micrometres become integer database units (1 dbu = 1 nm) in exactly one place: :func:`dbu` (lengths) and
:func:`dbu2` (areas). Both refuse a value off the 5 nm manufacturing grid instead of rounding it.
"""
import math
from numbers import Real

DBU_UM = 0.001          # database unit in um (GDS unit 1 nm)
GRID_UM = 0.005         # manufacturing grid in um (x.1b OFFGRID checks in sky130A_mr.drc)
GRID = 5                # the same grid in dbu

# Drawing layers (layer, datatype), by the kit's names.
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "npc": (95, 20),
}

# Pin datatype: a shape plus a text label here becomes a Magic port (toolchain facts).
PIN = {
    "li1": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
}

# Text-only datatype: a label here names a net but is not a port.
LABEL = {
    "li1": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}

# Rule values in um (areas in um^2; LU.* are maximum distances), keyed by rule id.
RULES = {
    # wells and diffusion
    "nwell.1": 0.84,      # min nwell width
    "nwell.2a": 1.27,     # min nwell spacing
    "difftap.1": 0.15,    # min diff/tap width
    "difftap.2": 0.42,    # min transistor width (diff width under a gate)
    "difftap.3": 0.27,    # min diff/tap spacing
    "difftap.8": 0.18,    # nwell enclosure of p+ diff
    "difftap.9": 0.34,    # n+ diff spacing to nwell
    "difftap.10": 0.18,   # nwell enclosure of n+ tap
    "difftap.11": 0.13,   # p+ tap spacing to nwell
    # poly
    "poly.1a": 0.15,      # min poly width
    "poly.1b": 0.35,      # min gate length of lvt devices
    "poly.2": 0.21,       # min poly spacing
    "poly.4": 0.075,      # poly on field spacing to diff
    "poly.5": 0.055,      # poly on field spacing to tap
    "poly.7": 0.25,       # diff extension beyond gate (source/drain length)
    "poly.8": 0.13,       # poly extension beyond gate (endcap)
    # implants
    "nsdm.1": 0.38,       # min nsdm spacing
    "nsdm.2": 0.38,       # min nsdm width
    "psdm.1": 0.38,       # min psdm spacing
    "psdm.2": 0.38,       # min psdm width
    "nsd.5a": 0.125,      # nsdm enclosure of diff/tap
    "psd.5a": 0.125,      # psdm enclosure of diff/tap
    "nsd.10a": 0.265,     # min nsdm/psdm area (um^2)
    "nsd.10b": 0.07011,   # min tap area (um^2)
    "lvtn.1a": 0.38,      # min lvtn width
    "lvtn.2": 0.38,       # min lvtn spacing
    "lvtn.4b": 0.18,      # lvtn enclosure of gate
    "lvtn.13": 0.265,     # min lvtn area (um^2)
    "npc.1": 0.27,        # min npc width
    "npc.2": 0.27,        # min npc spacing
    "npc.4": 0.09,        # npc spacing to gate
    # licon
    "licon.1": 0.17,      # licon size (square, min = max)
    "licon.2": 0.17,      # min licon spacing
    "licon.5a": 0.04,     # diff enclosure of licon
    "licon.5c": 0.06,     # diff enclosure of licon, on one pair of opposite sides
    "licon.7": 0.12,      # tap enclosure of licon, on one pair of opposite sides
    "licon.8": 0.05,      # poly enclosure of licon
    "licon.8a": 0.08,     # poly enclosure of licon, on one pair of opposite sides
    "licon.9": 0.11,      # poly licon spacing to psdm
    "licon.11": 0.055,    # diff licon spacing to gate
    "licon.13": 0.09,     # diff licon spacing to npc
    "licon.14": 0.19,     # poly licon spacing to diff/tap
    "licon.15": 0.10,     # npc enclosure of poly licon
    # li1
    "li.1": 0.17,         # min li width
    "li.3": 0.17,         # min li spacing
    "li.5": 0.08,         # li enclosure of licon, on one pair of opposite sides
    "li.6": 0.0561,       # min li area (um^2)
    # mcon, met1
    "ct.1": 0.17,         # mcon size (square)
    "ct.2": 0.19,         # min mcon spacing
    "ct.4": 0.0,          # li enclosure of mcon
    "met1.1": 0.14,       # min met1 width
    "met1.2": 0.14,       # min met1 spacing
    "met1.4": 0.03,       # met1 enclosure of mcon
    "met1.5": 0.06,       # met1 enclosure of mcon, on one pair of opposite sides
    "met1.6": 0.083,      # min met1 area (um^2)
    # via, met2
    "via.1a": 0.15,       # via size (square)
    "via.2": 0.17,        # min via spacing
    "via.4a": 0.055,      # met1 enclosure of via
    "via.5a": 0.085,      # met1 enclosure of via, on one pair of opposite sides
    "met2.1": 0.14,       # min met2 width
    "met2.2": 0.14,       # min met2 spacing
    "met2.4": 0.055,      # met2 enclosure of via
    "met2.5": 0.085,      # met2 enclosure of via, on one pair of opposite sides
    "met2.6": 0.0676,     # min met2 area (um^2)
    # via2, met3
    "via2.1a": 0.20,      # via2 size (square)
    "via2.2": 0.20,       # min via2 spacing
    "via2.4": 0.04,       # met2 enclosure of via2
    "via2.5": 0.085,      # met2 enclosure of via2, on one pair of opposite sides
    "met3.1": 0.30,       # min met3 width
    "met3.2": 0.30,       # min met3 spacing
    "met3.4": 0.065,      # met3 enclosure of via2
    "met3.6": 0.24,       # min met3 area (um^2)
    # latch-up: maximum distances checked by Magic drc(full)
    "LU.2": 15.0,         # n-diff to p-tap contact, max
    "LU.3": 15.0,         # p-diff to n-tap contact, max
}

_MAGIC = "sky130A.tech drc"
_MR = "sky130A_mr.drc"
_FULL = "sky130A.lydrc"
SOURCE = {
    "nwell.1": f"{_MAGIC} 'N-well width < %d (nwell.1)' 840; {_MR} nwell.1",
    "nwell.2a": f"{_MAGIC} 'N-well spacing < %d (nwell.2a)' 1270; {_MR} nwell.2a",
    "difftap.1": f"{_MAGIC} 'Diffusion width < %d (diff/tap.1)' 150; {_MR} difftap.1_a/1_c",
    "difftap.2": f"{_MAGIC} 'Transistor width < %d (diff/tap.2)' 420; {_FULL} difftap.2",
    "difftap.3": f"{_MAGIC} 'Diffusion spacing < %d (diff/tap.3)' 270; {_MR} difftap.3",
    "difftap.8": f"{_MAGIC} 'N-well overlap of P-Diffusion < %d (diff/tap.8)' 180; {_FULL} difftap.8",
    "difftap.9": f"{_MAGIC} 'N-Diffusion spacing to N-well < %d (diff/tap.9)' 340; {_FULL} difftap.9",
    "difftap.10": f"{_MAGIC} 'N-well overlap of N-tap < %d (diff/tap.10)' 180; {_FULL} difftap.10",
    "difftap.11": f"{_MAGIC} 'P-tap spacing to N-well < %d (diff/tap.11)' 130; {_FULL} difftap.11",
    "poly.1a": f"{_MAGIC} 'poly width < %d (poly.1a)' 150; {_MR} poly.1a",
    "poly.1b": f"{_MAGIC} 'LVT PMOS gate length < %d (poly.1b)' 350; {_FULL} poly.1b",
    "poly.2": f"{_MAGIC} 'poly spacing < %d (poly.2)' 210; {_MR} poly.2",
    "poly.4": f"{_MAGIC} 'poly spacing to Diffusion < %d (poly.4)' 75; {_FULL} poly.4",
    "poly.5": f"{_MAGIC} 'poly spacing to diffusion tap < %d (poly.5)' 55; {_FULL} poly.5",
    "poly.7": f"{_MAGIC} 'N-Diffusion overhang of nFET < %d (poly.7)' 250; {_FULL} poly.7",
    "poly.8": f"{_MAGIC} 'poly overhang of transistor < %d (poly.8)' 130; {_FULL} poly.8",
    "nsdm.1": f"{_MR} 'nsdm.1 : min. nsdm spacing in periphery : 0.38um'",
    "nsdm.2": f"{_MR} 'nsdm.2 : min. nsdm width in periphery : 0.38um'",
    "psdm.1": f"{_MR} 'psdm.1 : min. psdm spacing in periphery : 0.38um'",
    "psdm.2": f"{_MR} 'psdm.2 : min. psdm width in periphery : 0.38um'",
    "nsd.5a": f"{_MAGIC} 125 across butted junction (nsd.5a); {_FULL} n/psdm.5a 0.125",
    "psd.5a": f"{_MAGIC} 125 across butted junction (psd.5a); {_FULL} n/psdm.5a 0.125",
    "nsd.10a": f"{_FULL} n/psdm.10a 'min. nsdm area : 0.265um2'",
    "nsd.10b": f"{_MAGIC} 'N-tap minimum area < 0.07011um^2 (nsd.10b)'",
    "lvtn.1a": f"{_MR} 'lvtn.1a : min. lvtn width : 0.38um'",
    "lvtn.2": f"{_MR} 'lvtn.2 : min. lvtn spacing : 0.38um'",
    "lvtn.4b": f"{_FULL} 'lvtn.4b : min. lvtn enclosing to gate : 0.18um'",
    "lvtn.13": f"{_FULL} 'lvtn.13 : min. lvtn area : 0.265um2'",
    "npc.1": f"{_MR} 'npc.1 : min. npc width : 0.27um'",
    "npc.2": f"{_MR} 'npc.2 : min. npc spacing : 0.27um'",
    "npc.4": f"{_FULL} 'npc.4 : min. npc spacing to gate : 0.09um'",
    "licon.1": f"{_MAGIC} 'contact width < %d (licon.1)' 170; {_FULL} licon.1 min/max 0.17",
    "licon.2": f"{_MAGIC} 'Diffusion contact spacing < %d (licon.2)' 170; {_MR} licon.2",
    "licon.5a": f"{_MAGIC} 'N-diffusion overlap of N-diffusion contact < %d (licon.5a)' 40",
    "licon.5c": f"{_MAGIC} 'overlap of N-diffusion contact < %d in one direction (licon.5c)' 60",
    "licon.7": f"{_MAGIC} 'N-tap overlap of N-tap contact < %d in one direction (licon.7)' 120",
    "licon.8": f"{_MAGIC} 'poly overlap of poly contact < %d (licon.8)' 50; {_FULL} licon.8",
    "licon.8a": f"{_MAGIC} 'poly overlap of poly contact < %d in one direction (licon.8a)' 80",
    "licon.9": f"{_MAGIC} 'poly contact spacing to P-diffusion < %d (licon.9 + psdm.5a)' 235 = 110 + 125",
    "licon.11": f"{_MAGIC} 'Diffusion contact to gate < %d (licon.11)' 55; {_FULL} licon.11",
    "licon.13": f"{_MR} licon.4 'licon on diff spacing to npc : 0.09um'; {_FULL} licon.13",
    "licon.14": f"{_MAGIC} 'poly contact spacing to diffusion < %d (licon.14)' 190; {_FULL} licon.14",
    "licon.15": f"{_FULL} 'licon.15 : min. npc enclosure of poly-licon : 0.1um'; {_MAGIC} 'NPC ... grow 0.1um'",
    "li.1": f"{_MAGIC} 'Local interconnect width < %d (li.1)' 170; {_MR} li.1",
    "li.3": f"{_MAGIC} 'Local interconnect spacing < %d (li.3)' 170; {_MR} li.3",
    "li.5": f"{_MAGIC} 'Local interconnect overlap of diffusion contact < %d in one direction (li.5)' 80",
    "li.6": f"{_MAGIC} 'Local interconnect minimum area (li.6)' 56100; {_MR} li.6",
    "ct.1": f"{_MAGIC} 'mcon.width < %d (mcon.1)' 170; {_MR} ct.1_a/ct.1_b",
    "ct.2": f"{_MAGIC} 'mcon.spacing < %d (mcon.2)' 190; {_MR} ct.2",
    "ct.4": f"{_MR} 'ct.4 : mcon should covered by li'",
    "met1.1": f"{_MAGIC} 'Metal1 width < %d (met1.1)' 140; {_MR} m1.1",
    "met1.2": f"{_MAGIC} 'Metal1 spacing < %d (met1.2)' 140; {_MR} m1.2",
    "met1.4": f"{_MAGIC} 'Metal1 overlap of local interconnect contact < %d (met1.4)' 30",
    "met1.5": f"{_MAGIC} '... contact < %d in one direction (met1.5)' 60; {_MR} m1.5",
    "met1.6": f"{_MAGIC} 'Metal1 minimum area (met1.6)' 83000; {_MR} m1.6",
    "via.1a": f"{_MR} 'via.1a_a : min. width of via : 0.15um', via.1a_b max 0.15",
    "via.2": f"{_MR} 'via.2 : min. via spacing : 0.17um'",
    "via.4a": f"{_MR} 'via.4a : min. m1 enclosure of 0.15um via : 0.055um'",
    "via.5a": f"{_MR} 'via.5a : min. m1 enclosure of 0.15um via of 2 adjacent edges : 0.085um'",
    "met2.1": f"{_MAGIC} 'Metal2 width < %d (met2.1)' 140; {_MR} m2.1",
    "met2.2": f"{_MAGIC} 'Metal2 spacing < %d (met2.2)' 140; {_MR} m2.2",
    "met2.4": f"{_MR} 'm2.4 : min. m2 enclosure of via : 0.055um'",
    "met2.5": f"{_MR} 'm2.5 : min. m2 enclosure of via of 2 adjacent edges : 0.085um'",
    "met2.6": f"{_MAGIC} 'Metal2 minimum area (met2.6)' 67600; {_MR} m2.6",
    "via2.1a": f"{_MR} 'via2.1a_a : min. width of via2 : 0.2um', via2.1a_b max 0.2",
    "via2.2": f"{_MR} 'via2.2 : min. via2 spacing : 0.2um'",
    "via2.4": f"{_MR} 'via2.4 : min. m2 enclosure of via2 : 0.04um'",
    "via2.5": f"{_MR} 'via2.5 : min. m3 enclosure of via2 of 2 adjacent edges : 0.085um' (checked on m2)",
    "met3.1": f"{_MAGIC} 'Metal3 width < %d (met3.1)' 300; {_MR} m3.1",
    "met3.2": f"{_MAGIC} 'Metal3 spacing < %d (met3.2)' 300; {_MR} m3.2",
    "met3.4": f"{_MR} 'm3.4 : min. m3 enclosure of via2 : 0.065um'",
    "met3.6": f"{_MAGIC} 'Metal3 minimum area (met3.6)' 240000; {_MR} m3.6",
    "LU.2": f"{_MAGIC} 'N-diff distance to P-tap must be < 15.0um (LU.2)' (drc(full) only)",
    "LU.3": f"{_MAGIC} 'P-diff distance to N-tap must be < 15.0um (LU.3)' (drc(full) only)",
}

AREA_RULES = frozenset({"nsd.10a", "nsd.10b", "lvtn.13", "li.6", "met1.6", "met2.6", "met3.6"})


def _count(x, unit_um: float, what: str):
    """x as an integer count of unit_um, or None when it is not a whole count; ValueError for a non-number."""
    if isinstance(x, bool) or not isinstance(x, Real) or not math.isfinite(float(x)):
        raise ValueError(f"{what} must be a finite number in um, got {x!r}")
    n = float(x) / unit_um
    r = round(n)
    return int(r) if abs(n - r) <= 1e-6 * max(1.0, abs(n)) else None


def dbu(x_um) -> int:
    """Length in um -> integer dbu. Refuses (ValueError) a value off the 5 nm grid; never rounds."""
    n = _count(x_um, DBU_UM, "length")
    if n is None or n % GRID:
        raise ValueError(f"length {x_um!r} um is off the {GRID_UM} um manufacturing grid")
    return n


def dbu2(a_um2) -> int:
    """Area in um^2 -> integer dbu^2 (nm^2). Refuses a value that is not a whole number of nm^2."""
    n = _count(a_um2, DBU_UM * DBU_UM, "area")
    if n is None:
        raise ValueError(f"area {a_um2!r} um^2 is not a whole number of nm^2")
    return n


def um(x_dbu: int) -> float:
    """Integer dbu -> um, for printing and names."""
    return x_dbu * DBU_UM


def rule(rule_id: str) -> int:
    """A rule value in dbu (lengths) or dbu^2 (areas, for ids in AREA_RULES). KeyError for an unknown id."""
    v = RULES[rule_id]
    return dbu2(v) if rule_id in AREA_RULES else dbu(v)


def layer(layout, name: str) -> int:
    """Layer index of a drawing layer ('met1'), pin layer ('met1.pin') or label layer ('met1.label')."""
    if name.endswith(".pin"):
        ld = PIN[name[:-4]]
    elif name.endswith(".label"):
        ld = LABEL[name[:-6]]
    else:
        ld = LAYERS[name]
    return layout.layer(ld[0], ld[1])


def new_layout():
    """An empty klayout.db.Layout with the project's database unit."""
    import klayout.db as kdb

    ly = kdb.Layout()
    ly.dbu = DBU_UM
    return ly
