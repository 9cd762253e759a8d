"""The generated comparator layout signs off, and its planted faults are caught.

Clean cell: Magic drc(full) 0, the kit's KLayout mr deck (feol, beol, offgrid) 0, the NPC check 0, and
LVS-clean against lvf/cells/comparator.spice with the 8 ports in schematic order on pin labels at the
cell edge or on the rails. Faults: 'poly_spacing' fires poly.2 (only) in Magic and KLayout and stays
LVS-clean; 'short', 'open' and 'reset_open' are DRC-clean and fail LVS, each in the way it was planted.
The generator takes its sizes from the netlist and refuses netlists that are not the comparator.
Symmetry: the signal rows are mirror images about x = 0 except inside the crossing box, and a C-only
extraction shows every net coupling equally to x1 and x2 (and to outp and outn), with a small x1<->x2
coupling.

Every DRC/extraction/LVS run of the module is started at once (they are independent and take seconds);
run output goes to build/tests/comparator_layout/ (git-ignored).
"""
import concurrent.futures as cf
import os
import re
from pathlib import Path

import klayout.db as kdb
import pytest

from lvf import netlist
from lvf.errors import LvfError
from lvf.layout import comparator as C
from lvf.layout import tech
from lvf.signoff.pexcheck import capacitances

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "comparator_layout"
SCHEMATIC = ROOT / "lvf" / "cells" / "comparator.spice"
CELL = "comparator"
FAULTS = [None, "poly_spacing", "short", "open", "reset_open"]


def tag(fault):
    return fault or "clean"


@pytest.fixture(scope="module")
def kitok(kit_ok):
    """The run folder; the conftest's kit_ok fails with 'nokit: ...' when the kit or a tool is missing."""
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


def _lvs(gds, rundir, schematic=SCHEMATIC):
    from lvf.signoff.extract import extract_lvs
    from lvf.signoff.lvs import netgen_lvs

    net = extract_lvs(gds, CELL, rundir)
    return net, netgen_lvs(net, CELL, schematic, CELL, rundir)


def _variant_schematic(work):
    """The schematic with the input pair widened to W=6 nf=6 (both halves, so the pair stays matched)."""
    text = SCHEMATIC.read_text()
    for dev in ("XM1", "XM2"):
        text = netlist.resize(text, dev, w=6.0, l=0.35, nf=6)
    out = work / "variant" / "comparator_w6.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return out


def _xm8_quarter_schematic(work):
    """The schematic with the latch tail source XM8 at a quarter of its width, same finger count (the
    netlist of a planted-fault bench test)."""
    d = netlist.read_subckt(SCHEMATIC, CELL).device("XM8")
    out = work / "xm8_quarter" / "comparator_xm8q.spice"
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.resize(SCHEMATIC.read_text(), "XM8", w=d.w / 4, nf=d.nf))
    return out


