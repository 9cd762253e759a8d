"""The row placer and router (lvf/layout/rows.py) on small hand-written cells (tests/cases/rows_*.spice):

* mirrored() and common_centroid() write the groups they promise, and refuse orders that are not a
  matched pair's;
* check_floorplan() holds a floorplan to the netlist: a missing device, a wrong finger count, a finger
  between strips that are not its drain and source, mixed finger widths or lengths in one diffusion, a
  bulk that is not the row's well, a port not pinned, are each an LvfError naming what is wrong;
* build() draws an inverter with its pfet as a p island in an n row, a two-row mirror-symmetric pair
  with a common-centroid group, and a two-row cell with one channel per row face: all three are Magic
  drc(full), KLayout-deck, NPC and LVS clean against their own subckt;
* the same two-row cell with the rows sharing their channel has stubs that cross both ways: the
  'vertical constraint cycle' LvfError.

Run output goes to build/tests/rows/ (git-ignored, emptied when the module starts).
"""
import collections
import concurrent.futures as cf
import dataclasses

import klayout.db as kdb
import pytest

from conftest import BUILD as TESTS_BUILD
from conftest import CASES
from lvf import netlist, runs
from lvf.errors import LvfError
from lvf.layout import prims, rows, tech
from lvf.layout.rows import Floorplan, Group, Row, Tap

BUILD = TESTS_BUILD / "rows"
WORKERS = 2


def _sub(name, edit=None):
    text = (CASES / f"{name}.spice").read_text()
    if edit is not None:
        new = edit(text)
        assert new != text, "the edit changed nothing"
        text = new
    return netlist.parse_subckt(text, name, f"{name}.spice")


# ------------------------------------------------------------------ the floorplans

def fp_inv(groups=None, ports=("vdd", "vss", "a", "y"), body=None):
    """rows_inv: one nfet row between p-tap rails, the pfet a p island beside the nfet."""
    groups = groups or (Group.of("XN XN", "vss y vss", "n"), Group.of("XP XP", "vdd y vdd", "p", "pfet"))
    kw = {} if body is None else {"body": body}
    return Floorplan(rows=(Tap("ptap", "vss", "T0"), Row("nfet", "top", tuple(groups), name="N"),
                           Tap("ptap", "vss", "T1")), ports=ports, **kw)


PAIR_PAIRS = {"XA": "XB", "XLA": "XLB", "outn": "outp", "inp": "inn"}


def fp_pair():
    """rows_pair: the input pair in common centroid (ABBA, dummies at the ends) between the tail's two
    halves over a p-tap rail; the loads mirrored in a pfet row under an n-tap rail."""
    cc = rows.common_centroid("XA", "XB", "t", "outn", "outp", 2, "XD", "ABBA")
    return Floorplan(
        rows=(Tap("ptap", "vss", "T0"),
              Row("nfet", "top", rows.mirrored([Group.of("XT", "vss t", "tail")], [cc], PAIR_PAIRS), name="N"),
              Row("pfet", "bottom", rows.mirrored([Group.of("XLA XLA", "vdd outn vdd", "load")], [], PAIR_PAIRS),
                  name="P"),
              Tap("ntap", "vdd", "T1")),
        ports=("vdd", "vss", "inp", "inn", "outp", "outn", "nb", "pb"), pairs=PAIR_PAIRS)


def fp_cross(share):
    """rows_cross: XA's strips (a, b) in the lower row, XB's (b, a) right above it in the upper row; with
    share=True both rows' S/D stubs end in the one channel between them."""
    return Floorplan(rows=(Tap("ptap", "vss", "T0"),
                           Row("nfet", "bottom", (Group.of("XA", "a b"),), name="N1"),
                           Row("nfet", "top", (Group.of("XB", "b a"),), name="N2", share=share),
                           Tap("ptap", "vss", "T1")),
                     ports=("vss", "a", "b", "g1", "g2"))


