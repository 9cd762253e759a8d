"""The project's primitives pass Magic drc(full), the kit's KLayout mr deck and the NPC check, and the
checks catch planted faults: a poly spacing cut, a poly licon without NPC, an n-tap without contacts
(drc(full) only), and refused sizes. Finger rows (finger_row: one diffusion, a gate bar per run) of both
kinds and gate sides are clean too, named from their sizes and runs, and refused just past the limits.
Every rule value of tech.RULES is read back from the kit's files.

Run output goes to build/test_prims/ (git-ignored).
"""
from pathlib import Path

import klayout.db as kdb
import pytest

from lvf import kit
from lvf.errors import KitError, LvfError
from lvf.layout import prims, tech
from lvf.signoff import drc

BUILD = Path(__file__).resolve().parents[1] / "build" / "test_prims"

# (W total, L, nf, met1, gate_side): W 0.42 .. 4 um, L 0.35 .. 1 um, nf 1 .. 4
SIZES = [
    (0.42, 0.35, 1, False, "top"),
    (1.0, 0.35, 2, True, "top"),
    (1.26, 0.35, 3, False, "bottom"),
    (2.0, 0.5, 2, True, "bottom"),
    (0.84, 0.6, 2, False, "top"),
    (4.0, 1.0, 4, True, "top"),
    (1.5, 0.35, 1, True, "top"),
]
GAP = 1000        # dbu between device boxes in a row
POLY_CUT = 200    # dbu: the planted poly spacing, below poly.2 (0.21 um)


@pytest.fixture(scope="module")
def kitfiles():
    """The kit decks and tools the checks need; without them the tests fail with 'nokit: ...'."""
    try:
        return {"rc": kit.magic_rc(), "deck": kit.klayout_mr_deck(), "tech": kit.magic_tech(),
                "full": kit.klayout_full_deck(), "magic": kit.tool("magic"), "klayout": kit.tool("klayout")}
    except KitError as e:
        msg = str(e)
    pytest.fail(msg, pytrace=False)


def _row(top, devs, y0):
    """Place devices left to right with their diffusion bottoms at y0; returns placed ports and x extent."""
    x, placed = 0, []
    for d in devs:
        bb = d.cell.bbox()
        ports = prims.place(top, d, kdb.Trans(x - bb.left, y0))
        placed.append((d, ports, kdb.Trans(x - bb.left, y0)))
        x += bb.width() + GAP
    return placed, x - GAP


def _series_stack(top, x0, y0, gap):
    """nfet_lvt pair in series, W 1 um, L 0.35 um: outer S/D contacted, the shared node between the
    gates uncontacted, so the gate spacing is limited by poly.2 alone."""
    ly = top.layout()
    L = lambda n: tech.layer(ly, n)  # noqa: E731
    lg, w = tech.rule("poly.1b"), 1000
    sd = tech.rule("licon.5c") + tech.rule("licon.1") + tech.rule("licon.11")
    g1 = kdb.Box(x0 + sd, y0, x0 + sd + lg, y0 + w)
    g2 = kdb.Box(g1.right + gap, y0, g1.right + gap + lg, y0 + w)
    diff = kdb.Box(x0, y0, g2.right + sd, y0 + w)
    top.shapes(L("diff")).insert(diff)
    for g in (g1, g2):
        top.shapes(L("poly")).insert(g.enlarged(0, tech.rule("poly.8")))
    for x in (x0 + tech.rule("licon.5c"), g2.right + tech.rule("licon.11")):
        top.shapes(L("li1")).insert(kdb.Box(x, y0 - 5, x + 170, y0 + w + 5))
        for y in (75, 415, 755):       # three licons, li.5 = 0.08 at both ends of the li strip
            top.shapes(L("licon")).insert(kdb.Box(x, y0 + y, x + 170, y0 + y + 170))
    top.shapes(L("nsdm")).insert(diff.enlarged(tech.rule("nsd.5a"), tech.rule("nsd.5a")))
    top.shapes(L("lvtn")).insert(diff.enlarged(tech.rule("lvtn.4b"), tech.rule("lvtn.4b")))
    return diff.enlarged(0, tech.rule("poly.8"))