@pytest.fixture(scope="module")
def runs(kitok):
    """Generate the clean cell, the four faults, a resized variant and the XM8-quarter netlist, then run
    all checks in parallel.

    Returns {'build': {tag: build dict}, (tag, check): result}; check is 'magic', 'klayout', 'npc',
    'lvs' (an (ExtractedNetlist, LvsResult) pair) or 'pex_c' (the clean cell's C-only extraction).
    """
    from lvf.signoff import drc
    from lvf.signoff.extract import extract_pex

    out = {"build": {}}
    for f in FAULTS:
        out["build"][tag(f)] = C.build(SCHEMATIC, kitok / tag(f) / f"{CELL}.gds", fault=f)
    vsch = _variant_schematic(kitok)
    out["build"]["variant"] = C.build(vsch, kitok / "variant" / f"{CELL}.gds")
    out["variant_schematic"] = vsch
    qsch = _xm8_quarter_schematic(kitok)
    out["build"]["xm8q"] = C.build(qsch, kitok / "xm8_quarter" / f"{CELL}.gds")

    jobs = {}
    for f in FAULTS:
        t = tag(f)
        gds, d = out["build"][t]["gds"], kitok / t
        jobs[(t, "magic")] = (drc.magic_drc, (gds, CELL, d / "magic"))
        jobs[(t, "klayout")] = (drc.klayout_drc, (gds, CELL, d / "klayout"))
        jobs[(t, "lvs")] = (_lvs, (gds, d / "lvs"))
    jobs[("clean", "npc")] = (drc.npc_check, (out["build"]["clean"]["gds"], CELL, kitok / "clean"))
    vg = out["build"]["variant"]["gds"]
    jobs[("variant", "lvs")] = (_lvs, (vg, kitok / "variant" / "lvs", vsch))
    jobs[("variant", "lvs_orig")] = (_lvs, (vg, kitok / "variant" / "lvs_orig"))
    qg = out["build"]["xm8q"]["gds"]
    jobs[("xm8q", "lvs")] = (_lvs, (qg, kitok / "xm8_quarter" / "lvs", qsch))
    jobs[("xm8q", "magic")] = (drc.magic_drc, (qg, CELL, kitok / "xm8_quarter" / "magic"))
    jobs[("clean", "pex_c")] = (extract_pex, (out["build"]["clean"]["gds"], CELL, kitok / "clean" / "pex_c",
                                              "ngspice()", "c"))
    with cf.ThreadPoolExecutor(max_workers=max(2, min(8, os.cpu_count() or 2))) as ex:
        futs = {ex.submit(fn, *args): key for key, (fn, args) in jobs.items()}
        for fut in cf.as_completed(futs):
            out[futs[fut]] = fut.result()
    return out


def _read(gds):
    ly = kdb.Layout()
    ly.read(str(gds))
    return ly, ly.cell(CELL)


# ------------------------------------------------------------------ the clean cell

def test_clean_drc(runs):
    mg, kl, npc = runs[("clean", "magic")], runs[("clean", "klayout")], runs[("clean", "npc")]
    print(mg.summary(), kl.summary(), npc.summary(), sep="\n")
    assert mg.completed and mg.count == 0 and mg.rules == {}, mg.summary()
    assert kl.completed and kl.count == 0 and kl.rules == {}, kl.summary()
    assert npc.count == 0, npc.summary()


def test_clean_lvs(runs):
    net, res = runs[("clean", "lvs")]
    print(res.summary)
    assert res.ok, res.summary
    assert res.unique and res.pins == 8 and res.devices[1] == 18
    assert res.property_errors == [] and res.pin_errors == [] and res.badnets == 0
    # ports in the schematic's order, named by pin labels, none shorted
    assert list(net.ports) == C.PORTS == [p.lower() for p in netlist.read_subckt(SCHEMATIC, CELL).ports]
    assert net.ports_match and net.shorted_ports == ()
    # internal nets carry the schematic's names in the extracted netlist
    words = set(re.findall(r"[A-Za-z_][A-Za-z0-9_#]*", net.read_text()))
    assert set(C.INTERNAL_NETS) <= words


def test_area_and_report(runs):
    b = runs["build"]["clean"]
    ly, top = _read(b["gds"])
    assert len(ly.top_cells()) == 1 and top is not None and top.child_cells() == 0   # flat, one cell
    bb = top.dbbox()
    print(f"comparator bbox {bb.width():.3f} x {bb.height():.3f} um = {bb.width() * bb.height():.1f} um2 "
          f"(stretch spec: <= 600 um2)")
    assert b["width_um"] == pytest.approx(bb.width(), abs=1e-3)
    assert b["height_um"] == pytest.approx(bb.height(), abs=1e-3)
    assert b["area_um2"] == pytest.approx(bb.width() * bb.height(), rel=1e-4)
    assert b["cell"] == CELL and Path(b["gds"]).is_file()