CELLS = {"rows_inv": fp_inv, "rows_pair": fp_pair, "rows_cross": lambda: fp_cross(False)}


# ------------------------------------------------------------------ mirrored() and common_centroid()

def test_mirrored():
    pairs = {"XA": "XB", "a": "b"}
    left = [Group.of("XA XC", "a m b", "g1"), Group.of("XE", "vss a", "g2", "pfet")]
    centre = [Group.of("XM", "m m", "mid")]
    out = rows.mirrored(left, centre, pairs)
    assert len(out) == 5 and out[:2] == tuple(left) and out[2] == centre[0]
    # right-most first: the mirror of the left-most group is the last one
    assert out[3] == Group(("XE",), ("b", "vss"), "g2_m", "pfet")
    assert out[4] == Group(("XC", "XB"), ("a", "m", "b"), "g1_m", None)
    # pairs work both ways, and mirroring twice gives the group back
    assert rows.mirror_group(Group.of("XB XB", "b x a"), pairs).fingers == ("XA", "XA")
    assert rows.mirror_group(Group.of("XB XB", "b x a"), pairs).strips == ("b", "x", "a")
    for g in left:
        twice = rows.mirror_group(rows.mirror_group(g, pairs), pairs)
        assert (twice.fingers, twice.strips, twice.kind) == (g.fingers, g.strips, g.kind)
    assert rows.mirrored([], centre, pairs) == tuple(centre)


def _mean_index(fingers, dev):
    idx = [i for i, f in enumerate(fingers) if f == dev]
    return sum(idx) / len(idx)


@pytest.mark.parametrize("order, units, dummy, fingers, strips", [
    ("AB", 1, None, "A A B B", "s da s db s"),
    ("BA", 1, None, "B B A A", "s db s da s"),
    ("AB", 1, "D", "D A A B B D", "s s da s db s s"),
    ("ABBA", 2, None, "A A B B B B A A", "s da s db s db s da s"),
    ("ABBA", 2, "D", "D A A B B B B A A D", "s s da s db s db s da s s"),
    ("BAAB", 2, None, "B B A A A A B B", "s db s da s da s db s"),
])
def test_common_centroid_orders(order, units, dummy, fingers, strips):
    g = rows.common_centroid("A", "B", "s", "da", "db", units, dummy, order)
    assert g.fingers == tuple(fingers.split()) and g.strips == tuple(strips.split())
    assert g.name == f"A_B_{order}"
    assert g.fingers.count("A") == g.fingers.count("B") == 2 * units
    if order in ("ABBA", "BAAB"):      # one row: one centroid
        assert _mean_index(g.fingers, "A") == _mean_index(g.fingers, "B")


def test_common_centroid_ab_over_ba():
    """AB in one row over BA in the next: the two devices share their centroid, in x as in y."""
    ab = rows.common_centroid("A", "B", "s", "da", "db", 1, "D", "AB")
    ba = rows.common_centroid("A", "B", "s", "da", "db", 1, "D", "BA")
    pos = {"A": [], "B": []}
    for y, g in ((0, ab), (1, ba)):
        for i, f in enumerate(g.fingers):
            if f in pos:
                pos[f].append((i, y))
    cen = {d: (sum(p[0] for p in v) / len(v), sum(p[1] for p in v) / len(v)) for d, v in pos.items()}
    assert cen["A"] == cen["B"] and len(pos["A"]) == len(pos["B"]) == 4


@pytest.mark.parametrize("order, units, dummy", [("AB", 1, "D"), ("ABBA", 2, None), ("ABBA", 2, "D")])
def test_common_centroid_split(order, units, dummy):
    whole = rows.common_centroid("A", "B", "s", "da", "db", units, dummy, order)
    left, right = rows.common_centroid("A", "B", "s", "da", "db", units, dummy, order, split=True)
    # two diffusions cut at the middle strip, which both keep (the shared source)
    assert left.fingers + right.fingers == whole.fingers
    assert left.strips[:-1] + right.strips == whole.strips
    assert left.strips[-1] == right.strips[0] == "s"
    assert len(left.fingers) == len(right.fingers) == len(whole.fingers) // 2
    assert (left.name, right.name) == (whole.name + "_l", whole.name + "_r")
    if dummy:
        assert left.fingers[0] == right.fingers[-1] == dummy


