"""The generated layout of lab 3's full comparator (lvf/blocks/comparator/layout.py) signs off, is placed as
its floorplan promises, and its planted faults are caught.

The schematic (lvf/blocks/comparator/comparator.sch) is netlisted by xschem once; the clean cell is built
from that netlist and checked once (Magic drc(full), the kit's KLayout deck, the NPC check, LVS), each
check in its own run folder. Every planted fault is built and checked once as well. The expectations come
from the schematic's netlist (devices, nf, ports) and from the generator's own record (lvf.layout.rows.Built),
which is itself held to the GDS.

Run output goes to build/tests/comparator_layout/ (git-ignored, emptied when the module starts).
"""
import collections
import concurrent.futures as cf
import re

import klayout.db as kdb
import pytest

from conftest import BUILD as TESTS_BUILD
from conftest import ROOT
from lvf import netlist, runs, xschem
from lvf.blocks.comparator import layout as C
from lvf.errors import LvfError
from lvf.layout import rows, tech

BUILD = TESTS_BUILD / "comparator_layout"
SCH = ROOT / "lvf" / "blocks" / "comparator" / "comparator.sch"
CELL = C.CELL
G = tech.GRID
WORKERS = 2           # checks run at once (the machine is shared)
QUADS = (("XM1", "XM2", "XDI"), ("XM4", "XM5", "XDL"))      # (device A, device B, dummy)
STAGE1 = re.compile(r"^X(M[1-7]|L[1-4])", re.I)            # XM1 .. XM7 (XM3A, XM7N, ...), XL1 .. XL4


def _lvs(gds, rundir, schematic):
    from lvf.signoff.extract import extract_lvs
    from lvf.signoff.lvs import netgen_lvs

    net = extract_lvs(gds, CELL, rundir)
    return net, netgen_lvs(net, CELL, schematic, CELL, rundir)


def _run(jobs):
    """Run {key: (fn, args)} with at most WORKERS at once; {key: result}."""
    out = {}
    with cf.ThreadPoolExecutor(max_workers=WORKERS) as ex:
        futs = {ex.submit(fn, *args): key for key, (fn, args) in jobs.items()}
        for fut in cf.as_completed(futs):
            out[futs[fut]] = fut.result()
    return out


@pytest.fixture(scope="module")
def clean(kit_ok):
    """The schematic netlisted by xschem, the clean cell built from it, and its checks: Magic drc(full),
    the KLayout deck, the NPC check and LVS, each in its own run folder."""
    from lvf.signoff import drc

    top = runs.fresh(BUILD)
    spice = xschem.netlist(SCH, top / "netlist", cell=CELL)
    sub = netlist.read_subckt(spice, CELL)
    b = C.build(spice, top / "clean" / f"{CELL}.gds")
    d = top / "clean"
    res = _run({"magic": (drc.magic_drc, (b["gds"], CELL, d / "magic")),
                "klayout": (drc.klayout_drc, (b["gds"], CELL, d / "klayout")),
                "npc": (drc.npc_check, (b["gds"], CELL, d / "npc")),
                "lvs": (_lvs, (b["gds"], d / "lvs", spice))})
    return {"spice": spice, "sub": sub, "build": b, "built": b["built"], **res}


@pytest.fixture(scope="module")
def faults(clean):
    """Each planted fault built from the same netlist, with Magic, KLayout and LVS run on it."""
    from lvf.signoff import drc

    built, jobs = {}, {}
    for f in C.FAULTS:
        if f is None:
            continue
        d = BUILD / f
        built[f] = C.build(clean["spice"], d / f"{CELL}.gds", fault=f)
        gds = built[f]["gds"]
        jobs[(f, "magic")] = (drc.magic_drc, (gds, CELL, d / "magic"))
        jobs[(f, "klayout")] = (drc.klayout_drc, (gds, CELL, d / "klayout"))
        jobs[(f, "lvs")] = (_lvs, (gds, d / "lvs", clean["spice"]))
    out = _run(jobs)
    out["build"] = built
    return out


def _read(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(CELL)


def _region(ly, top, lname):
    return kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[lname])))


def _centre(box):
    return (box.left + box.right) / 2, (box.bottom + box.top) / 2


