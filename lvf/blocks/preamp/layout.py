"""Layout of lab 2's preamp (preamp.sch, subckt `preamp`): its floorplan for the row placer and router of
lvf.layout.rows, drawn with the project's primitives, every size from the schematic's netlist.

Floorplan, bottom to top; x = 0 is the axis, and the transistor rows are mirror-symmetric about it with
pair A on the left (devices and nets swapped with their partners: M1/M5, M2/M4, DA/DB, TA/TB, CP/CN,
PP/PN, sa/sb, inp/inn, refp/refn, outn/outp)::

    ptap   vss
    R      RD1 RP1 RN1 RD2 RD3 RN2 RP2 RD4  load resistors in common centroid, each half between dummies:
                                              bottom heads vss vdd vdd vss vss outn outp vss,
                                              top heads    vss rp  rn  vss vss rn   rp   vss
    P2     SWP                                the equaliser's p device (gate eqb, in a channel of its own)
    ntap   vdd
    P1     PP | PN                            bleed sources (gate vbp)
    ptap   vss
    N3     DA M2 M2 M1 M1 DA | DB M5 M5 M4 M4 DB      the two input pairs, each a cross-coupled quad
    N2     DA M1 M1 M2 M2 DA | DB M4 M4 M5 M5 DB      over two rows (common centroid, dummies at the ends)
    N1     CP | TA | SWN | TB | CN            MOS capacitors, tails (gate vbn), the equaliser's n device (eq)
    ptap   vss

Each input pair (A: M1/M2 on sa; B: M5/M4 on sb) is a cross-coupled quad: in each row one unit of two
fingers of each device sharing its drain (the sources outside), the order swapped in the other row, so the
two devices of a pair have one centroid. The dummy fingers at both ends (DA, DB: gate at vss, drain and
source on the pair's tail node) are devices of the schematic, so LVS compares them too; so are the
dummy bars RD1 to RD4 (both ends at vss). The loads (the pair 'load' of the schematic, by sides: RP1 +
RP2 against RN1 + RN2) are in common centroid along their row, as two halves P N | N P, each between
two dummies: one centroid, and each bar of either side has a dummy on one hand and a bar of the other
side on the other, so the two sides see the same neighbours.

Planted faults (``fault=``), each leaving DRC and LVS clean:
``'cc_broken'``: the brief's planted fault: both input pairs broken into plain pairs (all of M1 in one
row, all of M2 in the other; the same for M4/M5 by the mirror; the same dummies, devices and nets):
only the matched-pair check (lvf.layout.matching) fails.
"""

from ...errors import LvfError
from ...layout import rows
from ...layout.rows import Group, ResRow, Row, Tap

CELL = "preamp"
PORTS = ("vdd", "vss", "inp", "inn", "refp", "refn", "outp", "outn", "vbn", "vbp", "eq", "eqb")
FAULTS = (None, "cc_broken")

PAIRS = {
    # devices
    "XM1": "XM5", "XM2": "XM4", "XDA": "XDB", "XTA": "XTB", "XCP": "XCN", "XPP": "XPN",
    # nets
    "sa": "sb", "inp": "inn", "refp": "refn", "outn": "outp", "rp": "rn",
}
# routed first: the nearest slots and the first choice of columns
PRIORITY = ("outp", "outn", "sa", "sb", "inp", "inn", "refp", "refn")
QUIET = ()


def _g(fingers, strips, name=""):
    return Group.of(fingers, strips, name)


def floorplan(cc_broken=False) -> rows.Floorplan:
    """The preamp's floorplan (device names and nets as the schematic's netlist writes them).
    cc_broken: the brief's planted fault (see the module's docstring)."""
    m = lambda left, centre=(): rows.mirrored(left, centre, PAIRS)  # noqa: E731
    quad = rows.common_centroid
    a_ab, a_ba = (quad("XM1", "XM2", "sa", "outn", "outp", 1, "XDA", o) for o in ("AB", "BA"))
    if cc_broken:
        a_ab = _g("XDA XM1 XM1 XM1 XM1 XDA", "sa sa outn sa outn sa sa", "XM1_plain")
        a_ba = _g("XDA XM2 XM2 XM2 XM2 XDA", "sa sa outp sa outp sa sa", "XM2_plain")
    R = [
        Tap("ptap", "vss", "T0"),
        Row("nfet", "top", m([_g("XCP", "vss vss", "cap"), _g("XTA XTA", "vss sa vss", "tail")],
                             [_g("XSWN", "outp outn", "eq_n")]), name="N1"),
        Row("nfet", "top", m([a_ab]), name="N2"),
        Row("nfet", "bottom", m([a_ba]), name="N3"),
        Tap("ptap", "vss", "T1"),
        Row("pfet", "bottom", m([_g("XPP", "vdd outp", "bleed")]), name="P1"),
        Tap("ntap", "vdd", "T2"),
        Row("pfet", "bottom", (_g("XSWP", "outp outn", "eq_p"),), name="P2"),
        ResRow.of("XRD1 XRP1 XRN1 XRD2 XRD3 XRN2 XRP2 XRD4", "vss vdd vdd vss vss outn outp vss",
                  "vss rp rn vss vss rn rp vss", "R"),
        Tap("ptap", "vss", "T3"),
    ]
    return rows.Floorplan(rows=tuple(R), ports=PORTS, pairs=PAIRS, priority=PRIORITY, quiet=QUIET)


def draw(layout, sub, fault=None) -> rows.Built:
    """The preamp cell of subckt `sub` in `layout`, optionally with a planted fault."""
    if fault not in FAULTS:
        raise LvfError(f"preamp layout: unknown fault {fault!r} (known: {', '.join(f for f in FAULTS if f)})")
    return rows.build(layout, CELL, sub, floorplan(cc_broken=fault == "cc_broken"))


def build(netlist_path, gds_path, fault=None) -> dict:
    """Read subckt 'preamp' from `netlist_path` (the xschem netlist of preamp.sch), check its devices,
    draw it and write a flat GDS (top cell 'preamp') to `gds_path` (lvf.layout.rows.build_gds: the
    cell, the stream, its size and area, the fault and the Built record)."""
    return rows.build_gds(netlist_path, gds_path, CELL, draw, fault)