@pytest.mark.parametrize("order, units", [
    ("ABA", 1), ("AABB", 1), ("AB", 2), ("ABBA", 1), ("", 1), ("ABC", 1), ("ab", 1), ("AXBA", 2), ("AB ", 1),
])
def test_common_centroid_refuses_bad_orders(order, units):
    with pytest.raises(LvfError, match="order"):
        rows.common_centroid("A", "B", "s", "da", "db", units, "D", order)
    with pytest.raises(LvfError, match="order"):
        rows.common_centroid("A", "B", "s", "da", "db", units, None, order, split=True)


def test_group_needs_one_strip_more_than_fingers():
    with pytest.raises(LvfError, match="2 fingers need 3 strips, not 2"):
        Group.of("XN XN", "vss y")
    assert Group.of("XN XN", "vss y vss").strips == ("vss", "y", "vss")


# ------------------------------------------------------------------ check_floorplan

def test_check_floorplan_accepts_the_cases():
    for name, fp in CELLS.items():
        sub = _sub(name)
        sizes = rows.check_floorplan(fp(), sub)
        # one (finger width, L) per diffusion, from the netlist
        for (ri, gi), (wf, l) in sizes.items():
            g = fp().rows[ri].groups[gi]
            for f in g.fingers:
                d = sub.device(f)
                assert (wf, l) == (pytest.approx(d.w / d.nf), pytest.approx(d.l)), (name, f)
        assert len(sizes) == sum(len(r.groups) for r in fp().rows if isinstance(r, Row))


def _refused(fp, sub, match):
    with pytest.raises(LvfError, match=match):
        rows.check_floorplan(fp, sub)
    ly = tech.new_layout()
    with pytest.raises(LvfError, match=match):
        rows.build(ly, sub.name, sub, fp)
    assert ly.cells() == 0          # refused before anything was drawn


def test_refuses_a_missing_device():
    _refused(fp_inv(groups=(Group.of("XN XN", "vss y vss"),)), _sub("rows_inv"),
             r"XP has nf=2 in the schematic and 0 finger\(s\)")


@pytest.mark.parametrize("groups, match", [
    ((Group.of("XN XN XN", "vss y vss y"), Group.of("XP XP", "vdd y vdd", "p", "pfet")),
     r"XN has nf=2 in the schematic and 3 finger\(s\)"),
    ((Group.of("XN", "vss y"), Group.of("XP XP", "vdd y vdd", "p", "pfet")),
     r"XN has nf=2 in the schematic and 1 finger\(s\)"),
    ((Group.of("XN XN", "vss y vss"), Group.of("XP XP XP", "vdd y vdd y", "p", "pfet")),
     r"XP has nf=2 in the schematic and 3 finger\(s\)"),
])
def test_refuses_a_wrong_finger_count(groups, match):
    _refused(fp_inv(groups=groups), _sub("rows_inv"), match)


@pytest.mark.parametrize("groups, match", [
    ((Group.of("XN XN", "vss a vss"), Group.of("XP XP", "vdd y vdd", "p", "pfet")),
     r"finger 0 \(XN\) sits between strips vss and a; its drain and source are y and vss"),
    ((Group.of("XN XN", "vss y vss"), Group.of("XP XP", "vdd y vss", "p", "pfet")),
     r"finger 1 \(XP\) sits between strips y and vss"),
    ((Group.of("XN XN", "y y vss"), Group.of("XP XP", "vdd y vdd", "p", "pfet")),
     r"finger 0 \(XN\) sits between strips y and y"),
])
def test_refuses_a_finger_between_wrong_strips(groups, match):
    _refused(fp_inv(groups=groups), _sub("rows_inv"), match)