def _gates(built, device):
    """[(row, gate box)] of every gate finger of `device` in the Built record."""
    return [(p.row, g) for p in built.groups for f, g in zip(p.group.fingers, p.gates) if f.upper() == device]


# ------------------------------------------------------------------ the clean cell signs off

def test_clean_drc_and_npc(clean):
    mg, kl, npc = clean["magic"], clean["klayout"], clean["npc"]
    print(mg.summary(), kl.summary(), npc.summary(), sep="\n")
    assert mg.completed and mg.count == 0 and mg.rules == {} and mg.markers == [], mg.summary()
    assert "drc style drc(full)" in mg.script.read_text()
    assert kl.completed and kl.count == 0 and kl.rules == {}, kl.summary()
    assert npc.count == 0 and npc.rules == {}, npc.summary()
    # the NPC check had poly contacts to look at (one row or more per gate bar)
    ly, top = _read(clean["build"]["gds"])
    pc = _region(ly, top, "licon").interacting(_region(ly, top, "poly"))
    assert pc.count() >= sum(len(p.bars) for p in clean["built"].groups)


def test_clean_lvs_sizes_and_pins(clean):
    net, res = clean["lvs"]
    sub = clean["sub"]
    print(res.summary)
    assert res.ok and res.faults == 0, res.summary
    assert res.unique and res.property_errors == [] and res.pin_errors == []
    assert res.badnets == 0 and res.badelements == 0 and res.unknown_cells == []
    assert res.pins == len(sub.ports)
    assert res.devices == (len(sub.devices), len(sub.devices))
    # the extracted cell's ports are the schematic's, in its order, none shorted to another
    assert list(net.ports) == [p.lower() for p in sub.ports]
    assert net.ports_match and net.shorted_ports == ()


def test_pins_on_met3_in_port_order(clean):
    """The 8 ports are text labels on the met3 pin datatype, in the schematic's port order, each on a pin
    box over drawn met3; no label on another pin datatype."""
    sub = clean["sub"]
    ly, top = _read(clean["build"]["gds"])
    pin_li = ly.layer(*tech.PIN["met3"])
    labels = [s for s in top.shapes(pin_li).each(kdb.Shapes.STexts)]
    assert [s.text_string for s in labels] == list(sub.ports) == list(C.PORTS)
    assert len(sub.ports) == 8
    boxes = [s.bbox() for s in top.shapes(pin_li).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons)]
    met3 = _region(ly, top, "met3")
    for s in labels:
        p = s.text.trans.disp.to_p()
        on = [b for b in boxes if b.contains(p)]
        assert on, f"label {s.text_string} has no pin box"
        assert (kdb.Region(on[0]) - met3).is_empty(), f"pin {s.text_string} is not on drawn met3"
    for name, ld in tech.PIN.items():
        if name == "met3":
            continue
        li = ly.find_layer(*ld)
        assert li is None or top.shapes(li).is_empty(), f"shapes on the {name} pin datatype"


# ------------------------------------------------------------------ placement, from the Built record

def test_every_device_placed_with_its_fingers(clean):
    sub, built = clean["sub"], clean["built"]
    fingers = collections.Counter(f.upper() for p in built.groups for f in p.group.fingers)
    assert fingers == {d.name.upper(): d.nf for d in sub.devices}
    # each finger's gate is as the netlist sizes it, and the record's gates are the GDS's
    ly, top = _read(clean["build"]["gds"])
    gates = (_region(ly, top, "diff") & _region(ly, top, "poly")).merged()
    assert gates.count() == sum(d.nf for d in sub.devices)
    for p in built.groups:
        assert len(p.gates) == len(p.group.fingers)
        for f, g in zip(p.group.fingers, p.gates):
            d = sub.device(f)
            assert (g.width(), g.height()) == (tech.dbu(d.l), tech.dbu(round(d.w / d.nf, 3))), f
            assert (kdb.Region(g) - gates).is_empty() and gates.interacting(kdb.Region(g)).count() == 1, f
            assert p.diff.contains(g.p1) and p.diff.contains(g.p2), f


