"""The capacitance check of extracted netlists (lvf.signoff.pexcheck).

(a) the per-layer figures are the kit tech file's, for the style's variant; (b) the estimate of a drawn
test cell is area x area cap + perimeter x fringe cap, layer by layer, over the connected wiring of each
labelled net; (c) the check's band, floor and net matching on that test cell, and its errors; (d) the
comparator: every true extracted netlist (C and R+C at ngspice(), hrhc, lrlc) passes, and the same
netlists without capacitors, or with every capacitance halved or doubled, fail.
Run output goes to build/tests/pexcheck/ (git-ignored).
"""
import re
from pathlib import Path

import pytest

from lvf import kit
from lvf.errors import LvfError
from lvf.signoff import pexcheck as P
from test_extract_lvs import scale_caps

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "pexcheck"
STYLES = ("ngspice()", "ngspice(hrhc)", "ngspice(lrlc)")


@pytest.fixture(scope="module")
def work(kit_ok):
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


# ------------------------------------------------------------------ (a) the kit's figures

def test_cap_value_ff():
    assert P.cap_value_ff("0.19154f") == pytest.approx(0.19154)
    assert P.cap_value_ff("1.5e-3p") == pytest.approx(1.5)
    assert P.cap_value_ff("2e-15") == pytest.approx(2.0)
    assert P.cap_value_ff("3e-4pF") == pytest.approx(0.3)
    assert P.cap_value_ff("2e-6n") == pytest.approx(2.0)
    assert P.cap_value_ff("1e-9U") == pytest.approx(1.0)
    assert P.cap_value_ff("500a") == pytest.approx(0.5)
    assert P.cap_value_ff("0") == 0.0
    for bad in ("1x", "f", "1..2f", "1fp"):
        with pytest.raises(LvfError):
            P.cap_value_ff(bad)


def test_capacitances_multiplier_and_errors(tmp_path):
    f = tmp_path / "m.spice"
    f.write_text(".subckt m a b\nC0 a b 1f m=3\n.ends\n")
    assert P.capacitances(f).between("b", "a") == pytest.approx(3.0)
    for line in ("C0 a b", "C0 a b 1f w=2", "C0 a b 1q", "C0 a b 1f m=x"):
        f.write_text(f".subckt m a b\n{line}\n.ends\n")
        with pytest.raises(LvfError, match="m.spice"):
            P.capacitances(f)
    with pytest.raises(LvfError, match="not found"):
        P.capacitances(tmp_path / "none.spice")


def test_layer_caps_are_the_kit_files(kit_ok):
    """Each figure is the first nominal defaultareacap/defaultperimeter line of the layer's type set in
    the kit file, the corners order lrlc < nominal < hrhc, and every figure is a plausible aF value."""
    text = kit.magic_tech().read_text()
    nom = P.layer_caps("ngspice()")
    for lay, typ in P.MAGIC_TYPES.items():
        a = re.search(rf"^\s*defaultareacap\s+{re.escape(typ)}\s+\S+\s+(\S+)\s*$", text, re.M)
        p = re.search(rf"^\s*defaultperimeter\s+{re.escape(typ)}\s+\S+\s+(\S+)\s*$", text, re.M)
        assert nom[lay] == (float(a.group(1)), float(p.group(1))), lay
    hi, lo = P.layer_caps("hrhc"), P.layer_caps("ngspice(lrlc)")
    for lay in P.WIRING:
        for k in (0, 1):
            assert 1.0 < lo[lay][k] < nom[lay][k] < hi[lay][k] < 200.0, (lay, k)
    # metal plates fall off with height above the substrate
    assert nom["poly"][0] > nom["li1"][0] > nom["met1"][0] > nom["met2"][0] > nom["met3"][0]


TECH = """tech
end
extract
 style ngspice variants (),(si),(hrhc),(lrlc)
 units microns
{units_extra}
variants *
 defaultareacap     allm3 metal3 7.0
 defaultperimeter   allm3 metal3 8.0
variants (),(si)
 defaultareacap     *poly active 1.0   # a comment
 defaultperimeter   *poly active 2.0
 defaultsidewall    allli locali 99
 defaultareacap     allli locali 3.0
 defaultperimeter   allli locali 4.0
 defaultareacap     nwell well dnwell dwell 120
variants (hrhc)
 defaultareacap     *poly active 11.0
 defaultperimeter   *poly active 12.0
 defaultareacap     allli locali 13.0
 defaultperimeter   allli locali 14.0
variants (),(hrhc),(lrlc)
 defaultareacap     allm1 metal1 5.0
 defaultperimeter   allm1 metal1 6.0
 defaultareacap     allm2 metal2 9.0
 defaultperimeter   allm2 metal2 10.0
{dup}
end
"""