def test_pins_on_edges_and_rails(runs):
    """Exactly the 8 port labels, on the met2 pin datatype, each on a pin shape that touches the cell
    edge (signals) or lies on its rail (vdd top, vss bottom)."""
    ly, top = _read(runs["build"]["clean"]["gds"])
    bb = top.bbox()
    pins = {}
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for sh in top.shapes(li).each(kdb.Shapes.STexts):
            if info.datatype == 5:         # text-only net names, checked below
                continue
            assert info.datatype == 16, f"label {sh.text_string} on {info} is not on a pin datatype"
            boxes = [s.bbox() for s in top.shapes(li).each(kdb.Shapes.SBoxes | kdb.Shapes.SPolygons)
                     if s.bbox().contains(sh.text.trans.disp.to_p())]
            assert boxes, f"pin label {sh.text_string} has no pin shape"
            pins[sh.text_string] = (info.layer, boxes[0])
    names = set()                          # internal net names sit on text-only datatypes
    for li in ly.layer_indexes():
        if ly.get_info(li).datatype == 5:
            names |= {s.text_string for s in top.shapes(li).each(kdb.Shapes.STexts)}
    assert names == set(C.INTERNAL_NETS)
    assert sorted(pins) == sorted(C.PORTS)
    met1 = kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS["met1"])))
    for name, (layer, box) in pins.items():
        assert (layer, 16) == tech.PIN["met2"], name
        if name in ("vdd", "vss"):
            rail = met1.interacting(kdb.Region(box))
            assert not rail.is_empty(), f"{name} pin is not on a met1 rail"
            rb = max((p.bbox() for p in rail.each()), key=lambda b: b.width())
            assert rb.width() > 0.9 * bb.width(), f"{name} pin is not on a full-width rail"
            assert (rb.center().y > bb.center().y) == (name == "vdd")
        else:
            assert box.left == bb.left or box.right == bb.right or box.bottom == bb.bottom or \
                box.top == bb.top, f"pin {name} {box} is not at the cell edge {bb}"


def _region(ly, top, lname):
    return kdb.Region(top.begin_shapes_rec(ly.layer(*tech.LAYERS[lname])))


def test_pairs_mirror_about_the_axis(runs):
    """The matched pairs are mirror images about x = 0, XM6 and XM7 straddle it, and the device boxes are
    the GDS's diffusions. Everything drawn in the signal rows (row B up to the top of the PMOS row, out
    to the outer signal devices) is its own mirror image, except the x1/x2 crossing inside its box."""
    b = runs["build"]["clean"]
    dev = b["devices"]
    for a, c in C.PAIRS:
        xa0, ya0, xa1, ya1 = dev[a]
        xb0, yb0, xb1, yb1 = dev[c]
        assert (ya0, ya1) == (yb0, yb1), (a, c)
        assert xa1 < 0 < xb0, (a, c)
        assert (xa0, xa1) == pytest.approx((-xb1, -xb0), abs=1e-9), (a, c)
    for n in C.CENTRED:
        x0, _, x1, _ = dev[n]
        assert x0 < 0 < x1 and x0 + x1 == pytest.approx(0, abs=0.0051), n   # centred on the 5 nm grid
    ly, top = _read(b["gds"])
    diff = _region(ly, top, "diff")
    for name, (x0, y0, x1, y1) in dev.items():
        box = kdb.Box(*(tech.dbu(v) for v in (x0, y0, x1, y1)))
        assert not (kdb.Region(box) & diff).is_empty() and (kdb.Region(box) - diff).is_empty(), name
    # the signal rows: row B's bottom to the PMOS row's top, out to the outer signal devices
    xz = max(dev["XM2"][2], dev["XI2P"][2]) + 0.1
    band = kdb.Region(kdb.Box(tech.dbu(-round(xz, 3)), tech.dbu(dev["XM1"][1]), tech.dbu(round(xz, 3)),
                              tech.dbu(dev["XI1P"][3])))
    cross = kdb.Region(kdb.Box(*(tech.dbu(v) for v in b["crossing"])))
    cx0, _, cx1, _ = b["crossing"]
    assert cx0 == pytest.approx(-cx1) and cx1 - cx0 < 2.5, b["crossing"]     # small, on the axis
    for lname in ("nwell", "diff", "poly", "licon", "li1", "mcon", "met1", "via", "met2"):
        r = _region(ly, top, lname) & band
        assert not r.is_empty(), lname
        mirrored = r.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))
        asym = (r ^ mirrored) - cross
        assert asym.is_empty(), f"{lname} is not mirror-symmetric outside the crossing: {asym.bbox()}"
    # the crossing does hold the (deliberately) non-mirrored x1/x2 pieces
    m1 = _region(ly, top, "met1") & band
    assert not ((m1 ^ m1.transformed(kdb.Trans(kdb.Trans.M90, 0, 0))) & cross).is_empty()


