"""Layout of lab 3's full comparator (comparator.sch, subckt `comparator`): its floorplan for the row placer
and router of lvf.layout.rows, drawn with the project's primitives, every size from the schematic's netlist.

Floorplan, bottom to top (n rows in p-tap rails, p rows in one n-well with its n-tap rail); x = 0 is the
axis, and every row is mirror-symmetric about it with the x1 side on the left (devices and nets swapped
with their partners: M1/M2, M4/M5, L1/L2, ..., x1/x2, d1/d2, ya/yb, ...)::

    ptap   vss
    N8     XI1N | XD3N | XD1N  XD2N | XD3N | XI2N             output inverters, clock chain (n)
    N7     XRN1 XRN2 | XS5 XS7 | XS8 XS6 | XRN4 XRN3          RS latch and stage 2 (n), shared vss
    P4     XI1P | XD3P | XD1P XD2P | XD3P | XI2P              output inverters, clock chain (p)
    P3     XRP1 XRP2 | XS1 XS1 XS3 XS3 | XS9 | XS4 XS4 XS2 XS2 | XRP4 XRP3   RS latch, stage 2 (p)
    ntap   vdd
    P2     XL3 | XMR | XL4                                    pg ties, bias reference
    P1     XL1 | XM7 | XL2                                    loads, reset switch (p)
    ptap   vss
    N6     dummy M5 M5 M4 M4 dummy                             latch pair, common centroid,
    N5     dummy M4 M4 M5 M5 dummy                             a cross-coupled quad over two rows
    N4     XM3A | XM6 | XM7N | XM6 | XM3B                      drain switches, latch switch, reset (n)
    N3     dummy M2 M2 M1 M1 dummy                             input pair, common centroid,
    N2     dummy M1 M1 M2 M2 dummy                             a cross-coupled quad over two rows
    N1     XMB | XM0 | XMB                                     bias diode, tail source
    ptap   vss

The input pair (M1/M2) and the latch pair (M4/M5) are each a cross-coupled quad: in each row one unit of
two fingers of each device (sharing its drain between them, the sources outside), the order swapped in
the other row, so both devices have one centroid (in x on the axis, in y between the rows) and the
mirror about the axis maps one device onto the other. The dummy fingers at both ends are devices of the
schematic (XDI, XDL: drain = source = the pair's source net, gate at vss) so that LVS compares them too.

Planted faults (``fault=``), each leaving the rest DRC-clean:
``'reset_open'``: the first stage's reset switch (XM7 and XM7N) opened: their S/D strips reach no net;
``'short'``: a met2 bridge from x1 to x2 in the channel where they run on neighbouring slots;
``'open'``: the latch pair's tb strips in row N5 left unconnected (half of M4/M5 cut off the latch switch);
``'poly_spacing'``: a poly stub from XM0's gate bar towards its neighbour's, 0.18 um short of it (poly.2).
"""

import klayout.db as kdb

from ...errors import LvfError
from ...layout import prims, rows, tech
from ...layout.rows import Group, Row, Tap

CELL = "comparator"
PORTS = ("vdd", "vss", "clk", "clkb", "inp", "inn", "outp", "outn")
FAULTS = (None, "reset_open", "short", "open", "poly_spacing", "cc_broken")
# the first stage's reset switch: a p and an n device between x1 and x2
RESET_SWITCH = ("XM7", "XM7N")

PAIRS = {
    # devices
    "XM1": "XM2", "XM3A": "XM3B", "XM4": "XM5", "XL1": "XL2", "XL3": "XL4", "XS1": "XS2", "XS3": "XS4",
    "XS5": "XS6", "XS7": "XS8", "XRP1": "XRP3", "XRP2": "XRP4", "XRN1": "XRN3", "XRN2": "XRN4",
    # nets
    "x1": "x2", "d1": "d2", "inp": "inn", "ya": "yb", "pa": "pb", "rp1": "rp2", "outn": "outp",
}
# routed first: the nearest slots and the first choice of columns
PRIORITY = ("x1", "x2", "d1", "d2", "inp", "inn", "tb", "ta", "ya", "yb", "clk", "ck2", "ck3")
# the first stage's nodes: their columns keep a free position on both sides
QUIET = ("x1", "x2", "d1", "d2")


def _g(fingers, strips, name=""):
    return Group.of(fingers, strips, name)