@pytest.mark.parametrize("a, b, dummy", QUADS)
def test_pairs_in_common_centroid(clean, a, b, dummy):
    """Both devices of a pair have as many gate fingers and one centroid (within one grid step in x and
    y); each is in both rows of the quad, on opposite sides in the two rows; the dummy's fingers are the
    first and last of the pair's fingers in each row and nowhere between."""
    built = clean["built"]
    ga, gb, gd = _gates(built, a), _gates(built, b), _gates(built, dummy)
    assert ga and len(ga) == len(gb) == clean["sub"].device(a).nf
    ca = [sum(_centre(g)[i] for _, g in ga) / len(ga) for i in (0, 1)]
    cb = [sum(_centre(g)[i] for _, g in gb) / len(gb) for i in (0, 1)]
    print(f"{a} centroid {ca}, {b} centroid {cb} (dbu)")
    assert abs(ca[0] - cb[0]) <= G and abs(ca[1] - cb[1]) <= G, (ca, cb)
    rows_a, rows_b = {r for r, _ in ga}, {r for r, _ in gb}
    assert rows_a == rows_b and len(rows_a) == 2, (rows_a, rows_b)
    side = {}
    for r in sorted(rows_a):
        xa = sum(_centre(g)[0] for rr, g in ga if rr == r)
        xb = sum(_centre(g)[0] for rr, g in gb if rr == r)
        assert xa != xb
        side[r] = xa < xb
        seq = [n for _, n in sorted((_centre(g)[0], n) for n, gs in ((a, ga), (b, gb), (dummy, gd))
                                    for rr, g in gs if rr == r)]
        assert seq[0] == dummy and seq[-1] == dummy, (r, seq)
        assert dummy not in seq[1:-1] and set(seq[1:-1]) == {a, b}, (r, seq)
    assert len(set(side.values())) == 2, f"{a} is on the same side of {b} in both rows"


def test_stage1_rows_mirror_symmetric(clean):
    """The rows holding XM1..XM7 and XL1..XL4: every placed diffusion has its mirror image about x = 0
    in its row, holding the partner devices (PAIRS) in mirrored order; the GDS's diffusion and gates
    over those rows are mirror-symmetric too."""
    built, sub = clean["built"], clean["sub"]
    swap = {}
    for k, v in C.PAIRS.items():
        swap[k.lower()], swap[v.lower()] = v.lower(), k.lower()
    sw = lambda n: swap.get(n.lower(), n.lower())  # noqa: E731
    stage1 = [d.name.upper() for d in sub.devices if STAGE1.match(d.name)]
    assert {"XM1", "XM2", "XM7", "XL1", "XL4"} <= set(stage1)
    rws = sorted({p.row for p in built.groups if any(f.upper() in stage1 for f in p.group.fingers)})
    assert len(rws) >= 2
    flip = kdb.Trans(kdb.Trans.M90, 0, 0)
    ly, top = _read(clean["build"]["gds"])
    diff, poly = _region(ly, top, "diff"), _region(ly, top, "poly")
    for r in rws:
        here = [p for p in built.groups if p.row == r]
        assert any(p.diff.left < 0 for p in here) and any(p.diff.right > 0 for p in here)
        for p in here:
            m = p.diff.transformed(flip)
            q = [o for o in here if o.diff == m]
            assert len(q) == 1, f"row {r}: no mirror image of {p.group.fingers} at {m}"
            q = q[0]
            assert [f.lower() for f in q.group.fingers] == [sw(f) for f in reversed(p.group.fingers)], \
                (p.group.fingers, q.group.fingers)
            assert [s.lower() for s in q.group.strips] == [sw(s) for s in reversed(p.group.strips)], \
                (p.group.strips, q.group.strips)
            assert sorted(g.transformed(flip) for g in p.gates) == sorted(q.gates)
        window = kdb.Region(kdb.Box(top.bbox().left - top.bbox().right, min(p.diff.bottom for p in here),
                                    top.bbox().right - top.bbox().left, max(p.diff.top for p in here)))
        d = diff & window
        g = d & poly
        assert d.count() == len(here)
        for reg, what in ((d, "diff"), (g, "gates")):
            assert (reg ^ reg.transformed(flip)).is_empty(), f"row {r}: {what} not mirror-symmetric"


# ------------------------------------------------------------------ planted faults