XD_LINE = "XD t vss t vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=2"


@pytest.mark.parametrize("edit, what", [
    (lambda t: t.replace(XD_LINE, XD_LINE.replace("W=1 ", "W=1.2 ")), r"\(0\.5, 0\.35\), \(0\.6, 0\.35\)"),
    (lambda t: t.replace(XD_LINE, XD_LINE.replace("L=0.35", "L=0.5")), r"\(0\.5, 0\.35\), \(0\.5, 0\.5\)"),
])
def test_refuses_mixed_finger_sizes_in_one_diffusion(edit, what):
    """The dummies of the pair's diffusion resized in the netlist: one diffusion, two finger widths (or
    lengths)."""
    _refused(fp_pair(), _sub("rows_pair", edit), r"group XA_XB_ABBA: one diffusion needs one finger width and "
                                                 r"length; its devices have \[" + what)


@pytest.mark.parametrize("edit, match", [
    (lambda t: t.replace("XP y a vdd vdd", "XP y a vdd vss"), "XP's bulk is vss, the well's is vdd"),
    (lambda t: t.replace("XN y a vss vss", "XN y a vss vdd"), "XN's bulk is vdd, the well's is vss"),
])
def test_refuses_a_bulk_off_the_well(edit, match):
    _refused(fp_inv(), _sub("rows_inv", edit), match)


def test_refuses_a_body_net_the_netlist_does_not_use():
    _refused(fp_inv(body={"nfet": "vss", "pfet": "vpb"}), _sub("rows_inv"), "XP's bulk is vdd, the well's is vpb")


@pytest.mark.parametrize("ports", [("vdd", "vss", "a"), ("vdd", "vss", "a", "y", "z"), ("vdd", "vss", "a", "a")])
def test_refuses_a_port_not_pinned(ports):
    _refused(fp_inv(ports=ports), _sub("rows_inv"), r"the floorplan pins .* the schematic's ports are")


@pytest.mark.parametrize("groups, match", [
    ((Group.of("XN XN", "vss y vss"), Group.of("XQ XQ", "vdd y vdd", "p", "pfet")), "no device XQ in the schematic"),
    ((Group.of("XN XN", "vss y vss", "n", "pfet"), Group.of("XP XP", "vdd y vdd", "p", "pfet")),
     "XN is an nfet, the group holds pfets"),
    ((Group.of("XN XN", "vss y vss"), Group.of("XP XP", "vdd y vdd", "p")), "XP is an pfet, the group holds nfets"),
])
def test_refuses_a_device_in_the_wrong_group(groups, match):
    _refused(fp_inv(groups=groups), _sub("rows_inv"), match)


def test_refuses_an_n_island_in_a_p_row():
    fp = fp_pair()
    p = fp.rows[2]
    groups = (dataclasses.replace(p.groups[0], kind="nfet"),) + p.groups[1:]
    fp = dataclasses.replace(fp, rows=fp.rows[:2] + (dataclasses.replace(p, groups=groups),) + fp.rows[3:])
    _refused(fp, _sub("rows_pair"), "a nfet group in an pfet row")


# ------------------------------------------------------------------ build(): sign-off of small cells

def _lvs(gds, name, rundir):
    from lvf.signoff.extract import extract_lvs
    from lvf.signoff.lvs import netgen_lvs

    net = extract_lvs(gds, name, rundir)
    return net, netgen_lvs(net, name, CASES / f"{name}.spice", name, rundir)