def build(fault=None):
    """The test array: an nfet row over a p-tap strip, a pfet row in one nwell under an n-tap strip,
    contact/via stacks with pins, and a hand-drawn series stack. fault='poly' draws the stack's
    gates POLY_CUT apart; fault='npc' removes the NPC of the one stand-alone poly contact."""
    ly = tech.new_layout()
    name = "test_prims" + (f"_{fault}" if fault else "")
    top = ly.create_cell(name)
    L = lambda n: tech.layer(ly, n)  # noqa: E731

    nfets = [prims.nfet(ly, w, l, nf, met1=m, gate_side=g) for (w, l, nf, m, g) in SIZES]
    pfets = [prims.pfet(ly, w, l, nf, met1=m, gate_side=g) for (w, l, nf, m, g) in SIZES]

    # nfet row with diffusions at y = 0, p-tap strip below
    nrow, width = _row(top, nfets, 0)
    n_bottom = min(d.cell.bbox().bottom for d in nfets)
    n_top = max(d.cell.bbox().top for d in nfets)
    tap_len = width - width % tech.GRID
    ptap = prims.ptap(ly, tech.um(tap_len), met1=True)
    ptap_y = n_bottom - 600 - ptap.cell.bbox().top
    ptap_ports = prims.place(top, ptap, kdb.Trans(0, ptap_y))

    # pfet row inside one nwell, n-tap strip above it
    nw_bottom = n_top + 1500
    _, pwidth = _row(top, pfets, nw_bottom + 1000)
    p_top = nw_bottom + 1000 + max(d.cell.bbox().top for d in pfets)
    ntap = prims.ntap(ly, tech.um(tap_len), met1=True)
    ntap_y = p_top + 600 - ntap.cell.bbox().bottom
    ntap_ports = prims.place(top, ntap, kdb.Trans(0, ntap_y))
    top.shapes(L("nwell")).insert(kdb.Box(-1000, nw_bottom, max(width, pwidth) + 1000,
                                          ntap_y + ntap.cell.bbox().top + 500))

    # contacts and via stacks in a strip under the p-tap
    y = ptap_y - 2500
    stacks = {}
    stacks["li1-met1"] = prims.via_stack(top, kdb.Box(0, y, 500, y + 500), "li1", "met1")
    stacks["met1-met2"] = prims.via_stack(top, kdb.Box(1500, y, 1760, y + 320), "met1", "met2")
    stacks["li1-met3"] = prims.via_stack(top, kdb.Box(3000, y, 4000, y + 1000), "li1", "met3")
    stacks["met2-met3"] = prims.via_stack(top, kdb.Box(5000, y, 5330, y + 370), "met2", "met3")
    pad = kdb.Box(7000, y, 7270, y + 330)
    top.shapes(L("poly")).insert(pad)
    stacks["poly"] = prims.contact(top, pad, "poly")
    dbox = kdb.Box(9000, y, 9500, y + 600)
    top.shapes(L("diff")).insert(dbox)
    top.shapes(L("nsdm")).insert(dbox.enlarged(tech.rule("nsd.5a"), tech.rule("nsd.5a")))
    stacks["diff"] = prims.contact(top, dbox, "diff")
    tbox = kdb.Box(13500, y, 13910, y + 290)
    top.shapes(L("tap")).insert(tbox)
    top.shapes(L("psdm")).insert(tbox.enlarged(tech.rule("psd.5a"), tech.rule("psd.5a")))
    stacks["tap"] = prims.contact(top, tbox, "tap")

    # pins: a met1 gate, the li1 substrate tap, the met1 n-tap, a met3 stack top
    _, ports0, _ = nrow[1]
    prims.pin(top, "met1", ports0["g"][1][1], "G1")
    prims.pin(top, "li1", ptap_ports["b"][0][1], "VSUB")
    prims.pin(top, "met1", ntap_ports["b"][1][1], "VPWR")
    prims.pin(top, "met3", stacks["li1-met3"]["met3"], "OUT")

    # a two-gate series stack drawn by hand: gates poly.2 apart in the clean array, POLY_CUT apart
    # in the 'poly' fault
    stack = _series_stack(top, 11000, y, POLY_CUT if fault == "poly" else tech.rule("poly.2"))
    if fault == "npc":
        shapes = top.shapes(L("npc"))
        victims = [s for s in shapes.each() if s.box == stacks["poly"]["npc"]]
        assert len(victims) == 1
        shapes.erase(victims[0])

    gds = prims.write_flat_gds(top, BUILD / f"{name}.gds")
    return {"gds": gds, "cell": name, "nfets": nfets, "pfets": pfets, "stacks": stacks, "stack": stack}


def _inside(marker_box_um, box_dbu):
    x0, y0, x1, y1 = (round(v / tech.DBU_UM) for v in marker_box_um)
    return box_dbu.contains(kdb.Point(x0, y0)) and box_dbu.contains(kdb.Point(x1, y1))