def floorplan(cc_broken=False) -> rows.Floorplan:
    """The comparator's floorplan (device names and nets as the schematic's netlist writes them).
    cc_broken: the brief's planted fault, the input pair's cross-coupled quad broken into a plain pair
    (all of XM1 in one row, all of XM2 in the other, the same dummies, devices and nets): DRC and LVS
    stay clean, the matched-pair check (lvf.layout.matching) fails."""
    m = lambda left, centre=(): rows.mirrored(left, centre, PAIRS)  # noqa: E731
    quad = rows.common_centroid
    in_ab, in_ba = (quad("XM1", "XM2", "ta", "d1", "d2", 1, "XDI", o) for o in ("AB", "BA"))
    if cc_broken:
        in_ab = _g("XDI XM1 XM1 XM1 XM1 XDI", "ta ta d1 ta d1 ta ta", "XM1_plain")
        in_ba = _g("XDI XM2 XM2 XM2 XM2 XDI", "ta ta d2 ta d2 ta ta", "XM2_plain")
    l4, r4 = quad("XM4", "XM5", "tb", "x1", "x2", 1, "XDL", "AB", split=True)
    l5, r5 = quad("XM4", "XM5", "tb", "x1", "x2", 1, "XDL", "BA", split=True)
    m6 = _g("XM6 XM6", "vss tb vss", "latch_switch")
    m7n = _g("XM7N", "x2 x1", "reset_n")   # x2 on the left, as the latch quad's N5 row has it
    # the latch quad's halves keep one x in both rows: the gap beside the reset switch in N5 makes up
    # for its width being less than the latch switch's in N4
    gap5 = rows.GROUP_GAP + (prims.finger_row_width(len(m6.fingers), 0.35) -
                             prims.finger_row_width(len(m7n.fingers), 0.35)) // 2
    R = [
        Tap("ptap", "vss", "T0"),
        Row("nfet", "top", (Group.of("XMR", "vdd nbias", "ref", "pfet"),) + m([_g("XMB", "vss nbias")],
                                                                           [_g("XM0 " * 8, "vss ta " * 4 + "vss", "tail")]),
            name="N1"),
        Row("nfet", "top", (in_ab,), name="N2"),
        Row("nfet", "bottom", (in_ba,), name="N3"),
        Row("nfet", "bottom", (_g("XD1N", "vss ck1", "chain_n1"), Group.of("XD1P", "ck1 vdd", "chain_p1", "pfet"),
                               _g("XD2N", "vss ck2", "chain_n2"), Group.of("XD2P", "ck2 vdd", "chain_p2", "pfet"),
                               _g("XD3N", "vss ck3", "chain_n3"),
                               Group.of("XD3P XD3P", "ck3 vdd ck3", "chain_p3", "pfet")), name="C", share=False),
        Tap("ptap", "vss", "T1"),
        Row("nfet", "top", (_g("XM3A XM3A", "d1 x1 d1"), l4, m6, r4, _g("XM3B XM3B", "d2 x2 d2")), name="N4"),
        Row("nfet", "bottom", (l5, m7n, r5), gap=tech.um(gap5), name="N5"),
        Tap("ptap", "vss", "T2"),
        Row("pfet", "top", m([_g("XL1 " * 4, "vdd x1 vdd x1 vdd"), _g("XL3", "x1 pg")], [_g("XM7", "x1 x2")]),
            name="P1"),
        Row("pfet", "bottom", m([_g("XS1 XS1 XS3 XS3", "pa ts pa ya pa")], [_g("XS9 XS9", "vdd ts vdd")]), name="P2"),
        Tap("ntap", "vdd", "T3"),
        Row("nfet", "top", m([_g("XS5 XS7", "vss ya vss"), _g("XRN1", "vss outn"), _g("XRN2", "outn vss")]),
            name="L1"),
        Row("nfet", "bottom", m([Group.of("XRP1 XRP2", "vdd rp1 outn", "rs_p", "pfet")]), name="L2"),
        Tap("ptap", "vss", "T4"),
    ]
    return rows.Floorplan(rows=tuple(R), ports=PORTS, pairs=PAIRS, priority=PRIORITY, quiet=QUIET)


def draw(layout, sub, fault=None) -> rows.Built:
    """The comparator cell of subckt `sub` in `layout`, optionally with a planted fault."""
    if fault not in FAULTS:
        raise LvfError(f"comparator layout: unknown fault {fault!r} (known: "
                       f"{', '.join(f for f in FAULTS if f)})")
    fp = floorplan(cc_broken=fault == "cc_broken")
    omit = RESET_SWITCH if fault == "reset_open" else (("N5", "tb"),) if fault == "open" else ()
    b = rows.build(layout, CELL, sub, fp, omit=omit)
    if fault == "short":
        _short(layout, b)
    elif fault == "poly_spacing":
        _poly_spacing(layout, b)
    return b


def _short(layout, b):
    """A met2 bridge between the x1 and x2 segments of the first channel where they lie on neighbouring
    slots and overlap in x."""
    for s1 in b.segments_of("x1"):
        for s2 in b.segments_of("x2"):
            if s1.band == s2.band and abs(s1.slot - s2.slot) == 1:
                x0, x1 = max(s1.x0, s2.x0), min(s1.x1, s2.x1)
                if x1 - x0 >= tech.dbu(0.3):
                    xc = ((x0 + x1) // 2) // tech.GRID * tech.GRID
                    y0, y1 = sorted((s1.y, s2.y))
                    b.top.shapes(tech.layer(layout, "met2")).insert(kdb.Box(xc - 100, y0, xc + 100, y1))
                    return
    raise LvfError("comparator layout: internal: no place for the planted x1-x2 short")


def _poly_spacing(layout, b):
    """A poly stub from the tail source's gate bar towards the neighbouring bar, 0.18 um short of it
    (poly.2 asks 0.21); same net (nbias), so LVS stays clean."""
    tail = next(p for p in b.groups if p.group.name == "tail")
    bar = tail.bars[0][2]
    left = next(p for p in b.groups if p.row == tail.row and p.diff.right < tail.diff.left
                and p.diff.right > tail.diff.left - tech.dbu(2))
    other = left.bars[0][2]
    gap = tech.dbu(0.18)
    stub = kdb.Box(other.right + gap, bar.bottom, bar.left + tech.GRID, bar.top)
    b.top.shapes(tech.layer(layout, "poly")).insert(stub)


def build(netlist_path, gds_path, fault=None) -> dict:
    """Read subckt 'comparator' from `netlist_path` (the xschem netlist of comparator.sch), check its devices,
    draw it and write a flat GDS (top cell 'comparator') to `gds_path` (lvf.layout.rows.build_gds: the
    cell, the stream, its size and area, the fault and the Built record)."""
    return rows.build_gds(netlist_path, gds_path, CELL, draw, fault)