@pytest.fixture(scope="module")
def built(kit_ok):
    """Each case cell built from its floorplan and written flat; Magic drc(full), the KLayout deck, the NPC
    check and LVS against its own subckt, each in its own run folder."""
    from lvf.signoff import drc

    top = runs.fresh(BUILD)
    out, jobs = {}, {}
    for name, fp in CELLS.items():
        sub = _sub(name)
        ly = tech.new_layout()
        b = rows.build(ly, name, sub, fp())
        gds = prims.write_flat_gds(b.top, top / name / f"{name}.gds")
        out[name] = {"sub": sub, "built": b, "layout": ly, "gds": gds, "fp": fp()}
        d = top / name
        jobs[(name, "magic")] = (drc.magic_drc, (gds, name, d / "magic"))
        jobs[(name, "klayout")] = (drc.klayout_drc, (gds, name, d / "klayout"))
        jobs[(name, "npc")] = (drc.npc_check, (gds, name, d / "npc"))
        jobs[(name, "lvs")] = (_lvs, (gds, name, d / "lvs"))
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = {ex.submit(fn, *args): key for key, (fn, args) in jobs.items()}
        for fut in cf.as_completed(futs):
            name, check = futs[fut]
            out[name][check] = fut.result()
    return out


def _read(gds, name):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(name)


def _region(ly, top, lname):
    return kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[lname])))


@pytest.mark.parametrize("name", list(CELLS))
def test_build_drc_clean(built, name):
    c = built[name]
    for check in ("magic", "klayout", "npc"):
        r = c[check]
        print(r.summary())
        assert r.completed and r.count == 0 and r.rules == {}, r.summary()
    # the met3 columns keep met3.2 between them (a cell whose short columns came too close once broke it)
    ly, top = _read(c["gds"], name)
    m3 = _region(ly, top, "met3")
    assert not m3.is_empty()
    assert m3.space_check(tech.rule("met3.2")).is_empty()


@pytest.mark.parametrize("name", list(CELLS))
def test_build_lvs_clean(built, name):
    c = built[name]
    net, res = c["lvs"]
    print(res.summary)
    sub = c["sub"]
    assert res.ok and res.faults == 0, res.summary
    assert res.property_errors == [] and res.pin_errors == [] and res.pins == len(sub.ports)
    assert res.devices == (len(sub.devices), len(sub.devices))
    assert list(net.ports) == [p.lower() for p in sub.ports] and net.shorted_ports == ()
    # the ports are met3 pins in the floorplan's order
    ly, top = _read(c["gds"], name)
    texts = [s.text_string for s in top.shapes(ly.layer(*tech.PIN["met3"])).each(kdb.Shapes.STexts)]
    assert texts == list(c["fp"].ports)


@pytest.mark.parametrize("name", list(CELLS))
def test_build_places_every_finger(built, name):
    c = built[name]
    b, sub = c["built"], c["sub"]
    count = collections.Counter(f.upper() for p in b.groups for f in p.group.fingers)
    assert count == {d.name.upper(): d.nf for d in sub.devices}
    ly, top = _read(c["gds"], name)
    gates = (_region(ly, top, "diff") & _region(ly, top, "poly")).merged()
    assert gates.count() == sum(count.values())
    for p in b.groups:
        for f, g in zip(p.group.fingers, p.gates):
            d = sub.device(f)
            assert (g.width(), g.height()) == (tech.dbu(d.l), tech.dbu(round(d.w / d.nf, 3)))
            assert (kdb.Region(g) - gates).is_empty()


def test_p_island_in_an_n_row(built):
    """rows_inv: the pfet's diffusion and its own n-tap sit in an n-well in the n row; the nfet's diffusion
    is out of every n-well; both diffusions are in one row at one height."""
    c = built["rows_inv"]
    b = c["built"]
    pn = [p for p in b.groups if p.kind == "nfet"]
    pp = [p for p in b.groups if p.kind == "pfet"]
    assert len(pn) == len(pp) == 1 and pn[0].row == pp[0].row
    n, p = pn[0], pp[0]
    assert n.tap is None and p.tap is not None
    assert n.diff.top == p.diff.top            # one gate-side edge for the row
    ly, top = _read(c["gds"], "rows_inv")
    nwell = _region(ly, top, "nwell").merged()
    assert nwell.count() == 1
    for box in (p.diff, p.tap):
        assert (kdb.Region(box) - nwell).is_empty(), box
    assert (kdb.Region(n.diff) & nwell).is_empty()
    # the island's tap is n+ tap with contacts, on the vdd net (a terminal of the body net)
    taps = _region(ly, top, "tap") & kdb.Region(p.tap)
    assert not taps.is_empty() and not (_region(ly, top, "licon") & kdb.Region(p.tap)).is_empty()
    assert (kdb.Region(p.tap) - _region(ly, top, "nsdm")).is_empty()
    assert any(t.device == "n-tap" and t.net == "vdd" for t in b.terminals)