def test_sizes_come_from_the_netlist(runs):
    """A schematic with the input pair at W=6 nf=6 gives a layout that matches it, not the original."""
    _, res = runs[("variant", "lvs")]
    assert res.ok, res.summary
    _, orig = runs[("variant", "lvs_orig")]
    assert not orig.ok and orig.property_errors, orig.summary
    assert runs["build"]["variant"]["width_um"] > runs["build"]["clean"]["width_um"]


def test_latch_tail_at_a_quarter_width_is_drawn(runs):
    """The bench's planted-fault netlist (XM8 at a quarter of its width, same nf) is drawn as it says:
    DRC-clean, LVS-clean against it, and XM8's fingers a quarter as wide as in the clean cell."""
    mg = runs[("xm8q", "magic")]
    assert mg.count == 0, mg.summary()
    _, res = runs[("xm8q", "lvs")]
    assert res.ok, res.summary
    q, c = runs["build"]["xm8q"]["devices"]["XM8"], runs["build"]["clean"]["devices"]["XM8"]
    assert (q[3] - q[1]) == pytest.approx((c[3] - c[1]) / 4, abs=1e-9)


# ------------------------------------------------------------------ coupling balance (C-only extraction)

MIRROR = {"inp": "inn", "inn": "inp", "outp": "outn", "outn": "outp", "x1": "x2", "x2": "x1"}
BALANCE_FF = 0.02         # |C(N, x1) - C(N', x2)| for every net N (N' its mirror image)
TOTAL_FF = 0.05           # |Ctot(x1) - Ctot(x2)|, the same for outp / outn
X12_MAX_FF = 0.5          # x1 <-> x2 coupling


def _caps(spice_path) -> dict:
    """Capacitance (fF) per unordered net pair of an extracted netlist, by the project's parser; a
    capacitor to ground '0' counts as one to vss."""
    return capacitances(spice_path, ground="vss").pairs


def test_cap_parser(tmp_path):
    """The project's parser: suffix scales (a wrong one is off by 1e3 or more), plain farads, a '+'
    continuation, '0' as vss, R-network nodes and 'x1#' folded into their nets, comments skipped."""
    f = tmp_path / "c.spice"
    f.write_text("* x\n.subckt c a b\nC0 a b 0.123f\nC1 b a 1.5e-3p\nc2 a 0 2f\nR0 a b 10\n"
                 "C3 a.t0 b 1e-15\nC4 x1# b.n2\n+ 2e-6n\nC5 y z 1e-9u $ **FLOATING\nC6 y z 500a\n"
                 "C7 a.n1 a 5f\nC8 a b 0\n* C9 a b 7f\n.ends\n")
    caps = _caps(f)
    assert caps == {("a", "b"): pytest.approx(2.623), ("a", "vss"): pytest.approx(2.0),
                    ("b", "x1"): pytest.approx(2.0), ("y", "z"): pytest.approx(1.5)}
    c = capacitances(f)                                  # '0' kept as it is
    assert c.pairs[("0", "a")] == pytest.approx(2.0) and c.count == 9
    assert c.total["a"] == pytest.approx(4.623) and c.total["b"] == pytest.approx(4.623)
    assert c.internal == pytest.approx(5.0)              # a.n1 - a: inside one net, on no total


