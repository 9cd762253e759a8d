"""The one SKY130 tech table of the project: GDS layers, grid, and every design-rule value the layout uses.

Values are in micrometres, keyed by the rule id the kit uses, and were read from the kit's decks
(``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech`` drc section, ``libs.tech/klayout/drc/sky130A_mr.drc``
and the full ``sky130A.lydrc``). ``SOURCE[id]`` says where: the file, the text that finds the line and
the unit written there. :func:`kit_mismatches` reads those lines and reports every value that differs.

Micrometres become integer database units (1 dbu = 1 nm) in exactly one place: :func:`dbu` (lengths) and
:func:`dbu2` (areas). Both refuse a value off the 5 nm manufacturing grid instead of rounding it.
"""
import math
import re
from numbers import Real
from typing import NamedTuple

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
    "rpm": (86, 20),       # the high-sheet-resistance poly implant of res_high_po
    "polyres": (66, 13),   # poly resistor marker: the resistor's body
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
    "poly.9": 0.48,       # poly resistor spacing to poly and to diffusion
    # the precision (high-sheet) poly resistor res_high_po
    "rpm.1a": 1.27,       # min rpm width
    "rpm.2": 0.84,        # min rpm spacing
    "rpm.3": 0.20,        # rpm enclosure of the resistor's poly
    "rpm.7": 0.20,        # rpm spacing to unrelated poly
    "licon.1b": 0.19,     # a resistor contact's width (a slot)
    "licon.1c": 2.0,      # a resistor contact's length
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

# Where the kit writes each value. MAGIC: the drc section of sky130A.tech (statements of the drc(full)
# variant); MR: klayout/drc/sky130A_mr.drc; FULL: klayout/drc/sky130A.lydrc.
MAGIC, MR, FULL = "magic", "mr", "full"
NM, NM2, UM, UM2 = "nm", "nm2", "um", "um2"


class Src(NamedTuple):
    """One place in a kit file that holds a rule value.

    key: exact text that finds the line. MAGIC: the whole quoted message of a drc statement, whose
    value is the statement's first number (unit NM or NM2); with unit UM the value is the number the
    message itself writes. MAGIC key 'templayer NAME': the sum of the grows of that DRC helper layer
    (NM). MR/FULL: the text of the report message up to its value, e.g. 'poly.2 : min. poly spacing :'
    before '0.21um' (UM or UM2); a distance argument of the check on the same line must agree.
    unit None: the kit writes no number, only a coverage check (value 0).
    parts: (rule id, factor) pairs; the kit's number is this rule plus factor x each of them.
    """

    deck: str
    key: str
    unit: str | None
    parts: tuple = ()