def test_fault_poly_spacing(clean, faults):
    """'poly_spacing' fires poly.2 (only) in Magic and KLayout, every marker between the tail source's
    gate bar and its neighbour's, and stays LVS-clean (the stub is on the tail's own gate net)."""
    mg, kl = faults[("poly_spacing", "magic")], faults[("poly_spacing", "klayout")]
    print(mg.summary(), kl.summary(), sep="\n")
    assert mg.count > 0 and set(mg.rules) == {"poly.2"}, mg.summary()
    assert kl.count > 0 and set(kl.rules) == {"poly.2"}, kl.summary()
    b = faults["build"]["poly_spacing"]["built"]
    tail = next(p for p in b.groups if p.group.name == "tail")
    bar = tail.bars[0][2]
    left = max((p for p in b.groups if p.row == tail.row and p.diff.right < tail.diff.left),
               key=lambda p: p.diff.right)
    zone = kdb.Box(left.bars[0][2].right, bar.bottom, bar.left, bar.top).enlarged(0, tech.rule("poly.2"))
    for r in (mg, kl):
        assert len(r.markers) == r.count
        for _rule, box in r.markers:
            x0, y0, x1, y1 = (round(v / tech.DBU_UM) for v in box)
            assert zone.contains(kdb.Point(x0, y0)) and zone.contains(kdb.Point(x1, y1)), (box, zone)
    _, res = faults[("poly_spacing", "lvs")]
    assert res.ok and res.faults == 0, res.summary


def _devices(spice_text):
    """(model, d, g, s) of every device of an extracted netlist."""
    out = []
    for line in spice_text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and tok[5].startswith("sky130_fd_pr__"):
            out.append((tok[5], tok[1].lower(), tok[2].lower(), tok[3].lower()))
    return out


def _floating(n):
    return "#" in n       # a node Magic named itself: no label, so no net of the schematic


@pytest.mark.parametrize("fault", ["short", "open", "reset_open"])
def test_fault_fails_lvs(clean, faults, fault):
    """'short', 'open' and 'reset_open' are DRC-clean (only LVS sees them) and fail LVS, each in the way
    it was planted."""
    mg, kl = faults[(fault, "magic")], faults[(fault, "klayout")]
    assert mg.count == 0 and kl.count == 0, f"{mg.summary()} / {kl.summary()}"
    net, res = faults[(fault, "lvs")]
    print(res.summary)
    assert not res.ok and res.faults >= 1 and "do not match" in res.summary, res.summary
    devs = _devices(net.read_text())
    ref = _devices(clean["lvs"][0].read_text())
    nodes = {n for d in devs for n in d[1:]}
    assert {"x1", "x2"} <= {n for d in ref for n in d[1:]}
    nf = "sky130_fd_pr__nfet_01v8_lvt"
    if fault == "short":
        assert not {"x1", "x2"} <= nodes            # x1 and x2 are one net
    elif fault == "open":
        # each latch device (gate x2 with x1 on one side, gate x1 with x2) keeps fingers on tb (row N4)
        # and has fingers whose other side is cut off tb (row N5)
        for g, o in (("x2", "x1"), ("x1", "x2")):
            latch = [{d[1], d[3]} - {o} for d in devs if d[0] == nf and d[2] == g and o in (d[1], d[3])]
            assert {"tb"} in latch, (g, latch)
            assert any(s and all(_floating(n) for n in s) for s in latch), (g, latch)
    else:
        # the reset switch is drawn, but no device joins x1 and x2 any more: its S/D float
        sch = clean["sub"]
        between = [d for d in sch.devices if {n.lower() for n in (d.nodes[0], d.nodes[2])} == {"x1", "x2"}]
        assert sorted(d.name.upper() for d in between) == sorted(C.RESET_SWITCH)
        assert not [d for d in devs if {d[1], d[3]} == {"x1", "x2"}]
        for dev in between:
            gate = dev.nodes[1].lower()
            drawn = [d for d in devs if d[0] == dev.model and d[2] == gate and _floating(d[1]) and _floating(d[3])]
            assert drawn, f"{dev.name} is not drawn with floating S/D"


# ------------------------------------------------------------------ refusals (no tools run)