@pytest.fixture(scope="module")
def array():
    return build()


@pytest.fixture(scope="module")
def clean(kitfiles, array):
    return array


# ------------------------------------------------------------------ sign-off of the clean array

def test_clean_array_magic_drc_full(clean):
    r = drc.magic_drc(clean["gds"], clean["cell"], BUILD / "magic_clean")
    assert r.ok, r.summary()
    assert r.count == 0 and r.rules == {}
    assert Path(r.script).is_file() and Path(r.report).is_file()
    assert "drc style drc(full)" in Path(r.script).read_text()


def test_clean_array_klayout_mr_deck(clean):
    r = drc.klayout_drc(clean["gds"], clean["cell"], BUILD / "klayout_clean")
    assert r.ok, r.summary()
    assert r.count == 0
    assert Path(r.report).is_file()


def test_clean_array_npc(array):
    r = drc.npc_check(array["gds"], array["cell"], BUILD / "npc_clean")
    assert r.ok, r.summary()
    # the array really has poly licons to check: one row per device and the stand-alone contact
    ly = kdb.Layout()
    ly.read(array["gds"])
    top = ly.cell(array["cell"])
    licon = kdb.Region(top.begin_shapes_rec(ly.find_layer(66, 44)))
    poly = kdb.Region(top.begin_shapes_rec(ly.find_layer(66, 20)))
    assert licon.overlapping(poly).count() >= 2 * len(SIZES) + 1


def test_gds_is_flat_and_holds_the_devices(array):
    ly = kdb.Layout()
    ly.read(array["gds"])
    assert [c.name for c in ly.top_cells()] == [array["cell"]]
    assert ly.cells() == 1
    top = ly.cell(array["cell"])
    diff = kdb.Region(top.begin_shapes_rec(ly.find_layer(65, 20)))
    poly = kdb.Region(top.begin_shapes_rec(ly.find_layer(66, 20)))
    gates = diff & poly
    assert gates.count() == 2 * sum(nf for (_, _, nf, _, _) in SIZES) + 2    # + the series stack
    texts = {t.text_string for t in top.shapes(ly.find_layer(68, 16)).each() if t.is_text()}
    assert texts == {"G1", "VPWR"}


# ------------------------------------------------------------------ primitives' own promises