def test_layer_caps_variants(kit_ok, tmp_path):
    f = tmp_path / "t.tech"
    f.write_text(TECH.format(units_extra="", dup=""))
    assert P.layer_caps("ngspice()", f) == {"poly": (1.0, 2.0), "li1": (3.0, 4.0), "met1": (5.0, 6.0),
                                            "met2": (9.0, 10.0), "met3": (7.0, 8.0)}
    assert P.layer_caps("ngspice(hrhc)", f)["poly"] == (11.0, 12.0)
    assert P.layer_caps("ngspice(hrhc)", f)["met1"] == (5.0, 6.0)
    with pytest.raises(LvfError, match=r"\*poly.*\(lrlc\)"):        # lrlc has no poly figures here
        P.layer_caps("ngspice(lrlc)", f)
    f.write_text(TECH.format(units_extra="", dup=" defaultareacap allm1 metal1 5.5"))
    with pytest.raises(LvfError, match="twice"):
        P.layer_caps("ngspice()", f)
    f.write_text(TECH.format(units_extra=" units lambda", dup=""))
    with pytest.raises(LvfError, match="units microns"):
        P.layer_caps("ngspice()", f)
    f.write_text("tech\nend\n")
    with pytest.raises(LvfError, match="style ngspice"):
        P.layer_caps("ngspice()", f)
    with pytest.raises(LvfError, match="style"):
        P.layer_caps("ngspice(si)", f)       # a style the re-simulation cannot use


# ------------------------------------------------------------------ (b) the estimate of a drawn cell

def _um(x):
    return int(round(x * 1000))


def build_test_cell(path: Path) -> Path:
    """Cell 't' with nets of known geometry (um):
    N: met1 10 x 2 with a via to a met2 1 x 1 (pin label on met1);
    G: poly 0.5 x 5 crossed by a 1 um band of diff (field poly 2 x (0.5 x 2)), licon to an li1 1 x 0.5
       (pin label on li1);
    M: met2 3 x 1 (text-only label, datatype 5);
    B: li1 1 x 1 on a tap through a licon (pin label): a substrate net;
    S: met1 0.5 x 0.5 (pin label): below the floor;
    plus an unlabelled met3 and a label on nothing."""
    import klayout.db as kdb
    from lvf.layout import tech

    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("t")

    def box(lname, x0, y0, x1, y1, dt=None):
        ln, d = tech.LAYERS[lname]
        top.shapes(ly.layer(ln, d if dt is None else dt)).insert(kdb.Box(_um(x0), _um(y0), _um(x1), _um(y1)))

    def text(lname, dt, s, x, y):
        top.shapes(ly.layer(tech.LAYERS[lname][0], dt)).insert(kdb.Text(s, kdb.Trans(_um(x), _um(y))))

    box("met1", 0, 0, 10, 2)
    box("via", 9.4, 0.4, 9.6, 0.6)
    box("met2", 9, 0, 10, 1)
    box("met1", 0.5, 0.5, 1.5, 1.5, dt=16)
    text("met1", 16, "N", 1, 1)
    box("poly", 0, 5, 0.5, 10)
    box("diff", -1, 7, 1.5, 8)
    box("licon", 0.165, 5.165, 0.335, 5.335)
    box("li1", 0, 5, 1, 5.5)
    text("li1", 16, "G", 0.8, 5.2)
    box("met2", 20, 0, 23, 1)
    text("met2", 5, "M", 21, 0.5)
    box("tap", 30, 0, 31, 1)
    box("licon", 30.4, 0.4, 30.57, 0.57)
    box("li1", 30, 0, 31, 1)
    text("li1", 16, "B", 30.5, 0.5)
    box("met1", 40, 0, 40.5, 0.5)
    text("met1", 16, "S", 40.25, 0.25)
    box("met3", 50, 0, 52, 2)
    text("met1", 16, "NOWHERE", 60, 60)
    path.parent.mkdir(parents=True, exist_ok=True)
    ly.write(str(path))
    return path


GEOMETRY = {            # net -> {layer: (area um2, perimeter um)}
    "N": {"met1": (20.0, 24.0), "met2": (1.0, 4.0)},
    "G": {"poly": (2.0, 10.0), "li1": (0.5, 3.0)},
    "M": {"met2": (3.0, 8.0)},
    "B": {"li1": (1.0, 4.0)},
    "S": {"met1": (0.25, 2.0)},
}