def test_other_nf_of_xm4_refused(clean, tmp_path):
    """A netlist whose XM4 has another nf (same finger width) is refused by check_floorplan, naming XM4,
    and build() writes no GDS."""
    d = clean["sub"].device("XM4")
    nf = d.nf + 2
    text = clean["spice"].read_text()
    lines = text.splitlines()
    i = next(k for k, ln in enumerate(lines) if ln.split() and ln.split()[0].upper() == "XM4")
    ln = re.sub(r"\bnf=\S+", f"nf={nf}", lines[i], flags=re.I)
    lines[i] = re.sub(r"\bW=\S+", f"W={d.w / d.nf * nf:g}", ln, flags=re.I)
    new = "\n".join(lines) + "\n"
    assert new != text
    sub = netlist.parse_subckt(new, CELL)
    assert sub.device("XM4").nf == nf and sub.device("XM4").w / nf == pytest.approx(d.w / d.nf)
    fp = C.floorplan()
    placed = sum(f.upper() == "XM4" for r in fp.rows if isinstance(r, rows.Row) for g in r.groups for f in g.fingers)
    assert placed == d.nf
    assert rows.check_floorplan(fp, clean["sub"])          # the schematic's own netlist passes
    with pytest.raises(LvfError, match=rf"XM4 has nf={nf} in the schematic and {placed} finger"):
        rows.check_floorplan(fp, sub)
    path = tmp_path / "comparator_xm4.spice"
    path.write_text(new)
    gds = tmp_path / "xm4.gds"
    with pytest.raises(LvfError, match="XM4"):
        C.build(path, gds)
    assert not gds.exists()


def test_unknown_fault_refused(clean, tmp_path):
    with pytest.raises(LvfError, match="unknown fault 'bridge'") as e:
        C.draw(tech.new_layout(), clean["sub"], fault="bridge")
    assert all(f in str(e.value) for f in C.FAULTS if f)
    gds = tmp_path / "bridge.gds"
    with pytest.raises(LvfError, match="unknown fault"):
        C.build(clean["spice"], gds, fault="bridge")
    assert not gds.exists()


# ------------------------------------------------------------------ rendering

def test_render_png(clean):
    import klayout.lay as lay

    from lvf.layout import render

    out = BUILD / "comparator.png"
    if out.exists():
        out.unlink()
    p = render.png(clean["build"]["gds"], CELL, out, width=640)
    img = lay.PixelBuffer.read_png(p)
    assert img.width() == 640
    _, top = _read(clean["build"]["gds"])
    bb = top.bbox()
    # height from the cell's aspect ratio (the margins are the same fraction on both sides)
    assert img.height() / img.width() == pytest.approx(bb.height() / bb.width(), rel=0.1)
    px = collections.Counter(img.pixel(x, y) & 0xffffff for x in range(img.width()) for y in range(img.height()))
    # the solid fills of the device layers and the met2 dots are drawn, on a white background
    assert px.most_common(1)[0][0] == 0xffffff
    fills = {name: fill for name, fill, _frame, dither, _t in render._STYLE if name in ("diff", "poly", "met2")}
    assert all(px[f] > 0 for f in fills.values()), {n: px[f] for n, f in fills.items()}
    with pytest.raises(LvfError):
        render.png(clean["build"]["gds"], "nosuchcell", BUILD / "x.png")


# ------------------------------------------------------------------ the matched-pair layout check

def _check(gds, spice):
    from lvf.layout import matching

    return matching.check(gds, SCH, spice, CELL)


def _gate_strip(ly, top, x, y):
    """The poly box of the finger whose gate centre is (x, y) (the finger's own strip, L wide)."""
    hits = [s for s in top.shapes(ly.layer(*tech.LAYERS["poly"])).each()
            if s.is_box() and s.box.contains(kdb.Point(x, y)) and s.box.height() > s.box.width()]
    assert len(hits) == 1, hits
    return hits[0]


def _moved(gds, out, moves):
    """A copy of the flat layout `gds` with the gate strips at the points of `moves` shifted by dx."""
    ly, top = _read(gds)
    for (x, y), dx in moves:
        _gate_strip(ly, top, x, y).transform(kdb.Trans(dx, 0))
    out.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(out))
    return out