def test_device_names_ports_and_geometry(array):
    for d, (w, l, nf, m, g) in zip(array["nfets"], SIZES):
        ly = d.cell.layout()
        assert len([b for (ln, b) in d.ports["s"] + d.ports["d"] if ln == "li1"]) == nf + 1
        assert len(d.geom["gates"]) == nf
        assert all(gb.width() == tech.dbu(l) and gb.height() == tech.dbu(w) // nf for gb in d.geom["gates"])
        layers_expected = {"li1", "met1"} if m else {"li1"}
        for role in ("g", "s", "d"):
            assert {ln for (ln, _) in d.ports[role]} == layers_expected
            for ln, box in d.ports[role]:
                drawn = kdb.Region(d.cell.begin_shapes_rec(tech.layer(ly, ln)))
                assert (kdb.Region(box) - drawn).is_empty(), (d.name, role, ln, box)
        # gate contact on the requested side of the diffusion
        diff, bar = d.geom["diff"], d.geom["poly_bar"]
        assert (bar.bottom > diff.top) if g == "top" else (bar.top < diff.bottom)
    # names built from the sizes, and the same sizes give the same cell, not a second one
    assert [d.name for d in array["nfets"][:2]] == ["nfet_lvt_w0p42_l0p35_nf1", "nfet_lvt_w1p00_l0p35_nf2_m1"]
    assert array["pfets"][3].name == "pfet_lvt_w2p00_l0p50_nf2_m1_gb"
    ly = array["nfets"][0].cell.layout()
    w, l, nf, m, g = SIZES[1]
    again = prims.nfet(ly, w, l, nf, met1=m, gate_side=g)
    assert again.cell.cell_index() == array["nfets"][1].cell.cell_index()
    assert again.ports == array["nfets"][1].ports


# ------------------------------------------------------------------ planted faults

def test_poly_spacing_cut_is_caught(kitfiles):
    bad = build("poly")
    rm = drc.magic_drc(bad["gds"], bad["cell"], BUILD / "magic_poly")
    rk = drc.klayout_drc(bad["gds"], bad["cell"], BUILD / "klayout_poly")
    assert not rm.ok and rm.count > 0
    assert not rk.ok and rk.count > 0
    assert set(rm.rules) == {"poly.2"}, rm.summary()
    assert set(rk.rules) == {"poly.2"}, rk.summary()
    assert "0.21" in rm.messages["poly.2"] and "0.21" in rk.messages["poly.2"]
    # every marker sits between the two gates of the planted stack
    for r in (rm, rk):
        assert len(r.markers) == r.count
        assert all(_inside(b, bad["stack"]) for (_, b) in r.markers), r.markers


def _pfet_and_ntap(contacted):
    """A pfet in an nwell with a 1 um n-tap strip 0.6 um above it. contacted=False leaves out the tap's
    licons and li1 (tap, nsdm and nwell stay as drawn): an nwell whose tap has no contact."""
    ly = tech.new_layout()
    name = "pfet_ntap" + ("" if contacted else "_open")
    top = ly.create_cell(name)
    p = prims.pfet(ly, 1.0, 0.35)
    prims.place(top, p)
    t = prims.ntap(ly, 1.0)
    trans = kdb.Trans(0, p.cell.bbox().top + 600 - t.cell.bbox().bottom)
    if contacted:
        prims.place(top, t, trans)
    else:
        kept = {"tap", "nsdm", "nwell"}
        drawn = {n for n in tech.LAYERS if not t.cell.shapes(tech.layer(ly, n)).is_empty()}
        assert drawn == kept | {"licon", "li1"}
        for n in kept:
            top.shapes(tech.layer(ly, n)).insert(t.cell.shapes(tech.layer(ly, n)), trans)
    nwell = top.bbox().enlarged(500, 500)
    top.shapes(tech.layer(ly, "nwell")).insert(nwell)
    gds = prims.write_flat_gds(top, BUILD / f"{name}.gds")
    return {"gds": gds, "cell": name, "diff": p.geom["diff"], "nwell": nwell}


def test_uncontacted_ntap_is_caught_by_drc_full_only(kitfiles):
    bad = _pfet_and_ntap(contacted=False)
    full = drc.magic_drc(bad["gds"], bad["cell"], BUILD / "magic_ntap_full")        # the project's style
    fast = drc.magic_drc(bad["gds"], bad["cell"], BUILD / "magic_ntap_fast", style="drc(fast)")
    assert drc.MAGIC_STYLE == "drc(full)"
    assert "style drc(full)" in Path(full.report).read_text()
    assert "style drc(fast)" in Path(fast.report).read_text()
    # drc(full): the nwell has no contacted tap (nwell.4), so both p+ S/D regions are out of reach (LU.3)
    assert full.rules == {"nwell.4": 1, "LU.3": 2}, full.summary()
    assert all(_inside(b, bad["diff"]) for (r, b) in full.markers if r == "LU.3"), full.markers
    assert [_inside(b, bad["nwell"]) for (r, b) in full.markers if r == "nwell.4"] == [True]
    # drc(fast) sees nothing wrong: the layout needs the full style
    assert fast.ok and fast.count == 0, fast.summary()
    # and with its contacts the same layout is clean in drc(full)
    good = _pfet_and_ntap(contacted=True)
    r = drc.magic_drc(good["gds"], good["cell"], BUILD / "magic_ntap_good")
    assert r.ok, r.summary()


@pytest.mark.parametrize("style", ["drc(routing)", "drc(bogus)", "full", "", None])
def test_magic_drc_refuses_other_styles(style, tmp_path):
    with pytest.raises(LvfError, match="style"):
        drc.magic_drc(tmp_path / "none.gds", "none", tmp_path / "run", style=style)
    assert not (tmp_path / "run").exists()      # refused before anything ran


def test_poly_licon_without_npc_counts_one():
    bad = build("npc")
    r = drc.npc_check(bad["gds"], bad["cell"], BUILD / "npc_fault")
    assert not r.ok
    assert r.count == 1 and r.rules == {"licon.15": 1}
    assert len(Path(r.report).read_text().splitlines()) == 2   # header + one box
    assert _inside(r.markers[0][1], bad["stacks"]["poly"]["li1"])


def test_npc_too_small_enclosure_is_caught(tmp_path):
    ly = tech.new_layout()
    top = ly.create_cell("npc_short")
    pad = kdb.Box(0, 0, 270, 330)
    top.shapes(tech.layer(ly, "poly")).insert(pad)
    out = prims.contact(top, pad, "poly")
    shapes = top.shapes(tech.layer(ly, "npc"))
    shapes.erase(next(iter(shapes.each())))
    shapes.insert(out["npc"].enlarged(-5, 0))      # 0.095 um on two sides: below licon.15
    gds = prims.write_flat_gds(top, BUILD / "npc_short.gds")
    assert drc.npc_check(gds, "npc_short").count == 1


@pytest.mark.parametrize("call, why", [
    (lambda ly: prims.nfet(ly, 0.40, 0.35), "below the minimum"),          # W < difftap.2
    (lambda ly: prims.pfet(ly, 1.0, 0.30), "below the minimum"),           # L < poly.1b
    (lambda ly: prims.nfet(ly, 0.415, 0.35), "below the minimum"),         # W one grid step short
    (lambda ly: prims.pfet(ly, 0.415, 0.35), "below the minimum"),
    (lambda ly: prims.nfet(ly, 0.83, 0.35, nf=2), "below the minimum"),    # 0.415 um fingers
    (lambda ly: prims.pfet(ly, 1.245, 0.35, nf=3), "below the minimum"),
    (lambda ly: prims.nfet(ly, 1.0, 0.345), "below the minimum"),          # L one grid step short
    (lambda ly: prims.pfet(ly, 1.0, 0.345), "below the minimum"),
    (lambda ly: prims.nfet(ly, 1.0, 0.352), "grid"),                       # L off grid
    (lambda ly: prims.pfet(ly, 1.0, 0.35, nf=3), "grid"),                  # W/nf off grid
    (lambda ly: prims.nfet(ly, 0.84, 0.35, nf=3), "below the minimum"),    # 0.28 um fingers
    (lambda ly: prims.nfet(ly, 1.0, 0.35, nf=0), "nf"),
    (lambda ly: prims.ptap(ly, 0.30), "minimum"),
    (lambda ly: prims.ntap(ly, 1.0025), "grid"),
])
def test_refused_sizes(call, why):
    ly = tech.new_layout()
    with pytest.raises(ValueError, match=why):
        call(ly)
    assert ly.cells() == 0     # refused, not clamped into a cell


@pytest.mark.parametrize("make", [prims.nfet, prims.pfet])
@pytest.mark.parametrize("w, l, nf", [(0.42, 0.35, 1), (0.84, 0.35, 2), (1.26, 0.35, 3)])
def test_sizes_at_the_minimum_are_drawn(make, w, l, nf):
    ly = tech.new_layout()
    d = make(ly, w, l, nf)
    assert d.geom["finger_w"] == 420 == tech.rule("difftap.2")
    assert [(g.width(), g.height()) for g in d.geom["gates"]] == [(350, 420)] * nf


def test_stack_refuses_small_box():
    ly = tech.new_layout()
    top = ly.create_cell("t")
    with pytest.raises(ValueError):
        prims.via_stack(top, kdb.Box(0, 0, 250, 250), "met1", "met2")   # via + enclosure needs 0.26
    with pytest.raises(ValueError):
        prims.via_stack(top, kdb.Box(0, 0, 300, 400), "li1", "met3")    # via2 + met3.4 needs 0.33
    with pytest.raises(ValueError):
        prims.contact(top, kdb.Box(0, 0, 240, 400), "diff")             # licon + 2 x licon.5a = 0.25
    assert top.is_empty()                                                # nothing half-drawn
    out = prims.via_stack(top, kdb.Box(0, 0, 260, 320), "met1", "met2")
    assert out["met2"] == kdb.Box(0, 0, 260, 320)
    assert out["met1"].area() >= tech.rule("met1.6")


def test_dbu_refuses_off_grid():
    assert tech.dbu(0.35) == 350 and tech.dbu(15) == 15000 and tech.dbu(-0.005) == -5
    for bad in (0.0025, 0.351, 1e-4, float("nan"), "0.35", True):
        with pytest.raises(ValueError):
            tech.dbu(bad)
    assert tech.rule("poly.2") == 210 and tech.rule("li.6") == 56100


# ------------------------------------------------------------------ finger rows (one diffusion, several devices)

# (finger width, L, runs, gate side): one to four runs, runs of one to four fingers, W/nf 0.42 .. 2 um
FROWS = [
    (0.42, 0.35, (1,), "top"),
    (0.5, 0.35, (1, 2, 1), "top"),
    (1.0, 0.5, (2, 2), "bottom"),
    (0.42, 0.35, (1, 1, 1, 1), "bottom"),
    (2.0, 1.0, (3, 1), "top"),
    (0.84, 0.35, (4,), "bottom"),
]


def build_finger_rows():
    """nfet finger rows over a p-tap strip, pfet finger rows in one nwell under an n-tap strip (as build()
    places the devices); every row of FROWS in both kinds."""
    ly = tech.new_layout()
    name = "test_finger_rows"
    top = ly.create_cell(name)
    nrows = [prims.finger_row(ly, "nfet", wf, l, runs, side) for (wf, l, runs, side) in FROWS]
    prows = [prims.finger_row(ly, "pfet", wf, l, runs, side) for (wf, l, runs, side) in FROWS]
    _, width = _row(top, nrows, 0)
    tap_len = width - width % tech.GRID
    ptap = prims.ptap(ly, tech.um(tap_len), met1=True)
    prims.place(top, ptap, kdb.Trans(0, min(d.cell.bbox().bottom for d in nrows) - 600 - ptap.cell.bbox().top))
    nw_bottom = max(d.cell.bbox().top for d in nrows) + 1500
    _, pwidth = _row(top, prows, nw_bottom + 1000)
    p_top = nw_bottom + 1000 + max(d.cell.bbox().top for d in prows)
    ntap = prims.ntap(ly, tech.um(tap_len), met1=True)
    ntap_y = p_top + 600 - ntap.cell.bbox().bottom
    prims.place(top, ntap, kdb.Trans(0, ntap_y))
    top.shapes(tech.layer(ly, "nwell")).insert(kdb.Box(-1000, nw_bottom, max(width, pwidth) + 1000,
                                                       ntap_y + ntap.cell.bbox().top + 500))
    gds = prims.write_flat_gds(top, BUILD / f"{name}.gds")
    return {"gds": gds, "cell": name, "nfet": nrows, "pfet": prows, "layout": ly}


@pytest.fixture(scope="module")
def finger_rows():
    return build_finger_rows()


def test_finger_rows_drc_clean(kitfiles, finger_rows):
    fr = finger_rows
    for r in (drc.magic_drc(fr["gds"], fr["cell"], BUILD / "magic_finger_rows"),
              drc.klayout_drc(fr["gds"], fr["cell"], BUILD / "klayout_finger_rows"),
              drc.npc_check(fr["gds"], fr["cell"], BUILD / "npc_finger_rows")):
        assert r.ok and r.count == 0 and r.rules == {}, r.summary()
    # every finger of every row is in the GDS as a gate (diff under poly)
    ly = kdb.Layout()
    ly.read(fr["gds"])
    top = ly.cell(fr["cell"])
    gates = (kdb.Region(top.begin_shapes_rec(ly.find_layer(65, 20))) &
             kdb.Region(top.begin_shapes_rec(ly.find_layer(66, 20)))).merged()
    assert gates.count() == 2 * sum(sum(runs) for (_, _, runs, _) in FROWS)


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_finger_row_ports_and_geometry(finger_rows, kind):
    """One S/D strip more than fingers, one gate bar per run over exactly its run's gates, on the asked
    side; every port box lies on drawn shapes of its layer; the diffusion is finger_row_width wide."""
    for d, (wf, l, runs, side) in zip(finger_rows[kind], FROWS):
        ly = d.cell.layout()
        nf = sum(runs)
        gates, diff = d.geom["gates"], d.geom["diff"]
        assert len(gates) == nf and len(d.ports["strips"]) == nf + 1 and len(d.ports["bars"]) == len(runs)
        assert all((g.width(), g.height()) == (tech.dbu(l), tech.dbu(wf)) for g in gates)
        assert diff == kdb.Box(0, 0, prims.finger_row_width(nf, l), tech.dbu(wf))
        assert (d.params["kind"], d.params["runs"], d.params["gate_side"]) == (kind, runs, side)
        assert (d.params["wf"], d.params["l"]) == (pytest.approx(wf), pytest.approx(l))
        i0 = 0
        for n, (li, m1, poly) in zip(runs, d.ports["bars"]):
            assert (poly.left, poly.right) == (gates[i0].left, gates[i0 + n - 1].right)
            assert (poly.bottom > diff.top) if side == "top" else (poly.top < diff.bottom)
            i0 += n
        strips = d.ports["strips"]
        # gate j lies between S/D strips j and j + 1
        assert all(strips[j][0].right <= g.left and g.right <= strips[j + 1][0].left for j, g in enumerate(gates))
        for lname, boxes in (("li1", [s[0] for s in strips] + [b[0] for b in d.ports["bars"]]),
                             ("met1", [s[1] for s in strips] + [b[1] for b in d.ports["bars"]]),
                             ("poly", [b[2] for b in d.ports["bars"]])):
            drawn = kdb.Region(d.cell.begin_shapes_rec(tech.layer(ly, lname)))
            for b in boxes:
                assert (kdb.Region(b) - drawn).is_empty(), (d.name, lname, b)
        # neighbouring runs' poly bars are apart: each run's gate net is its own
        polys = kdb.Region(d.cell.begin_shapes_rec(tech.layer(ly, "poly"))).merged()
        assert polys.count() == len(runs)


def test_finger_row_names():
    ly = tech.new_layout()
    a = prims.finger_row(ly, "nfet", 0.5, 0.35, [1, 2, 1])
    assert a.name == "nfet_lvt_w0p50_l0p35_r1-2-1"
    assert prims.finger_row(ly, "pfet", 1.0, 0.5, (2, 2), "bottom").name == "pfet_lvt_w1p00_l0p50_r2-2_gb"
    assert prims.finger_row(ly, "nfet", 0.42, 1.0, [4]).name == "nfet_lvt_w0p42_l1p00_r4"
    n = ly.cells()
    # the same sizes and runs give the same cell, not a second one; other runs another cell
    again = prims.finger_row(ly, "nfet", 0.5, 0.35, (1, 2, 1))
    assert again.cell.cell_index() == a.cell.cell_index() and again.ports == a.ports and ly.cells() == n
    other = prims.finger_row(ly, "nfet", 0.5, 0.35, [2, 1, 1])
    assert other.name == "nfet_lvt_w0p50_l0p35_r2-1-1" and ly.cells() == n + 1
    # a finger row of one run is the device of that many fingers, drawn alike
    one = prims.finger_row(ly, "nfet", 0.5, 0.35, [2])
    dev = prims.nfet(ly, 1.0, 0.35, 2, met1=True)
    assert one.geom["diff"] == dev.geom["diff"] and one.geom["gates"] == dev.geom["gates"]
    sd = sorted((b for (ln, b) in dev.ports["s"] + dev.ports["d"] if ln == "met1"), key=lambda b: b.left)
    assert [m1 for _, m1 in one.ports["strips"]] == sd
    assert one.ports["bars"][0][1] == dev.port("g", "met1")


def test_place_moves_finger_row_ports():
    """place() gives a finger row's ports (box tuples) in the parent's coordinates, as it does a device's."""
    ly = tech.new_layout()
    top = ly.create_cell("t")
    d = prims.finger_row(ly, "pfet", 0.5, 0.35, [1, 2], "bottom")
    t = kdb.Trans(kdb.Trans.M90, 1230, -455)
    ports = prims.place(top, d, t)
    assert ports["strips"] == [(li.transformed(t), m1.transformed(t)) for li, m1 in d.ports["strips"]]
    assert ports["bars"] == [tuple(b.transformed(t) for b in bar) for bar in d.ports["bars"]]
    assert ports["bars"] != d.ports["bars"]
    n = prims.nfet(ly, 1.0, 0.35, 2, met1=True)
    assert prims.place(top, n, t)["g"] == [(ln, b.transformed(t)) for ln, b in n.ports["g"]]


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
@pytest.mark.parametrize("wf, l, why", [
    (0.415, 0.35, "finger width W/nf = 0.415 um is below the minimum 0.42 um"),
    (0.42, 0.345, "L = 0.345 um is below the minimum 0.35 um"),
    (0.4225, 0.35, "grid"),
    (0.5, 0.3525, "grid"),
])
def test_finger_row_refuses_sizes(kind, wf, l, why):
    ly = tech.new_layout()
    with pytest.raises(ValueError, match=why):
        prims.finger_row(ly, kind, wf, l, [1, 2])
    assert ly.cells() == 0


@pytest.mark.parametrize("kind", ["nfet", "pfet"])
def test_finger_row_at_the_minimum_is_drawn(kind):
    ly = tech.new_layout()
    d = prims.finger_row(ly, kind, 0.42, 0.35, [1, 2])
    assert [(g.width(), g.height()) for g in d.geom["gates"]] == [(350, 420)] * 3
    assert tech.rule("difftap.2") == 420 and tech.rule("poly.1b") == 350


@pytest.mark.parametrize("args, why", [
    (("xfet", 0.5, 0.35, [1]), "kind"),
    (("nfet", 0.5, 0.35, [1], "left"), "gate_side"),
    (("nfet", 0.5, 0.35, []), "no fingers"),
    (("nfet", 0.5, 0.35, [2, 0]), "whole number"),
    (("pfet", 0.5, 0.35, [1.0]), "whole number"),
])
def test_finger_row_refuses_bad_arguments(args, why):
    ly = tech.new_layout()
    with pytest.raises(ValueError, match=why):
        prims.finger_row(ly, *args)
    assert ly.cells() == 0
    with pytest.raises(ValueError):
        prims.finger_row_width(0, 0.35)


# ------------------------------------------------------------------ rule values against the kit's files

@pytest.fixture(scope="module")
def kit_rules(kitfiles):
    return tech.kit_values()


def _moved(rid, sign):
    """RULES with one value moved by one grid step: 5 nm for a length, 5 nm x 5 nm for an area."""
    rules = dict(tech.RULES)
    step = tech.GRID_UM ** 2 if rid in tech.AREA_RULES else tech.GRID_UM
    rules[rid] = round(rules[rid] + sign * step, 9)
    return rules


def test_every_rule_matches_the_kit(kit_rules):
    assert set(tech.RULES) == set(tech.SOURCE)
    assert all(tech.SOURCE[rid] for rid in tech.RULES)
    assert tech.kit_mismatches(found=kit_rules) == []
    # every entry found at least one line; the table reads all three files
    assert all(vals for srcs in kit_rules.values() for _, vals in srcs)
    decks = {s.deck for srcs in tech.SOURCE.values() for s in srcs}
    assert decks == {tech.MAGIC, tech.MR, tech.FULL}


def test_kit_check_bites_at_one_grid_step(kit_rules):
    # the rules whose kit value is a sum with rid in it
    uses = {rid: {r for r, srcs in tech.SOURCE.items() for s in srcs if rid in dict(s.parts)}
            for rid in tech.RULES}
    for rid in tech.RULES:
        for sign in (1, -1):
            bad = tech.kit_mismatches(_moved(rid, sign), kit_rules)
            assert {b.split(":")[0] for b in bad} == {rid} | uses[rid], (rid, sign, bad)
    # a plain rule: every line of both decks is reported (the mr line twice: message and check distance)
    bad = tech.kit_mismatches(_moved("poly.2", 1), kit_rules)
    assert len(bad) == 3 and any("magic 'poly spacing < %d (poly.2)'" in b for b in bad), bad
    # composites: Magic's licon.9 + psdm.5a, and the latch-up reach measured from a licon's centre
    assert uses["psd.5a"] == {"licon.9"} and uses["via2.4"] == {"via2.1a", "via2.2", "via2.5", "met3.4"}
    assert uses["licon.1"] == {"LU.2", "LU.3"}


def test_kit_reader_finds_only_what_is_written(kit_rules):
    wrong = {"poly.2": (tech.Src(tech.MAGIC, "poly spacing < %d (poly.22)", tech.NM),
                        tech.Src(tech.MR, "poly.2 : min. poly width :", tech.UM))}
    bad = tech.kit_mismatches({"poly.2": 0.21}, tech.kit_values(wrong))
    assert len(bad) == 2 and all("not found in the kit" in b for b in bad), bad
    # a rule of the table without an entry, and an entry without its rule
    assert tech.kit_mismatches({**tech.RULES, "poly.99": 1.0}, kit_rules) == ["poly.99: no SOURCE entry"]
    rules = dict(tech.RULES)
    del rules["psd.5a"]
    assert tech.kit_mismatches(rules, kit_rules) == [
        "psd.5a: SOURCE entry for a rule not in the table",
        "licon.9: magic 'poly contact spacing to P-diffusion < %d (licon.9 + psdm.5a)': a part of it is not in "
        "the table"]


def test_magic_values_are_those_of_drc_full():
    text = "\n".join([
        "drc", " style drc variants (fast),(full),(routing)", " variants (fast),(full)",
        ' width a 100 "a width < %d (a.1)"',
        " variants (fast)", ' spacing a a 200 touching_ok \\', '\t"a spacing < %d (a.2)"',
        " variants (full)", ' spacing a a 210 touching_ok \\', '\t"a spacing < %d (a.2)"',
        " variants (routing)", ' width a 300 "a width < %d (a.1)"',
        " variants *", ' area a 56100 170 "a area < %a (a.3)"', "end", ' width a 5 "after the section (a.1)"'])
    got = [(h.split(), m) for h, m in tech.magic_full_statements(text)]
    assert got == [(["width", "a", "100"], "a width < %d (a.1)"),
                   (["spacing", "a", "a", "210", "touching_ok"], "a spacing < %d (a.2)"),
                   (["area", "a", "56100", "170"], "a area < %a (a.3)")]


def test_full_deck_is_found_through_the_kit(monkeypatch, tmp_path):
    assert kit.klayout_full_deck().name == "sky130A.lydrc"
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(KitError, match="nokit: .*sky130A.lydrc not found"):
        kit.klayout_full_deck()
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.klayout_full_deck()