def test_pair_mirror_symmetric_and_in_common_centroid(built):
    """rows_pair: every diffusion has its mirror image about x = 0: the tail halves and the loads hold the
    partner devices (mirrored()), the ABBA group on the axis is its own mirror image with each device on
    itself; XA and XB share one centroid."""
    b = built["rows_pair"]["built"]
    sw = {}
    for k, v in PAIR_PAIRS.items():
        sw[k], sw[v] = v, k
    flip = kdb.Trans(kdb.Trans.M90, 0, 0)
    for p in b.groups:
        q = [o for o in b.groups if o.row == p.row and o.diff == p.diff.transformed(flip)]
        assert len(q) == 1, p.group
        if p.group.name == "XA_XB_ABBA":
            assert q[0] is p and p.group.fingers == tuple(reversed(p.group.fingers))
        else:
            assert q[0] is not p
            assert q[0].group.fingers == tuple(sw.get(f, f) for f in reversed(p.group.fingers))
            assert q[0].group.strips == tuple(sw.get(n, n) for n in reversed(p.group.strips))
    cen = {}
    for dev in ("XA", "XB"):
        gs = [g for p in b.groups for f, g in zip(p.group.fingers, p.gates) if f == dev]
        cen[dev] = (sum(g.center().x for g in gs) / len(gs), sum(g.center().y for g in gs) / len(gs), len(gs))
    assert cen["XA"] == cen["XB"]


# ------------------------------------------------------------------ crossing stubs in a shared channel

def test_stubs_crossing_both_ways_are_a_cycle(built):
    """rows_cross with the rows sharing the channel between them: a rises from the lower row where b falls
    from the upper one, and b rises where a falls, so neither slot can lie below the other. With one
    channel per face (share=False) the same rows build and sign off (test_build_* above)."""
    sub = _sub("rows_cross")
    # in the cell that built, the stubs of a and b from the two rows meet at the same x (both ways)
    b = built["rows_cross"]["built"]
    at = collections.defaultdict(set)
    for t in b.terminals:
        if t.kind == "sd" and t.net in ("a", "b"):
            at[t.x].add((t.group.row, t.net))
    rows_ = sorted({r for s in at.values() for r, _ in s})
    assert len(rows_) == 2
    lo, hi = rows_
    assert sorted(at.values(), key=sorted) == sorted([{(lo, "a"), (hi, "b")}, {(lo, "b"), (hi, "a")}], key=sorted)
    ly = tech.new_layout()
    with pytest.raises(LvfError, match=r"the stubs of nets \['a', 'b'\] cross each other both ways "
                                       r"\(a vertical constraint cycle\)"):
        rows.build(ly, "rows_cross", sub, fp_cross(True))
    # only the order of the stubs makes the cycle: the same shared channel with XB's strips the other way
    # round builds (a and b meet rising and falling only one way)
    fp = fp_cross(True)
    fp = dataclasses.replace(fp, rows=fp.rows[:2] + (dataclasses.replace(fp.rows[2], groups=(Group.of("XB", "a b"),)),)
                             + fp.rows[3:])
    ok = rows.build(tech.new_layout(), "rows_cross", sub, fp)
    shared = {t.band for t in ok.terminals if t.kind == "sd" and t.net in ("a", "b")}
    assert len(shared) == 1                    # both rows' a and b stubs in the one channel