SOURCE = {
    "nwell.1": (Src(MAGIC, "N-well width < %d (nwell.1)", NM),
                Src(MR, "nwell.1 : min. nwell width :", UM)),
    "nwell.2a": (Src(MAGIC, "N-well spacing < %d (nwell.2a)", NM),
                 Src(MR, "nwell.2a : min. nwell spacing (merged if less) :", UM)),
    "difftap.1": (Src(MAGIC, "Diffusion width < %d (diff/tap.1)", NM),
                  Src(MR, "difftap.1_a : min. diff width in periphery :", UM),
                  Src(MR, "difftap.1_c : min. tap width in periphery :", UM)),
    "difftap.2": (Src(MAGIC, "Transistor width < %d (diff/tap.2)", NM),
                  Src(FULL, "difftap.2: min. gate (exempt areaid.sc) width :", UM)),
    "difftap.3": (Src(MAGIC, "Diffusion spacing < %d (diff/tap.3)", NM),
                  Src(MR, "difftap.3 : min. difftap spacing :", UM)),
    "difftap.8": (Src(MAGIC, "N-well overlap of P-Diffusion < %d (diff/tap.8)", NM),
                  Src(FULL, "difftap.8 : min. p+diff enclosure by nwell :", UM)),
    "difftap.9": (Src(MAGIC, "N-Diffusion spacing to N-well < %d (diff/tap.9)", NM),
                  Src(FULL, "difftap.9 : min. n+diff spacing to nwell :", UM)),
    "difftap.10": (Src(MAGIC, "N-well overlap of N-tap < %d (diff/tap.10)", NM),
                   Src(FULL, "difftap.10 : min. n+tap enclosure by nwell :", UM)),
    "difftap.11": (Src(MAGIC, "P-tap spacing to N-well < %d (diff/tap.11)", NM),
                   Src(FULL, "difftap.11 : min. p+tap spacing to nwell :", UM)),
    "poly.1a": (Src(MAGIC, "poly width < %d (poly.1a)", NM),
                Src(MR, "poly.1a : min. poly width :", UM)),
    "poly.1b": (Src(MAGIC, "LVT PMOS gate length < %d (poly.1b)", NM),
                Src(FULL, "poly.1b: min. lvtn gate width :", UM)),
    "poly.2": (Src(MAGIC, "poly spacing < %d (poly.2)", NM),
               Src(MR, "poly.2 : min. poly spacing :", UM)),
    "poly.4": (Src(MAGIC, "poly spacing to Diffusion < %d (poly.4)", NM),
               Src(FULL, "poly.4 : min. poly on field spacing to diff :", UM)),
    "poly.5": (Src(MAGIC, "poly spacing to diffusion tap < %d (poly.5)", NM),
               Src(FULL, "poly.5 : min. poly on field spacing to tap :", UM)),
    "poly.9": (Src(MAGIC, "xhrpoly/uhrpoly resistor spacing to diffusion < %d (poly.9)", NM),
               Src(MAGIC, "Poly resistor spacing to poly < %d (poly.9)", NM)),
    "rpm.1a": (Src(MR, "rpm.1a : min. rpm width :", UM),),
    "rpm.2": (Src(MR, "rpm.2 : min. rpm spacing :", UM),),
    # Magic writes only their sum, as the resistor's distance to unrelated poly
    "rpm.3": (Src(MAGIC, "Distance from precision resistor to poly < %d (rpm.7 + rpm.3)", NM, (("rpm.7", 1),)),),
    "rpm.7": (Src(MAGIC, "Distance from precision resistor to poly < %d (rpm.7 + rpm.3)", NM, (("rpm.3", 1),)),),
    # Magic checks the li1 over the slot: the slot plus li.5 on both sides
    "licon.1b": (Src(MAGIC, "poly resistor contact width < %d (licon.1b + 2 * li.5)", NM, (("li.5", 2),)),),
    "licon.1c": (Src(MAGIC, "poly contact extends poly resistor by < %d (licon.1c + li.5)", NM, (("li.5", 2),)),),
    "poly.7": (Src(MAGIC, "N-Diffusion overhang of nFET < %d (poly.7)", NM),
               Src(MAGIC, "P-Diffusion overhang of pmos < %d (poly.7)", NM),
               Src(FULL, "poly.7 : min. source/drain length :", UM)),
    "poly.8": (Src(MAGIC, "poly overhang of transistor < %d (poly.8)", NM),
               Src(FULL, "poly.8 : min. poly extention gate (endcap) :", UM)),
    # the full deck names the implant width rule n/psdm.1 and the spacing rule nsdm.1/psdm.1
    "nsdm.1": (Src(MR, "nsdm.1 : min. nsdm spacing in periphery :", UM),
               Src(FULL, "n/psdm.1 : min. nsdm spacing, should be mnually merge if less :", UM)),
    "nsdm.2": (Src(MR, "nsdm.2 : min. nsdm width in periphery :", UM),
               Src(FULL, "nsdm.1 : min. nsdm width :", UM)),
    "psdm.1": (Src(MR, "psdm.1 : min. psdm spacing in periphery :", UM),
               Src(FULL, "n/psdm.1 : min. psdm spacing, should be mnually merge if less :", UM)),
    "psdm.2": (Src(MR, "psdm.2 : min. psdm width in periphery :", UM),
               Src(FULL, "psdm.1 : min. psdm width :", UM)),
    # used for diff and tap alike: the full deck's 5a (diff) and 5b (tap); Magic checks it across butted
    # junctions
    "nsd.5a": (Src(FULL, "n/psdm.5a : min. n/psdm enclosure diff except butting edge :", UM),
               Src(FULL, "n/psdm.5b : min. n/psdm enclosure tap except butting edge :", UM),
               Src(MAGIC, "P-Diffusion to N-tap spacing < %d across butted junction (nsd.5a)", NM)),
    "psd.5a": (Src(FULL, "n/psdm.5a : min. n/psdm enclosure diff except butting edge :", UM),
               Src(FULL, "n/psdm.5b : min. n/psdm enclosure tap except butting edge :", UM),
               Src(MAGIC, "N-Diffusion to P-tap spacing < %d across butted junction (psd.5a)", NM)),
    "nsd.10a": (Src(FULL, "n/psdm.10a : min. nsdm area :", UM2),
                Src(FULL, "n/psdm.10b : min. psdm area :", UM2)),
    "nsd.10b": (Src(MAGIC, "N-tap minimum area < 0.07011um^2 (nsd.10b)", NM2),
                Src(MAGIC, "P-tap minimum area < 0.07011um^2 (psd.10b)", NM2)),
    "lvtn.1a": (Src(MR, "lvtn.1a : min. lvtn width :", UM),
                Src(FULL, "lvtn.1 : min. lvtn width :", UM)),
    "lvtn.2": (Src(MR, "lvtn.2 : min. lvtn spacing :", UM),
               Src(FULL, "lvtn.2 : min. lvtn spacing :", UM)),
    "lvtn.4b": (Src(FULL, "lvtn.4b : min. lvtn enclosing to gate :", UM),),
    "lvtn.13": (Src(FULL, "lvtn.13 : min. lvtn area :", UM2),),
    "npc.1": (Src(MR, "npc.1 : min. npc width :", UM),
              Src(FULL, "npc.1 : min. npc width :", UM)),
    "npc.2": (Src(MR, "npc.2 : min. npc spacing, should be manually merged if less than :", UM),),
    "npc.4": (Src(FULL, "npc.4 : min. npc spacing to gate :", UM),),
    # the mr deck names the licon width rule licon.3 and the licon to npc spacing licon.4
    "licon.1": (Src(MAGIC, "N-diffusion contact width < %d (licon.1)", NM),
                Src(FULL, "licon.1 : minimum/maximum width of licon :", UM),
                Src(MR, "licon.3: min. licon width :", UM)),
    "licon.2": (Src(MAGIC, "Diffusion contact spacing < %d (licon.2)", NM),
                Src(MR, "licon.2: min. licon spacing in periphery :", UM)),
    "licon.5a": (Src(MAGIC, "N-diffusion overlap of N-diffusion contact < %d (licon.5a)", NM),
                 Src(FULL, "licon.5 : min. diff enclosure of licon :", UM)),
    "licon.5c": (
        Src(MAGIC, "N-diffusion overlap of N-diffusion contact < %d in one direction (licon.5c)", NM),
        Src(MAGIC, "P-diffusion overlap of P-diffusion contact < %d in one direction (licon.5c)", NM)),
    "licon.7": (Src(MAGIC, "N-tap overlap of N-tap contact < %d in one direction (licon.7)", NM),
                Src(FULL, "licon.7 : min. tap enclosure of licon by one of 2 opposite edges :", UM)),
    "licon.8": (Src(MAGIC, "poly overlap of poly contact < %d (licon.8)", NM),
                Src(FULL, "licon.8 : min. poly enclosure of licon :", UM)),
    "licon.8a": (Src(MAGIC, "poly overlap of poly contact < %d in one direction (licon.8a)", NM),
                 Src(FULL, "licon.8a : min. poly enclosure of licon by one of 2 opposite edges :", UM)),
    # no deck writes licon.9 alone (the full deck: 'rule licon.9 not coded'); Magic checks the sum
    "licon.9": (Src(MAGIC, "poly contact spacing to P-diffusion < %d (licon.9 + psdm.5a)", NM,
                    (("psd.5a", 1),)),),
    "licon.11": (Src(MAGIC, "Diffusion contact to gate < %d (licon.11)", NM),
                 Src(FULL, "licon.11 : min. licon spacing to gate :", UM)),
    "licon.13": (Src(FULL, "licon.13 : min. difftap licon spacing to npc :", UM),
                 Src(MR, "licon.4:  min. licon on diff spacing to npc in periphery :", UM)),
    "licon.14": (Src(MAGIC, "poly contact spacing to diffusion < %d (licon.14)", NM),
                 Src(FULL, "licon.14 : min. poly licon spacing to difftap :", UM)),
    # Magic has no NPC check (it draws NPC itself on output); the full deck has one
    "licon.15": (Src(FULL, "licon.15 : min. npc enclosure of poly-licon :", UM),),
    "li.1": (Src(MAGIC, "Local interconnect width < %d (li.1)", NM),
             Src(MR, "li.1 : min. li width outside or crossing areaid:ce :", UM)),
    "li.3": (Src(MAGIC, "Local interconnect spacing < %d (li.3)", NM),
             Src(MR, "li.3 : min. li spacing outside or crossing areaid:ce :", UM)),
    "li.5": (Src(MAGIC, "Local interconnect overlap of diffusion contact < %d in one direction (li.5)", NM),
             Src(MAGIC, "Local interconnect overlap of poly contact < %d in one direction (li.5)", NM),
             Src(FULL, "li.5 : min. li enclosure of licon of 2 opposite edges :", UM)),
    "li.6": (Src(MAGIC, "Local interconnect minimum area < %a (li.6)", NM2),
             Src(MR, "li.6 : min. li area :", UM2)),
    "ct.1": (Src(MAGIC, "mcon.width < %d (mcon.1)", NM),
             Src(MR, "ct.1_a : minimum width of mcon :", UM),
             Src(MR, "ct.1_b : maximum length of mcon :", UM)),
    "ct.2": (Src(MAGIC, "mcon.spacing < %d (mcon.2)", NM),
             Src(MR, "ct.2 : min. mcon spacing :", UM)),
    # written only as a coverage check (mcon outside li is an error): enclosure 0
    "ct.4": (Src(MR, "mconnotace.not(li).output(\"ct.4\"", None),
             Src(FULL, "mcon.not(li).output(\"ct.4\"", None)),
    "met1.1": (Src(MAGIC, "Metal1 width < %d (met1.1)", NM),
               Src(MR, "m1.1 : min. m1 width :", UM)),
    "met1.2": (Src(MAGIC, "Metal1 spacing < %d (met1.2)", NM),
               Src(MR, "m1.2 : min. m1 spacing :", UM)),
    "met1.4": (Src(MAGIC, "Metal1 overlap of local interconnect contact < %d (met1.4)", NM),
               Src(MR, "791_m1.4 : min. m1 enclosure of mcon :", UM)),
    "met1.5": (Src(MAGIC, "Metal1 overlap of local interconnect contact < %d in one direction (met1.5)", NM),
               Src(MR, "m1.5 : min. m1 enclosure of mcon of 2 adjacent edges :", UM)),
    "met1.6": (Src(MAGIC, "Metal1 minimum area < %a (met1.6)", NM2),
               Src(MR, "m1.6 : min. m1 area :", UM2)),
    # Magic draws a via as the cut grown by via.4a, so its via rules are sums and differences
    "via.1a": (Src(MR, "via.1a_a : min. width of via outside of moduleCut :", UM),
               Src(MR, "via.1a_b : maximum length of via :", UM),
               Src(MAGIC, "Via1 width < %d (via.1a + 2 * via.4a)", NM, (("via.4a", 2),))),
    "via.2": (Src(MR, "via.2 : min. via spacing :", UM),
              Src(MAGIC, "Via1 spacing < %d (via.2 - 2 * via.4a)", NM, (("via.4a", -2),))),
    "via.4a": (Src(MR, "via.4a : min. m1 enclosure of 0.15um via :", UM),),
    "via.5a": (Src(MR, "via.5a : min. m1 enclosure of 0.15um via of 2 adjacent edges :", UM),
               Src(MAGIC, "Metal1 overlap of Via1 < %d in one direction (via.5a - via.4a)", NM,
                   (("via.4a", -1),))),
    "met2.1": (Src(MAGIC, "Metal2 width < %d (met2.1)", NM),
               Src(MR, "m2.1 : min. m2 width :", UM)),
    "met2.2": (Src(MAGIC, "Metal2 spacing < %d (met2.2)", NM),
               Src(MR, "m2.2 : min. m2 spacing :", UM)),
    "met2.4": (Src(MR, "m2.4 : min. m2 enclosure of via :", UM),),
    "met2.5": (Src(MR, "m2.5 : min. m2 enclosure of via of 2 adjacent edges :", UM),
               Src(MAGIC, "Metal2 overlap of Via1 < %d in one direction (met2.5 - met2.4)", NM,
                   (("met2.4", -1),))),
    "met2.6": (Src(MAGIC, "Metal2 minimum area < %a (met2.6)", NM2),
               Src(MR, "m2.6 : min. m2 area :", UM2)),
    # the same for via2, grown by via2.4
    "via2.1a": (Src(MR, "via2.1a_a : min. width of via2 outside of moduleCut :", UM),
                Src(MR, "via2.1a_b : maximum length of via2 :", UM),
                Src(MAGIC, "via2 width < %d (via2.1a + 2 * via2.4)", NM, (("via2.4", 2),))),
    "via2.2": (Src(MR, "via2.2 : min. via2 spacing :", UM),
               Src(MAGIC, "via2 spacing < %d (via2.2 - 2 * via2.4)", NM, (("via2.4", -2),))),
    "via2.4": (Src(MR, "via2.4 : min. m2 enclosure of via2 :", UM),),
    # the mr message says m3 but its check is on m2; Magic labels the difference (via2.4a - via2.4)
    "via2.5": (Src(MR, "via2.5 : min. m3 enclosure of via2 of 2 adjacent edges :", UM),
               Src(FULL, "via2.5 : min. m2 enclosure of via2 of 2 opposite edges :", UM),
               Src(MAGIC, "Metal2 overlap of via2 < %d in one direction (via2.4a - via2.4)", NM,
                   (("via2.4", -1),))),
    "met3.1": (Src(MAGIC, "Metal3 width < %d (met3.1)", NM),
               Src(MR, "m3.1 : min. m3 width :", UM)),
    "met3.2": (Src(MAGIC, "Metal3 spacing < %d (met3.2)", NM),
               Src(MR, "m3.2 : min. m3 spacing :", UM)),
    # Magic's message says met3.4, its value is measured from the via2 grown by via2.4
    "met3.4": (Src(MR, "m3.4 : min. m3 enclosure of via2 :", UM),
               Src(MAGIC, "Metal3 overlap of via2 < %d (met3.4)", NM, (("via2.4", -1),))),
    "met3.6": (Src(MAGIC, "Metal3 minimum area < %a (met3.6)", NM2),
               Src(MR, "m3.6 : min. m3 area :", UM2)),
    # drc(full) only. The message writes 15.0um; the check grows each tap contact by 14.915 um, which is
    # 15.0 um from the contact's centre (half a licon further)
    "LU.2": (Src(MAGIC, "N-diff distance to P-tap must be < 15.0um (LU.2)", UM),
             Src(MAGIC, "templayer ptap_reach", NM, (("licon.1", -0.5),))),
    "LU.3": (Src(MAGIC, "P-diff distance to N-tap must be < 15.0um (LU.3)", UM),
             Src(MAGIC, "templayer ntap_reach", NM, (("licon.1", -0.5),))),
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


# ---------------------------------------------------------------- the table against the kit's files

_INT = re.compile(r"^\d+$")
_UM_VALUE = re.compile(r"(\d+(?:\.\d+)?)\s*um")
# the distance of a KLayout check: width(0.21, euclidian), enclosing(x, 0.055, projection), with_area(0..0.083)
_KL_ARG = re.compile(r"(\d+(?:\.\d+)?)\s*,\s*(?:euclidian|projection)\s*\)"
                     r"|with_area\(\s*0?\s*\.\.\s*(\d+(?:\.\d+)?)\s*\)")
_SCALE = {NM: 1e-3, NM2: 1e-6, UM: 1.0, UM2: 1.0}


def _deck_files() -> dict:
    from .. import kit

    return {MAGIC: kit.magic_tech(), MR: kit.klayout_mr_deck(), FULL: kit.klayout_full_deck()}


def magic_full_statements(text: str) -> list:
    """(statement before its message, message) of every rule of a Magic tech file's drc section that the
    drc(full) variant checks. Lines after 'variants (fast)' are skipped; '\\' continues a line."""
    lines = text.splitlines()
    try:
        start = lines.index("drc")
    except ValueError:
        return []
    out, full, stmt = [], True, ""
    for raw in lines[start + 1:]:
        if raw.rstrip() == "end":
            break
        line = raw.strip()
        if line.startswith("#"):
            continue
        if line.endswith("\\"):
            stmt += line[:-1] + " "
            continue
        stmt, line = "", stmt + line
        tok = line.split()
        if not tok:
            continue
        if tok[0] == "variants":          # the statements that follow belong to these variants
            full = tok[1] == "*" or "(full)" in tok[1].split(",")
        elif full and '"' in line:
            head, _, msg = line.partition('"')
            out.append((head, msg.rstrip().rstrip('"')))
    return out


def _magic_grows(text: str, name: str) -> list:
    """Sum of the grow distances of each block 'templayer <name>' (a helper layer of Magic's DRC)."""
    sums, cur = [], None
    for raw in text.splitlines():
        tok = raw.split()
        if cur is not None and (not tok or tok[0] in ("templayer", "layer", "style", "end")):
            sums.append(cur)
            cur = None
        if tok[:2] == ["templayer", name]:
            cur = 0
        elif cur is not None and tok[0] == "grow":
            cur += int(tok[1])
    if cur is not None:
        sums.append(cur)
    return sums


def _magic_values(stmts, key: str, unit) -> list:
    """Per statement whose message is `key`: its first number, or with unit UM the number the message writes."""
    vals = []
    for head, msg in stmts:
        if msg != key:
            continue
        if unit in (UM, UM2):
            nums = _UM_VALUE.findall(msg)
        else:
            nums = [t for t in head.split() if _INT.match(t)][:1]
        vals.append(float(nums[0]) if len(nums) == 1 else None)
    return vals


def _kl_values(text: str, key: str, unit) -> list:
    """Per line holding `key` (comments skipped): the number written after the key, then the distance of
    the check on that line if it has one. unit None: 0 for a line that writes no value."""
    vals = []
    for line in text.splitlines():
        i = line.find(key)
        if i < 0 or line.lstrip().startswith("#"):      # a commented-out check is not checked
            continue
        if unit is None:
            vals.append(None if re.search(r":\s*\d+(?:\.\d+)?\s*um", line) else 0.0)
            continue
        m = _UM_VALUE.match(line[i + len(key):].lstrip())
        vals.append(float(m.group(1)) if m else None)
        vals += [float(a.group(1) or a.group(2)) for a in _KL_ARG.finditer(line[:i])]
    return vals


def kit_values(sources=None) -> dict:
    """SOURCE (or `sources`) read from the kit: rule id -> [(Src, [values in um or um^2])], the values of
    every line found (None where a line holds no number). KitError when a kit file is missing."""
    sources = SOURCE if sources is None else sources
    texts = {d: p.read_text(encoding="utf-8", errors="replace") for d, p in _deck_files().items()}
    stmts = magic_full_statements(texts[MAGIC])
    out = {}
    for rid, srcs in sources.items():
        found = []
        for s in srcs:
            if s.deck == MAGIC and s.key.startswith("templayer "):
                raw = _magic_grows(texts[MAGIC], s.key.split()[1])
            elif s.deck == MAGIC:
                raw = _magic_values(stmts, s.key, s.unit)
            else:
                raw = _kl_values(texts[s.deck], s.key, s.unit)
            scale = _SCALE.get(s.unit, 1.0)
            found.append((s, [None if v is None else v * scale for v in raw]))
        out[rid] = found
    return out


def kit_mismatches(rules=None, found=None) -> list:
    """Where `rules` (default RULES) differ from the kit: one line per SOURCE entry not found and per
    value found missing or different. `found` is kit_values() (read when not given)."""
    rules = RULES if rules is None else rules
    found = kit_values() if found is None else found
    bad = [f"{rid}: no SOURCE entry" for rid in sorted(set(rules) - set(found))]
    bad += [f"{rid}: SOURCE entry for a rule not in the table" for rid in sorted(set(found) - set(rules))]
    for rid in sorted(set(rules) & set(found)):
        for s, vals in found[rid]:
            where = f"{rid}: {s.deck} '{s.key}'"
            if not vals:
                bad.append(f"{where} not found in the kit")
                continue
            if any(p not in rules for p, _ in s.parts):
                bad.append(f"{where}: a part of it is not in the table")
                continue
            want = rules[rid] + sum(f * rules[p] for p, f in s.parts)
            for v in vals:
                if v is None:
                    bad.append(f"{where}: line without a number")
                elif abs(v - want) > 1e-9:
                    parts = "".join(f" {'+' if f > 0 else '-'} {abs(f):g} x {p}" for p, f in s.parts)
                    bad.append(f"{where}: kit {v:g}, table {rid}{parts} = {want:g}")
    return bad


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