@pytest.fixture(scope="module")
def test_cell(work):
    return build_test_cell(work / "t" / "t.gds")


@pytest.mark.parametrize("style", STYLES)
def test_estimate_known_geometry(test_cell, style):
    est = P.estimate(test_cell, "t", style)
    caps = P.layer_caps(style)
    assert set(est) == set(GEOMETRY)
    for name, geo in GEOMETRY.items():
        e = est[name]
        for lay in P.WIRING:
            a, p = geo.get(lay, (0.0, 0.0))
            assert e.layers[lay] == (pytest.approx(a, abs=1e-9), pytest.approx(p, abs=1e-9)), (name, lay)
        want = sum(a * caps[lay][0] + p * caps[lay][1] for lay, (a, p) in geo.items()) / 1000.0
        assert e.cap_ff == pytest.approx(want, rel=1e-12), name
    assert [n for n, e in est.items() if e.body] == ["B"]
    assert not est["M"].pin and est["N"].pin and est["G"].labels == ("G",)


# ------------------------------------------------------------------ (c) the check on the drawn cell

def _netlist(path: Path, caps: dict) -> Path:
    lines = [".subckt t N G M B S"]
    lines += [f"C{i} {a} {b} {v:.12g}f" for i, ((a, b), v) in enumerate(caps.items())]
    path.write_text("\n".join(lines + [".ends", ""]))
    return path


def test_check_band_floor_and_names(test_cell, work):
    est = {n: e.cap_ff for n, e in P.estimate(test_cell, "t").items()}
    lo, hi = P.BAND
    assert 0 < lo < 1 < hi and est["S"] < P.FLOOR_FF < est["M"]
    f = work / "t" / "t.spice"

    def run(n=1.0, g=1.0, m=1.0, mname="M"):
        # caps to the substrate net B, at the given multiple of each net's estimate
        _netlist(f, {("N", "B"): n * est["N"], ("G", "B"): g * est["G"], (mname, "B"): m * est["M"],
                     ("S", "B"): 50 * est["S"]})
        return P.check(f, test_cell, "t", "ngspice()")

    res = run()
    assert res.ok, res.table()
    assert {n.name for n in res.judged} == {"N", "G", "M"}
    note = {n.name: n.note for n in res.nets if n.ok is None}
    assert note == {"B": "substrate/well net", "S": f"below {P.FLOOR_FF} fF"}
    for n in res.judged:
        assert n.ratio == pytest.approx(1.0) and n.extracted_ff == pytest.approx(n.estimate_ff)
    assert run(n=lo * 1.001).ok and not run(n=lo * 0.999).ok
    assert run(g=hi * 0.999).ok and not run(g=hi * 1.001).ok
    bad = run(m=lo * 0.5)
    assert [n.name for n in bad.failed] == ["M"] and "FAIL (M)" in bad.summary
    assert run(mname="m").ok                 # found under another case
    missing = run(mname="Q")                 # M has no capacitor: extracted 0
    assert [(n.name, n.extracted_ff) for n in missing.failed] == [("M", 0.0)]
    # a coupling capacitor counts on both of its nets
    _netlist(f, {("N", "G"): est["N"], ("G", "B"): 0.2 * est["G"], ("M", "B"): est["M"]})
    both = P.check(f, test_cell, "t", "ngspice()")
    got = {n.name: n.extracted_ff for n in both.nets}
    assert got["G"] == pytest.approx(est["N"] + 0.2 * est["G"]) and got["N"] == pytest.approx(est["N"])
    # a gate's coupling to its own transistor's drain and source is left out of the upper bound only:
    # G gates X0 (drain M, source S); at hi x its estimate without that coupling it passes, just past fails
    def gated(ground, to_m, device=True):
        lines = [".subckt t N G M B S"]
        if device:
            lines.append("X0 M G S B sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35")
        caps = {("N", "B"): est["N"], ("G", "B"): ground * est["G"], ("G", "M"): to_m * est["G"],
                ("M", "B"): est["M"]}
        lines += [f"C{i} {a} {b} {v:.12g}f" for i, ((a, b), v) in enumerate(caps.items())]
        f.write_text("\n".join(lines + [".ends", ""]))
        return {n.name: n for n in P.check(f, test_cell, "t", "ngspice()").nets}

    g = gated(1.0, 2.0)["G"]
    assert g.ok and g.ratio == pytest.approx(3.0) and g.ratio_hi == pytest.approx(1.0), g
    assert g.gate_ff == pytest.approx(2.0 * est["G"]) and "left out" in g.note
    assert gated(hi * 0.999, 2.0)["G"].ok and not gated(hi * 1.001, 2.0)["G"].ok
    assert not gated(1.0, 2.0, device=False)["G"].ok            # without the device it is no gate
    assert gated(0.1, lo * 1.001 - 0.1)["G"].ok and not gated(0.1, lo * 0.999 - 0.1)["G"].ok  # lower: total
    # nothing to judge is no pass
    _netlist(f, {})
    none = P.check(f, test_cell, "t", "ngspice()", floor_ff=100.0)
    assert not none.ok and "no net" in none.summary