def test_coupling_balance(runs):
    """C-only extraction (style ngspice()): each net couples to x1 as to x2 (its mirror image to the
    other: inp/x1 against inn/x2), and to outp as to outn, within BALANCE_FF; the two totals agree within
    TOTAL_FF; x1 and x2 couple less than X12_MAX_FF."""
    caps = _caps(runs[("clean", "pex_c")])

    def cc(a, b):
        return caps.get(tuple(sorted((a, b))), 0.0)

    nets = {n for pair in caps for n in pair}
    assert {"x1", "x2", "outp", "outn", "clk", "clkb", "inp", "inn", "vss", "vdd", "ta", "tb"} <= nets
    for a, b in (("x1", "x2"), ("outp", "outn")):
        print(f"net        C(N,{a})  C(N',{b})  [fF]")
        bad = []
        for n in sorted(nets - {a, b}):
            ca, cb = cc(n, a), cc(MIRROR.get(n, n), b)
            if ca or cb:
                print(f"{n:10s} {ca:8.4f} {cb:8.4f} {ca - cb:+8.4f}")
            if abs(ca - cb) > BALANCE_FF:
                bad.append((n, round(ca, 4), round(cb, 4)))
        ta = sum(v for k, v in caps.items() if a in k)
        tb = sum(v for k, v in caps.items() if b in k)
        print(f"total {a} {ta:.4f}  {b} {tb:.4f}  {a}<->{b} {cc(a, b):.4f}")
        assert not bad, f"nets coupling unequally to {a} / {b}: {bad}"
        assert abs(ta - tb) <= TOTAL_FF, (a, ta, b, tb)
    assert cc("x1", "x2") < X12_MAX_FF
    # the figures are real couplings, not absent ones
    assert cc("clk", "x1") > 0.01 and cc("x1", "x2") > 0.1 and cc("vss", "x1") > 0.5


# ------------------------------------------------------------------ planted faults

def test_fault_poly_spacing(runs):
    mg, kl = runs[("poly_spacing", "magic")], runs[("poly_spacing", "klayout")]
    print(mg.summary(), kl.summary(), sep="\n")
    assert mg.count > 0 and "poly.2" in mg.rules, mg.summary()
    assert kl.count > 0 and "poly.2" in kl.rules, kl.summary()
    assert set(mg.rules) == {"poly.2"} and set(kl.rules) == {"poly.2"}    # nothing else broke
    _, res = runs[("poly_spacing", "lvs")]
    assert res.ok, res.summary                                           # same net: still LVS-clean


def _devices(spice_text):
    """(model, d, g, s) of each device line of an extracted netlist."""
    out = []
    for line in spice_text.splitlines():
        tok = line.split()
        if tok and tok[0][0] in "Xx" and len(tok) > 5 and "sky130_fd_pr__" in tok[5]:
            out.append((tok[5], tok[1], tok[2], tok[3]))
    return out


@pytest.mark.parametrize("fault", ["short", "open", "reset_open"])
def test_fault_lvs(runs, fault):
    mg, kl = runs[(fault, "magic")], runs[(fault, "klayout")]
    assert mg.count == 0 and kl.count == 0, f"{mg.summary()} / {kl.summary()}"   # only LVS sees it
    net, res = runs[(fault, "lvs")]
    print(res.summary)
    assert not res.ok and "do not match" in res.summary, res.summary
    devs = _devices(net.read_text())
    nodes = {n for d in devs for n in d[1:]}
    pf = "sky130_fd_pr__pfet_01v8_lvt"
    if fault == "short":
        assert not {"x1", "x2"} <= nodes                 # x1 and x2 are one net
    elif fault == "open":
        # the cross-coupled device on the x1 side (d x1, g x2) lost its tb source
        xm4 = [d for d in devs if d[2] == "x2" and "x1" in (d[1], d[3]) and d[0].startswith("sky130_fd_pr__n")]
        assert xm4 and all("tb" not in (d[1], d[3]) for d in xm4)
    else:
        # the reset switch is drawn but touches neither x1 nor x2: a re-simulation has no reset
        xm7 = [d for d in devs if d[0] == pf and d[2] == "clk"]
        assert len(xm7) == 1 and not {xm7[0][1], xm7[0][3]} & {"x1", "x2"}


