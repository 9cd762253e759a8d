"""The generated layout of lab 2's preamp (lvf/blocks/preamp/layout.py) signs off, is placed as its
floorplan promises, and the project's matched-pair check holds it to the schematic's marks.

The schematic (lvf/blocks/preamp/preamp.sch) is netlisted by xschem once; the clean cell and the planted
fault (cc_broken) are built from it and checked once each (Magic drc(full), the kit's KLayout deck, the
NPC check, LVS), each check in its own run folder. The matched-pair check reads the layout alone
(KLayout's extraction), also on a stream rewritten the way a student's tools would write it.

Run output goes to build/tests/preamp_layout/ (git-ignored, emptied when the module starts).
"""
import collections
import concurrent.futures as cf

import klayout.db as kdb
import pytest

from conftest import BUILD as TESTS_BUILD
from conftest import ROOT
from lvf import netlist, runs, xschem
from lvf.blocks.preamp import layout as P
from lvf.errors import LvfError
from lvf.layout import matching, prims, rows, tech

BUILD = TESTS_BUILD / "preamp_layout"
SCH = ROOT / "lvf" / "blocks" / "preamp" / "preamp.sch"
CELL = P.CELL
G = tech.GRID
WORKERS = 2


def _lvs(gds, rundir, schematic):
    from lvf.signoff.extract import extract_lvs
    from lvf.signoff.lvs import netgen_lvs

    net = extract_lvs(gds, CELL, rundir)
    return net, netgen_lvs(net, CELL, schematic, CELL, rundir)


def _checks(gds, d, spice):
    from lvf.signoff import drc

    return {"magic": (drc.magic_drc, (gds, CELL, d / "magic")),
            "klayout": (drc.klayout_drc, (gds, CELL, d / "klayout")),
            "npc": (drc.npc_check, (gds, CELL, d / "npc")),
            "lvs": (_lvs, (gds, d / "lvs", spice))}


@pytest.fixture(scope="module")
def built(kit_ok):
    """The netlist, the clean cell and the cc_broken cell, each with its checks."""
    top = runs.fresh(BUILD)
    spice = xschem.netlist(SCH, top / "netlist", cell=CELL)
    out = {"spice": spice, "sub": netlist.read_subckt(spice, CELL)}
    jobs = {}
    for f in P.FAULTS:
        name = f or "clean"
        b = P.build(spice, top / name / f"{CELL}.gds", fault=f)
        out[name] = b
        for k, job in _checks(b["gds"], top / name, spice).items():
            jobs[(name, k)] = job
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = {ex.submit(fn, *args): key for key, (fn, args) in jobs.items()}
        for fut in cf.as_completed(futs):
            out[futs[fut]] = fut.result()
    return out


def _read(gds, cell=CELL):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(cell)


def _region(ly, top, lname):
    return kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[lname])))


def _check(gds, spice, sch=SCH, top=None):
    return {p.group: p for p in matching.check(gds, sch, spice, CELL, top)}


# ------------------------------------------------------------------ the clean cell signs off

def test_clean_drc_npc_and_lvs(built):
    mg, kl, npc = built[("clean", "magic")], built[("clean", "klayout")], built[("clean", "npc")]
    print(mg.summary(), kl.summary(), npc.summary(), sep="\n")
    assert mg.completed and mg.count == 0 and mg.rules == {}, mg.summary()
    assert kl.completed and kl.count == 0 and kl.rules == {}, kl.summary()
    assert npc.count == 0, npc.summary()
    net, res = built[("clean", "lvs")]
    sub = built["sub"]
    print(res.summary)
    assert res.ok and res.faults == 0 and res.unique, res.summary
    assert res.property_errors == [] and res.pin_errors == [] and res.unknown_cells == []
    assert res.pins == len(sub.ports) == len(P.PORTS)
    assert list(net.ports) == [p.lower() for p in sub.ports] and net.ports_match


def test_resistors_extract_as_the_schematic_s(built):
    """Magic extracts every bar as the kit's res_high_po_0p69 with the schematic's L (its body marker is L
    long): the layout netlist holds the 8 resistors with their ends on the schematic's nets (netgen then
    merges the series pairs and the parallel dummies, so LVS alone would not see a bar's length)."""
    net, _ = built[("clean", "lvs")]
    lay = netlist.read_subckt(net, CELL, parasitics=True)
    res = [d for d in lay.devices if d.kind == "res"]
    sch = [d for d in built["sub"].devices if d.kind == "res"]
    assert len(res) == len(sch) == 8
    assert all(d.model == "sky130_fd_pr__res_high_po_0p69" and d.l == pytest.approx(21.0) for d in res), res
    ends = collections.Counter(frozenset(n.lower() for n in d.nodes[:2]) for d in res)
    assert ends == collections.Counter(frozenset(n.lower() for n in d.nodes[:2]) for d in sch)
    # and the GDS: every body (poly under the resistor marker) is 0.69 x 21 um, in rpm, psdm and npc
    ly, top = _read(built["clean"]["gds"])
    bodies = (_region(ly, top, "poly") & _region(ly, top, "polyres")).merged()
    assert bodies.count() == 8
    assert {(b.bbox().width(), b.bbox().height()) for b in bodies.each()} == {(tech.dbu(0.69), tech.dbu(21))}
    for lname in ("rpm", "psdm", "npc"):
        assert (bodies - _region(ly, top, lname)).is_empty(), lname