def test_check_errors(test_cell, work, tmp_path):
    f = _netlist(tmp_path / "t.spice", {("N", "B"): 1.0})
    with pytest.raises(LvfError, match="not found"):
        P.check(tmp_path / "none.spice", test_cell, "t", "ngspice()")
    with pytest.raises(LvfError, match="no .subckt"):
        P.check(f, test_cell, "other", "ngspice()")
    with pytest.raises(LvfError, match="not found"):
        P.check(f, tmp_path / "none.gds", "t", "ngspice()")
    bad_gds = tmp_path / "bad.gds"
    bad_gds.write_text("not a layout\n")
    with pytest.raises(LvfError, match="layout stream"):
        P.check(f, bad_gds, "t", "ngspice()")
    (tmp_path / "u.spice").write_text(".subckt u a\n.ends\n")
    with pytest.raises(LvfError, match="no cell named"):
        P.check(tmp_path / "u.spice", test_cell, "u", "ngspice()")
    with pytest.raises(LvfError, match="style"):
        P.check(f, test_cell, "t", "ngspice(si)")
    with pytest.raises(LvfError, match="no extraction style"):
        P.check(f, test_cell, "t")           # a plain path carries no style
    with pytest.raises(LvfError, match="band"):
        P.check(f, test_cell, "t", "ngspice()", band=(2.0, 1.0))


# ------------------------------------------------------------------ (d) the comparator

PEX_RUNS = [(m, s) for s in STYLES for m in ("c", "rc")]


@pytest.fixture(scope="module")
def comparator(work):
    """The generated comparator (lab 3's full comparator) and its parasitic netlists, C and R+C (the
    supplies without their wiring resistance, as the sign-off extracts) at the three styles."""
    from lvf import netlist, xschem
    from lvf.blocks.comparator import layout as C
    from lvf.signoff import flow
    from lvf.signoff.extract import extract_pex, style_tag

    sch = xschem.netlist(flow.SCHEMATIC, work / "comparator" / "netlist")
    gds = C.build(sch, work / "comparator" / "comparator.gds")["gds"]
    nets = {f"{m}_{style_tag(s)}": extract_pex(gds, "comparator", work / "comparator", s, m, lumped=flow.LUMPED)
            for m, s in PEX_RUNS}
    inner = {n.lower() for d in netlist.read_subckt(sch, "comparator").devices for n in d.nodes}
    return gds, nets, inner


def test_comparator_true_netlists_pass(comparator):
    """Every net of the schematic is named in the extracted netlist (every internal net carries a label);
    every one but the rails and the few under the floor (the series nodes of the RS latch) is judged, and
    lies inside the band."""
    gds, nets, inner = comparator
    for tag, net in nets.items():
        res = P.check(net, gds, "comparator")
        print(tag, res.summary, res.table(), sep="\n")
        assert res.ok, (tag, res.table())
        assert inner <= {n.name for n in res.nets}, (tag, inner - {n.name for n in res.nets})
        small = {n.name for n in res.nets if n.estimate_ff < P.FLOOR_FF}
        assert {n.name for n in res.judged} == inner - {"vdd", "vss"} - small, tag
        assert {n.name for n in res.nets if n.ok is None} == {"vdd", "vss"} | small, tag
        assert len(res.judged) >= 20, tag


@pytest.mark.parametrize("factor", [0.0, 0.5, 2.0])
def test_comparator_wrong_capacitance_fails(comparator, work, factor):
    gds, nets, _ = comparator
    for tag, net in nets.items():
        bad = scale_caps(net, work / "scaled" / f"{tag}_x{factor}.spice", factor)
        res = P.check(bad, gds, "comparator", net.style)
        print(tag, factor, res.summary)
        assert not res.ok and "FAIL" in res.summary, (tag, factor, res.table())
        if factor == 0:
            assert all(n.ok is False and n.extracted_ff == 0 for n in res.judged), tag