# ------------------------------------------------------------------ refused netlists (no tools needed)

def _sub(text):
    return netlist.parse_subckt(text, CELL)


@pytest.mark.parametrize("edit, why", [
    (lambda t: t.replace("XM9 tb nbias vss vss", "* XM9 tb nbias vss vss"), "missing"),
    (lambda t: t.replace("XM5 x2 x1 tb vss", "XM5 x2 x2 tb vss"), "XM5 connects"),
    (lambda t: t.replace("XL2 x2 vss vdd vdd", "XL2 x2 vss vdd x1"), "XL2 connects"),
    (lambda t: t.replace("XM7 x1 clk x2 vdd sky130_fd_pr__pfet", "XM7 x1 clk x2 vdd sky130_fd_pr__nfet"),
     "is a nfet"),
    (lambda t: t.replace(".subckt comparator vdd vss clk clkb inp inn outp outn",
                         ".subckt comparator vdd vss clkb clk inp inn outp outn"), "ports"),
    (lambda t: t.replace("XM2 x2 inn ta vss sky130_fd_pr__nfet_01v8_lvt W=4 ",
                         "XM2 x2 inn ta vss sky130_fd_pr__nfet_01v8_lvt W=4.2 "), "mirrored pair"),
    (lambda t: t + "", None),
])
def test_topology_refused(edit, why):
    text = SCHEMATIC.read_text()
    new = edit(text)
    ly = tech.new_layout()
    if why is None:
        assert C.comparator(ly, _sub(new)).name == CELL
        return
    assert new != text
    with pytest.raises(LvfError, match=why):
        C.comparator(ly, _sub(new))


def test_renamed_internal_nets_and_swapped_sd_accepted():
    text = SCHEMATIC.read_text()
    new = re.sub(r"\bta\b", "tail_a", text).replace("XM3 tail_a clkb tailt vss", "XM3 tailt clkb tail_a vss")
    assert new != text
    assert C.comparator(tech.new_layout(), _sub(new)).name == CELL
    bad = re.sub(r"\bta\b", "x1", text)           # merging two internal nets is not a renaming
    with pytest.raises(LvfError):
        C.comparator(tech.new_layout(), _sub(bad))


def test_bad_fault_and_unsupported_sizes():
    sub = _sub(SCHEMATIC.read_text())
    with pytest.raises(LvfError, match="unknown fault"):
        C.comparator(tech.new_layout(), sub, fault="bridge")
    # the reset switch drawn with two fingers is not supported: refused, not redrawn
    text = netlist.resize(SCHEMATIC.read_text(), "XM7", w=0.84, l=0.35, nf=2)
    with pytest.raises(LvfError, match="single finger"):
        C.comparator(tech.new_layout(), _sub(text))
    # a finger below the kit's minimum width is refused by the primitives, not clamped
    text = SCHEMATIC.read_text().replace("XI1N outp x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 ",
                                         "XI1N outp x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.4 ")
    text = text.replace("XI2N outn x2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 ",
                        "XI2N outn x2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.4 ")
    with pytest.raises(LvfError, match="XI1N"):
        C.comparator(tech.new_layout(), _sub(text))


# ------------------------------------------------------------------ rendering

def test_render_png(runs, kitok):
    from lvf.layout import render

    out = kitok / "comparator.png"
    if out.exists():
        out.unlink()
    p = render.png(runs["build"]["clean"]["gds"], CELL, out, width=640)
    data = Path(p).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n" and len(data) < 200_000
    w, h = int.from_bytes(data[16:20], "big"), int.from_bytes(data[20:24], "big")
    assert w == 640 and 0 < h < w                      # the cell is wider than tall
    with pytest.raises(LvfError):
        render.png(runs["build"]["clean"]["gds"], "nosuchcell", kitok / "x.png")