def test_every_device_placed_once_with_its_fingers(built):
    sub, b = built["sub"], built["clean"]["built"]
    placed = collections.Counter(f.upper() for p in b.groups for f in p.group.fingers)
    assert placed == {d.name.upper(): (1 if d.kind == "res" else d.nf) for d in sub.devices}
    ly, top = _read(built["clean"]["gds"])
    gates = (_region(ly, top, "diff") & _region(ly, top, "poly")).merged()
    assert gates.count() == sum(d.nf for d in sub.devices if d.kind != "res")


def test_the_marked_groups_pass_the_check(built):
    """The schematic marks the two input pairs (pa: M1/M2 with dummy DA; pb: M4/M5 with DB) and the
    loads by sides (load: RP1 + RP2 against RN1 + RN2, dummies RD1-RD4); the check finds their units in
    the layout alone and passes each: units, centroids, orientation, neighbours, dummies."""
    assert matching.marks(SCH) == {"pa": (("XM1",), ("XM2",), ("XDA",)), "pb": (("XM4",), ("XM5",), ("XDB",)),
                                   "load": (("XRP1", "XRP2"), ("XRN1", "XRN2"), ("XRD1", "XRD2", "XRD3", "XRD4"))}
    got = _check(built["clean"]["gds"], built["spice"])
    assert all(p.ok for p in got.values()), {g: p.problems for g, p in got.items()}
    f = matching.fingers(built["clean"]["gds"])
    who = matching.assign(f, built["sub"])
    count = collections.Counter(who.values())
    assert [count[n] for n in ("XM1", "XM2", "XM4", "XM5", "XRP1", "XRP2", "XRN1", "XRN2")] == [4] * 4 + [1] * 4
    assert sum(1 for x in f if x.kind == "r") == 8


def _moved(gds, out, boxes, dx):
    """A copy of `gds` with the poly (and resistor marker) shapes that contain the given points moved by
    dx: one gate finger, or one resistor bar with its body marker."""
    ly, top = _read(gds)
    for x, y in boxes:
        for lname in ("poly", "polyres"):
            hit = [s for s in top.shapes(ly.layer(*tech.LAYERS[lname])).each()
                   if s.is_box() and s.box.contains(kdb.Point(x, y)) and s.box.height() > s.box.width()]
            for s in hit[:1]:
                s.transform(kdb.Trans(dx, 0))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _units(gds, spice, *names):
    f = matching.fingers(gds)
    who = matching.assign(f, netlist.read_subckt(spice, CELL))
    return {n: [(f[i].x, f[i].y) for i, d in sorted(who.items()) if d == n] for n in names}


@pytest.mark.parametrize("group, a, b", [("pa", "XM1", "XM2"), ("load", "XRP1", "XRN1")])
def test_one_unit_moved_by_one_grid_step_fails(built, group, a, b):
    """Just past the limit: one unit (a gate finger, a resistor bar) moved by one grid step fails its
    group on the centroid; one unit of each side moved by the same step passes."""
    gds, spice = built["clean"]["gds"], built["spice"]
    u = _units(gds, spice, a, b)
    one = _moved(gds, BUILD / "moved" / f"{group}_one.gds", [u[a][0]], G)
    p = _check(one, spice)[group]
    assert not p.ok and any("centroids apart in x" in q for q in p.problems), p.problems
    both = _moved(gds, BUILD / "moved" / f"{group}_both.gds", [u[a][0], u[b][0]], G)
    assert _check(both, spice)[group].ok


def test_planted_broken_common_centroid(built):
    """The brief's planted fault on the preamp: both input pairs broken into plain pairs (AABB over the
    two rows; the same devices, dummies and nets). Magic, KLayout and LVS stay clean; the check alone
    fails, on the centroids in y; the loads, untouched, still pass."""
    mg, kl = built[("cc_broken", "magic")], built[("cc_broken", "klayout")]
    assert mg.count == 0 and kl.count == 0, f"{mg.summary()} / {kl.summary()}"
    _, res = built[("cc_broken", "lvs")]
    assert res.ok and res.faults == 0, res.summary
    got = _check(built["cc_broken"]["gds"], built["spice"])
    for g in ("pa", "pb"):
        assert not got[g].ok and any("centroids apart in y" in q for q in got[g].problems), got[g].problems
    assert got["load"].ok