def _fingers_of(gds, spice, *names):
    from lvf.layout import matching

    f = matching.fingers(gds)
    who = matching.assign(f, netlist.read_subckt(spice, CELL))
    return {n: [(f[i].x, f[i].y) for i, d in sorted(who.items()) if d == n] for n in names}


def test_the_input_pair_passes_the_matched_pair_check(clean):
    """The schematic marks XM1/XM2 as the pair 'in' with the dummy XDI; the check finds their fingers
    in the layout alone (KLayout's extraction, named by the layout's labels) and passes them: units,
    centroids, orientation, neighbours, dummies."""
    pairs = _check(clean["build"]["gds"], clean["spice"])
    assert [(p.group, p.a, p.b, p.dummies) for p in pairs] == [("in", "XM1", "XM2", ("XDI",))]
    assert all(p.ok for p in pairs), [p.problems for p in pairs]
    f = _fingers_of(clean["build"]["gds"], clean["spice"], "XM1", "XM2", "XDI")
    assert [len(f[n]) for n in ("XM1", "XM2", "XDI")] == [4, 4, 4]
    # the same gates the generator's record has (a second reading of the extraction)
    for n in ("XM1", "XM2"):
        assert sorted(f[n]) == sorted((round(_centre(g)[0]), round(_centre(g)[1])) for _, g in _gates(clean["built"], n))


def test_one_unit_moved_by_one_grid_step_fails_the_check(clean):
    """Just past the limit: one XM1 finger moved by one grid step (5 nm) fails on its centroid; one
    finger of each device moved by the same step passes (the centroids still coincide)."""
    gds = clean["build"]["gds"]
    f = _fingers_of(gds, clean["spice"], "XM1", "XM2")
    one = _moved(gds, BUILD / "matching" / "one.gds", [(f["XM1"][0], G)])
    pairs = _check(one, clean["spice"])
    assert not pairs[0].ok and any("centroids apart in x" in p for p in pairs[0].problems), pairs[0].problems
    both = _moved(gds, BUILD / "matching" / "both.gds", [(f["XM1"][0], G), (f["XM2"][0], G)])
    assert _check(both, clean["spice"])[0].ok


def test_a_missing_finger_or_bad_marks_are_named(clean, tmp_path):
    """A layout without one of XM2's gates is reported by count (its strips merge, so the pair's nets are
    no longer the schematic's); a schematic whose pair marks one
    device, or marks a dummy for no pair, is refused in one line."""
    from lvf.layout import matching

    gds = clean["build"]["gds"]
    f = _fingers_of(gds, clean["spice"], "XM2")
    ly, top = _read(gds)
    _gate_strip(ly, top, *f["XM2"][0]).delete()
    ly.write(str(tmp_path / "missing.gds"))
    p = _check(tmp_path / "missing.gds", clean["spice"])[0]
    # without that gate its two strips (ta, d2) are one diffusion: one net, so no finger of the pair is
    # either device's any more, and the check says so by count
    assert p.problems == [f"{n}: 0 fingers found in the layout, the schematic has nf=4" for n in ("XM1", "XM2")]
    text = SCH.read_text()
    for bad, why in ((text.replace("{name=M2\nmatch=in\n", "{name=M2\n"), "marks 1 devices"),
                     (text.replace("dummy=in", "dummy=latch"), "no matched pair names")):
        sch = tmp_path / "comparator.sch"
        sch.write_text(bad)
        with pytest.raises(LvfError, match=why):
            matching.check(gds, sch, clean["spice"], CELL)


def test_planted_broken_common_centroid(clean, faults):
    """The brief's planted fault: the input pair's cross-coupled quad broken into a plain pair (all of
    XM1 in one row, all of XM2 in the other; the same devices, dummies and nets). Magic, KLayout and
    LVS stay clean; the matched-pair check alone fails, on the centroids in y."""
    mg, kl = faults[("cc_broken", "magic")], faults[("cc_broken", "klayout")]
    assert mg.count == 0 and kl.count == 0, f"{mg.summary()} / {kl.summary()}"
    _, res = faults[("cc_broken", "lvs")]
    assert res.ok and res.faults == 0, res.summary
    p = _check(faults["build"]["cc_broken"]["gds"], clean["spice"])[0]
    assert not p.ok and any("centroids apart in y" in q for q in p.problems), p.problems