def _student(gds, out):
    """The layout as a student's tools might write it: the drawing moved into a subcell of another name,
    placed mirrored about the y axis and moved (on the grid) in a new top cell 'preamp'."""
    ly, top = _read(gds)
    src = ly.create_cell("drawn_by_hand")
    src.copy_shapes(top)
    top.clear()
    top.insert(kdb.CellInstArray(src.cell_index(), kdb.Trans(kdb.Trans.M90, tech.dbu(1.235), tech.dbu(-7.5))))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def test_a_layout_a_student_brings_is_checked_from_its_own_extraction(built):
    """A stream not written by the generator (hierarchical, mirrored, moved, other cell names): the check
    finds the pairs from KLayout's extraction and the schematic's marks and passes them; the planted
    fault written the same way fails."""
    spice = built["spice"]
    good = _student(built["clean"]["gds"], BUILD / "student" / "preamp.gds")
    ly, top = _read(good)
    assert top.child_cells() == 1 and top.shapes(ly.layer(*tech.LAYERS["poly"])).is_empty()
    got = _check(good, spice)
    assert all(p.ok for p in got.values()), {g: p.problems for g, p in got.items()}
    u = _units(good, spice, "XM1")
    assert u["XM1"] and all(x < 0 for x, _ in u["XM1"]) == all(x > 0 for x, _ in _units(built["clean"]["gds"], spice, "XM1")["XM1"])
    bad = _student(built["cc_broken"]["gds"], BUILD / "student" / "preamp_broken.gds")
    got = _check(bad, spice)
    assert not got["pa"].ok and not got["pb"].ok and got["load"].ok


# ------------------------------------------------------------------ the resistor row and primitive

def test_resistor_rows_refuse_what_the_schematic_does_not_say(built):
    sub = built["sub"]

    def fp(res_row):
        return rows.Floorplan(rows=(rows.Tap("ptap", "vss"), res_row, rows.Tap("ptap", "vss")), ports=tuple(sub.ports))

    cases = [
        (rows.ResRow.of("XRP1", "vdd", "rp"), "has nf|placed as"),  # the others missing: counted per device
        (rows.ResRow.of("XM1", "vdd", "rp"), "XM1 is an nfet, not a res_high_po"),
        (rows.ResRow.of("XRP1", "vdd", "outp"), "joins vdd and outp; its ends are rp and vdd"),
        (rows.ResRow.of("XRP1 XRP1", "vdd vdd", "rp rp"), "placed as 2 bars"),
        (rows.ResRow.of("XNOPE", "vdd", "rp"), "no device XNOPE"),
    ]
    for r, why in cases:
        with pytest.raises(LvfError, match=why):
            rows.check_floorplan(fp(r), sub)
    with pytest.raises(LvfError, match="3 bars need as many bottom and top nets"):
        rows.ResRow.of("XRP1 XRP2 XRN1", "vdd outp", "rp rp rn")
    # one row holds one size: a resistor of another length in it is refused
    text = built["spice"].read_text().replace("XRN2 outn rn vss sky130_fd_pr__res_high_po_0p69 L=21",
                                              "XRN2 outn rn vss sky130_fd_pr__res_high_po_0p69 L=20")
    other = netlist.parse_subckt(text, CELL)
    with pytest.raises(LvfError, match="one row needs one width and length"):
        rows.check_floorplan(P.floorplan(), other)
    assert rows.check_floorplan(P.floorplan(), sub)


def test_the_resistor_primitive_refuses_sizes_the_kit_has_not(kit_ok):
    ly = tech.new_layout()
    with pytest.raises(ValueError, match="width 0.5 um is not one of the kit's"):
        prims.hrpoly(ly, 0.5, 21)
    with pytest.raises(ValueError, match="below the kit's 0.5 um"):
        prims.hrpoly(ly, 0.69, 0.495)
    with pytest.raises(ValueError, match="off"):
        prims.hrpoly(ly, 0.69, 21.0025)
    r = prims.hrpoly(ly, 0.69, 0.5)
    assert r.geom["body"].height() == tech.dbu(0.5) and r.params["model"] == "sky130_fd_pr__res_high_po_0p69"
    # each head: the slot (licon.1b x licon.1c) with li.5 around it, Magic's 'extend' of 2.16 um
    a, b = r.port("a", "li1"), r.port("b", "li1")
    assert a.height() == b.height() == tech.dbu(tech.RULES["licon.1c"] + 2 * tech.RULES["li.5"])
    assert r.geom["rpm"].width() == tech.dbu(tech.RULES["rpm.1a"])
