"""Extraction (Magic) and LVS (netgen) of a small lvt inverter drawn with the project's primitives.

(a) the clean cell extracts and matches tests/cases/lvf_inv.spice; (b) planted faults fail LVS (W +/-2 %,
a removed pin label, a short, an open) and a W change of +/-0.5 %, inside netgen's 1 % tolerance, passes;
(c) parasitic netlists (C and R+C, nominal and hrhc/lrlc corners) simulate with the kit's model library and
order as expected, and carry the capacitance the layout implies (lvf.signoff.pexcheck): every true netlist
passes that check, and the same netlists without capacitors, or with every capacitance halved or doubled,
fail it. Run output goes to build/tests/extract_lvs/ (git-ignored).
"""
import re
import subprocess
from pathlib import Path

import pytest

from lvf import kit
from lvf.errors import LvfError

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "tests" / "extract_lvs"
SCHEMATIC = ROOT / "tests" / "cases" / "lvf_inv.spice"
CELL = "lvf_inv"
PINS = {"A", "Y", "VDD", "VSS"}


@pytest.fixture(scope="module")
def work(kit_ok):
    """The run folder; the conftest's kit_ok fails with 'nokit: ...' when the kit or a tool is missing.
    """
    # not emptied: every step removes its own stale outputs first, and a run of this file elsewhere
    # in the same tree (the whole suite, by a colleague) then does not lose its folder mid-run
    BUILD.mkdir(parents=True, exist_ok=True)
    return BUILD


def build_inverter(path: Path, fault=None, flat=True) -> Path:
    """Flat GDS of an lvt inverter (nfet W=1 nf=2, pfet W=2 nf=2, L=0.35) with met1 pins A, Y, VDD, VSS.

    fault: None, 'nopin' (no Y label), 'short' (Y strapped to the VSS rail on met1) or 'open' (the Y met1
    strip cut between the nfet drain and the pin). flat=False keeps the primitives as subcells.
    """
    import klayout.db as kdb
    from lvf.layout import prims, tech

    d = tech.dbu
    ly = tech.new_layout()
    top = ly.create_cell(CELL)
    n = prims.nfet(ly, 1.0, 0.35, nf=2, gate_side="top")
    p = prims.pfet(ly, 2.0, 0.35, nf=2, gate_side="bottom")
    xd = n.geom["diff"].right
    assert p.geom["diff"].right == xd
    pt = prims.ptap(ly, tech.um(xd), met1=True)
    nt = prims.ntap(ly, tech.um(xd), met1=True)
    yn, yp, yt = d(0.7), d(2.5), d(3.9)          # nfet, pfet diffusion bottoms; ntap bottom (ptap at 0)
    P_pt = prims.place(top, pt, kdb.Trans(0, 0))
    P_n = prims.place(top, n, kdb.Trans(0, yn))
    P_p = prims.place(top, p, kdb.Trans(0, yp))
    P_nt = prims.place(top, nt, kdb.Trans(0, yt))

    def box(layer, b):
        top.shapes(tech.layer(ly, layer)).insert(b)
        return b

    # sources to the rails on li1
    tap_li, ntap_li = P_pt["b"][0][1], P_nt["b"][0][1]
    for (_, s) in P_n["s"]:
        box("li1", kdb.Box(s.left, tap_li.top - d(0.05), s.right, s.bottom + d(0.05)))
    for (_, s) in P_p["s"]:
        box("li1", kdb.Box(s.left, s.top - d(0.05), s.right, ntap_li.bottom + d(0.05)))
    # A: both gate li1 bars joined by an li1 strap; a pad on the left with mcon + met1
    gn, gp = P_n["g"][0][1], P_p["g"][0][1]
    box("li1", kdb.Box(d(0.69), gn.top - d(0.05), d(0.86), gp.bottom + d(0.05)))
    box("li1", kdb.Box(d(-0.7), gn.bottom, gn.left + d(0.05), gn.top))
    a_pad = prims.via_stack(top, kdb.Box(d(-0.7), gn.bottom - d(0.03), d(-0.3), gn.top + d(0.03)),
                            "li1", "met1")["met1"]
    # Y: mcon + met1 on both drains, joined by a met1 strip
    dn, dp = P_n["d"][0][1], P_p["d"][0][1]
    x0, x1 = dn.left - d(0.03), dn.right + d(0.03)
    prims.via_stack(top, kdb.Box(x0, dn.bottom + d(0.05), x1, dn.top - d(0.05)), "li1", "met1")
    prims.via_stack(top, kdb.Box(x0, dp.bottom + d(0.05), x1, dp.top - d(0.05)), "li1", "met1")
    y_lo, y_hi = dn.bottom + d(0.05), dp.top - d(0.05)
    if fault == "open":
        box("met1", kdb.Box(x0, y_lo, x1, d(1.3)))
        box("met1", kdb.Box(x0, d(1.6), x1, y_hi))
    else:
        box("met1", kdb.Box(x0, y_lo, x1, y_hi))
    if fault == "short":
        box("met1", kdb.Box(x0, P_pt["b"][1][1].bottom, x1, y_lo + d(0.1)))
    y_pin = kdb.Box(x0, d(1.7), x1, d(2.0))
    # pins, in the order A, Y, VDD, VSS
    prims.pin(top, "met1", a_pad, "A")
    if fault != "nopin":
        prims.pin(top, "met1", y_pin, "Y")
    prims.pin(top, "met1", P_nt["b"][1][1], "VDD")
    prims.pin(top, "met1", P_pt["b"][1][1], "VSS")
    if not flat:
        path.parent.mkdir(parents=True, exist_ok=True)
        ly.write(str(path))
        return path
    return Path(prims.write_flat_gds(top, path))


def schematic_variant(work: Path, name: str, wn: str) -> Path:
    """The case schematic with the nfet's W replaced by wn."""
    text = SCHEMATIC.read_text()
    assert "XMN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt W=1 " in text
    out = work / "schematics" / f"{name}.spice"
    out.parent.mkdir(exist_ok=True)
    out.write_text(text.replace("nfet_01v8_lvt W=1 ", f"nfet_01v8_lvt W={wn} "))
    return out


@pytest.fixture(scope="module")
def clean(work):
    """GDS and LVS extraction of the clean inverter."""
    from lvf.signoff.extract import extract_lvs

    gds = build_inverter(work / "clean" / f"{CELL}.gds")
    return gds, extract_lvs(gds, CELL, work / "clean")


# ------------------------------------------------------------------ (a) clean cell

def test_extract_lvs_clean(clean, work):
    from lvf.signoff.extract import subckt_ports
    from lvf.signoff.lvs import netgen_lvs

    gds, net = clean
    assert net.name == f"{CELL}.lvs.spice" and net.is_file()
    assert net.script.is_file() and net.script.name == f"{CELL}.lvs.tcl"
    assert set(net.pin_labels) == PINS
    assert set(subckt_ports(net, CELL)) == PINS and net.ports_match
    assert net.shorted_ports == ()
    text = net.read_text()
    assert "sky130_fd_pr__nfet_01v8_lvt" in text and "sky130_fd_pr__pfet_01v8_lvt" in text
    assert re.search(r"\bw=0\.5\b", text) and not re.search(r"\bw=[0-9.]+u\b", text)
    res = netgen_lvs(net, CELL, SCHEMATIC, CELL, work / "clean")
    assert res.ok, res.summary
    assert res.unique and res.pins == 4 and res.nets == (4, 4)
    assert res.property_errors == [] and res.pin_errors == [] and res.unknown_cells == []
    assert res.json_report.is_file() and res.report.is_file()
    assert "ok" in res.summary and "\n" not in res.summary


def test_subckt_ports_continuation_and_case(work):
    from lvf.signoff.extract import subckt_ports

    f = work / "ports.spice"
    f.write_text("* x\n.SUBCKT Foo a b\n+ c\n+ d p=1\nR1 a b 1k\n.ends\n.subckt foo2 x\n.ends\n")
    assert subckt_ports(f, "foo") == ["a", "b", "c", "d"]
    assert subckt_ports(f, "FOO2") == ["x"]
    with pytest.raises(LvfError):
        subckt_ports(f, "bar")


# ------------------------------------------------------------------ (b) planted faults

@pytest.mark.parametrize("wn, ok, why", [
    ("1.02", False, "property"),     # +2 %: outside netgen's 1 % tolerance
    ("0.98", False, "property"),     # -2 %
    ("1.005", True, "ok"),           # +0.5 %: inside the tolerance
    ("0.995", True, "ok"),           # -0.5 %
])
def test_lvs_width_tolerance(clean, work, wn, ok, why):
    from lvf.signoff.lvs import netgen_lvs

    _, net = clean
    sch = schematic_variant(work, f"w{wn}", wn)
    res = netgen_lvs(net, CELL, sch, CELL, work / f"w{wn}")
    assert res.ok is ok, res.summary
    assert why in res.summary
    if not ok:
        assert res.property_errors and res.unique    # topology matches, only the size is wrong


@pytest.mark.parametrize("fault, why", [
    ("nopin", "pin"),
    ("short", "do not match"),
    ("open", "do not match"),
])
def test_lvs_layout_faults(work, fault, why):
    from lvf.signoff.extract import extract_lvs
    from lvf.signoff.lvs import netgen_lvs

    rundir = work / fault
    gds = build_inverter(rundir / f"{CELL}.gds", fault)
    net = extract_lvs(gds, CELL, rundir)
    res = netgen_lvs(net, CELL, SCHEMATIC, CELL, rundir)
    assert not res.ok
    assert why in res.summary, res.summary
    if fault == "nopin":
        # the ports still equal the labels (Y has none): only LVS against the schematic sees it
        assert "Y" not in net.ports and net.ports_match and res.pin_errors
    if fault == "short":
        assert net.shorted_ports and set(net.shorted_ports[0]) == {"Y", "VSS"}
        assert not net.ports_match and res.badnets
    if fault == "open":
        assert net.ports_match and res.badnets and res.nets[0] == res.nets[1] + 1


def test_lvs_schematic_deck_and_unknown_cell(clean, work):
    """A schematic deck with the kit's model includes still matches (netgen gets its subckts only);
    a subcircuit that is defined nowhere and is no kit device fails."""
    from lvf.signoff.lvs import netgen_lvs

    _, net = clean
    deck = work / "schematics" / "deck.spice"
    deck.parent.mkdir(exist_ok=True)
    fet_models = kit.model_lib().parent / "continuous" / "models_fet.spice"
    deck.write_text(f"* deck\n.lib {kit.model_lib()} tt\n.include {fet_models}\n"
                    f".include {SCHEMATIC}\nX1 a y vdd 0 {CELL}\nV1 vdd 0 1.2\n.tran 1p 1n\n"
                    ".control\nrun\n.endc\n.end\n")
    res = netgen_lvs(net, CELL, deck, CELL, work / "deck")
    assert res.ok, res.summary
    body = [ln.lower() for ln in res.schematic_copy.read_text().splitlines() if not ln.startswith("*")]
    assert not any(ln.startswith((".lib", ".include", ".control", "x1 ", "v1 ")) for ln in body), body
    assert f".subckt {CELL}" in body[0]

    unk = schematic_variant(work, "unknown", "1").read_text().replace(
        "sky130_fd_pr__pfet_01v8_lvt", "my_pfet")
    (work / "schematics" / "unknown.spice").write_text(unk)
    res = netgen_lvs(net, CELL, work / "schematics" / "unknown.spice", CELL, work / "unknown")
    assert not res.ok and res.unknown_cells == ["my_pfet"], res.summary


def test_extract_errors(clean, work):
    from lvf.signoff.extract import extract_lvs, extract_pex
    from lvf.signoff.lvs import netgen_lvs

    gds, net = clean
    with pytest.raises(LvfError, match="no cell named"):
        extract_lvs(gds, "no_such_cell", work / "err")
    with pytest.raises(LvfError, match="style"):
        extract_pex(gds, CELL, work / "err", "ngspice(si)", "c")
    with pytest.raises(LvfError, match="mode"):
        extract_pex(gds, CELL, work / "err", "ngspice()", "r")
    with pytest.raises(LvfError, match="no .subckt"):
        netgen_lvs(net, CELL, SCHEMATIC, "other_cell", work / "err")


def test_magic_tcl_error_is_caught(work):
    """Magic exits 0 after a Tcl error: the missing sentinel must turn it into an LvfError."""
    from lvf.signoff import extract

    d = work / "tclerr"
    d.mkdir(exist_ok=True)
    script = d / "bad.tcl"
    script.write_text("no_such_magic_command 1 2 3\n"
                      f"puts {extract.SENTINEL}\nquit -noprompt\n")
    with pytest.raises(LvfError, match="bad.tcl"):
        extract._run_magic(script, d, [])
    script.write_text(f"puts {extract.SENTINEL}\nquit -noprompt\n")
    with pytest.raises(LvfError, match="no output"):
        extract._run_magic(script, d, [d / "never_written.spice"])


# ------------------------------------------------------------------ (c) parasitic extraction

PEX_RUNS = [("c", "ngspice()"), ("rc", "ngspice()"), ("c", "ngspice(hrhc)"), ("rc", "ngspice(hrhc)"),
            ("c", "ngspice(lrlc)"), ("rc", "ngspice(lrlc)")]


@pytest.fixture(scope="module")
def pex(clean, work):
    from lvf.signoff.extract import extract_pex, style_tag

    gds, _ = clean
    out = {}
    for mode, style in PEX_RUNS:
        out[f"{mode}_{style_tag(style)}"] = extract_pex(gds, CELL, work / "pex", style, mode)
    return out


def test_pex_netlists(pex):
    for tag, net in pex.items():
        assert net.is_file() and net.script.is_file(), tag
        assert set(net.ports) == PINS and net.ports_match, tag
        lines = [ln for ln in net.read_text().splitlines() if ln and not ln.startswith("*")]
        caps = [ln for ln in lines if ln[0] in "Cc"]
        res = [ln for ln in lines if ln[0] in "Rr"]
        devs = [ln for ln in lines if ln[0] in "Xx"]
        assert len(caps) >= 4, tag
        assert all(re.match(r"^C\S* \S+ \S+ [0-9.]+(e-?\d+)?f\b", c) for c in caps), tag
        assert len(devs) == 4 and all(re.search(r" w=[0-9.]+ l=0\.35$", x) for x in devs), tag
        assert (len(res) > 0) == tag.startswith("rc_"), tag


def _net_caps(path) -> dict:
    """Total capacitance (fF) on each net, by the project's parser (coupling on both nets, R-network
    nodes folded into their net)."""
    from lvf.signoff.pexcheck import capacitances

    return capacitances(path).total


def test_pex_rc_keeps_net_capacitance(pex):
    """The R+C netlist carries, net by net, the capacitance of the C-only one (Magic's extresist alone
    would count port coupling twice: see extract._FIX_CAPS_PROC)."""
    for corner in ("nom", "hrhc", "lrlc"):
        c, rc = _net_caps(pex[f"c_{corner}"]), _net_caps(pex[f"rc_{corner}"])
        assert set(c) == set(rc) == PINS, corner
        for n in PINS:
            assert c[n] > 0.05 and abs(rc[n] - c[n]) < 0.01 * c[n], (corner, n, c[n], rc[n])
    assert _net_caps(pex["c_lrlc"])["Y"] < _net_caps(pex["c_nom"])["Y"] < _net_caps(pex["c_hrhc"])["Y"]


def test_pex_hierarchical_cell(pex, work):
    """A cell with subcells: 'c' gives the flat extraction's capacitances; 'rc' is refused."""
    from lvf.signoff.extract import extract_pex

    gds = build_inverter(work / "hier" / f"{CELL}.gds", flat=False)
    net = extract_pex(gds, CELL, work / "hier", "ngspice()", "c")
    flat, hier = _net_caps(pex["c_nom"]), _net_caps(net)
    assert set(hier) == PINS and all(abs(hier[n] - flat[n]) < 0.01 * flat[n] for n in PINS), (hier, flat)
    with pytest.raises(LvfError, match="flat"):
        extract_pex(gds, CELL, work / "hier", "ngspice()", "rc")


_MAGIC_CAP = re.compile(r"^(C\S*\s+\S+\s+\S+\s+)([0-9.]+(?:e-?\d+)?)f?(\s.*)?$", re.I)


def scale_caps(src, dst: Path, factor: float) -> Path:
    """Copy of an extracted netlist with every capacitor value (Magic writes '0.123f' or '0') times
    factor; factor 0 drops the C lines. Refuses a C line it cannot read, so nothing slips through."""
    out = []
    for ln in Path(src).read_text().splitlines():
        if ln[:1] in ("C", "c"):
            m = _MAGIC_CAP.match(ln)
            assert m, f"scale_caps cannot read: {ln}"
            if factor == 0:
                continue
            ln = f"{m.group(1)}{float(m.group(2)) * factor:.6g}f{m.group(3) or ''}"
        out.append(ln)
    dst.parent.mkdir(parents=True, exist_ok=True)
    dst.write_text("\n".join(out) + "\n")
    return dst


def test_pexcheck_passes_true_netlists(pex, clean):
    """Every true netlist (C and R+C at the three styles) carries the capacitance the layout implies:
    A and Y are judged (VDD and VSS are the well/substrate nets, which are not)."""
    from lvf.signoff.pexcheck import check

    gds, _ = clean
    for tag, net in pex.items():
        res = check(net, gds, CELL)            # the style comes with the netlist
        print(tag, res.summary, res.table(), sep="\n")
        assert res.ok, (tag, res.table())
        assert {n.name for n in res.judged} == {"A", "Y"}, tag
        assert {n.name for n in res.nets if n.ok is None} == {"VDD", "VSS"}, tag
        assert all(n.extracted_ff > 0.3 for n in res.nets), tag
        assert "\n" not in res.summary and res.summary.endswith(": ok"), res.summary


@pytest.mark.parametrize("factor, ok", [
    (1.0, True),         # the rewritten copy itself still passes
    (0.0, False),        # every capacitor removed
    (0.5, False),        # every capacitance halved
    (2.0, False),        # every capacitance doubled
])
def test_pexcheck_catches_wrong_capacitance(pex, clean, work, factor, ok):
    from lvf.signoff.pexcheck import check

    gds, _ = clean
    for tag, net in pex.items():
        bad = scale_caps(net, work / "pexcheck" / f"{tag}_x{factor}.spice", factor)
        res = check(bad, gds, CELL, net.style)
        print(tag, factor, res.summary)
        assert res.ok is ok, (tag, factor, res.table())
        if factor == 0:
            assert res.judged and all(n.extracted_ff == 0 and n.ok is False for n in res.judged), tag
        if not ok:
            assert "FAIL" in res.summary, res.summary


def _delays(work: Path, nets: dict):
    """One ngspice run: tpHL/tpLH (s) of each netlist (CL = 0, 1.2 V, tt, 20 ps input edges), and
    the time constant of the first extracted capacitor of nets['c_nom'] charged through a resistor."""
    from lvf.signoff.extract import subckt_ports

    deck = work / "bench" / "delays.spice"
    deck.parent.mkdir(exist_ok=True)
    inc, inst, meas = [], [], []
    for tag, (path, cell) in nets.items():
        text = Path(path).read_text()
        text = re.sub(rf"(?im)^\.subckt\s+{cell}\s", f".subckt dut_{tag} ", text)
        cp = deck.parent / f"dut_{tag}.spice"
        cp.write_text(text)
        inc.append(f".include {cp.name}")
        node = {"A": "in", "Y": f"y_{tag}", "VDD": "vdd", "VSS": "0"}
        inst.append(f"X{tag} " + " ".join(node[p] for p in subckt_ports(cp, f"dut_{tag}")) + f" dut_{tag}")
        meas.append(f"meas tran tphl_{tag} TRIG v(in) VAL=0.6 RISE=1 TARG v(y_{tag}) VAL=0.6 FALL=1")
        meas.append(f"meas tran tplh_{tag} TRIG v(in) VAL=0.6 FALL=1 TARG v(y_{tag}) VAL=0.6 RISE=1")
    cline = next(ln for ln in Path(nets["c_nom"][0]).read_text().splitlines() if ln.startswith("C"))
    cval = float(re.match(r"^C\S* \S+ \S+ ([0-9.eE+-]+)f", cline).group(1)) * 1e-15
    rchk = 100e-12 / cval                      # tau = 100 ps if the capacitor reads as written
    inc.append(f".subckt capchk a b\nC1 a b {cline.split()[3]}\n.ends")
    deck.write_text("\n".join([
        "* lvf_inv delays per extraction",
        f".lib {kit.model_lib()} tt",
        *inc,
        "Vdd vdd 0 1.2",
        "Vin in 0 PULSE(0 1.2 100p 20p 20p 1n 2n)",
        *inst,
        "Vstep s 0 PULSE(0 1 2p 1p 1p 5n 10n)",
        f"Rchk s c {rchk:.6g}",
        "Xchk c 0 capchk",
        ".tran 0.5p 1.5n",
        ".control",
        "set num_threads=1",
        "run",
        *meas,
        "meas tran tau TRIG v(s) VAL=0.5 RISE=1 TARG v(c) VAL=0.632 RISE=1",
        "quit",
        ".endc",
        ".end",
    ]) + "\n")
    proc = subprocess.run([kit.tool("ngspice"), "-b", deck.name], cwd=deck.parent, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (deck.parent / "delays.out").write_text(proc.stdout)
    got = dict((k, float(v)) for k, v in re.findall(r"^(tp\w+|tau)\s*=\s*([0-9.eE+-]+)", proc.stdout, re.M))
    want = [f"tp{e}_{t}" for t in nets for e in ("hl", "lh")] + ["tau"]
    missing = [w for w in want if w not in got]
    assert not missing, f"ngspice gave no {missing}; see {deck.parent / 'delays.out'}"
    return got


def test_pex_simulates_and_orders(pex, clean, work):
    _, lvsnet = clean
    nets = {"none": (lvsnet, CELL)}
    nets.update({tag: (net, CELL) for tag, net in pex.items()})
    d = _delays(work, nets)
    ps = {k: v * 1e12 for k, v in d.items()}
    (work / "bench" / "delays_ps.txt").write_text(
        "\n".join(f"{k} {v:.2f}" for k, v in sorted(ps.items())) + "\n")
    # extracted capacitor values reach ngspice as written (the kit's scale=1u leaves them alone)
    assert abs(ps["tau"] - 100.0) < 3.0, ps["tau"]
    for k, v in ps.items():
        if k.startswith("tp"):
            assert 10.0 < v < 150.0, (k, v)
    for e in ("hl", "lh"):
        t = {k[5:]: v for k, v in ps.items() if k.startswith(f"tp{e}_")}
        assert t["none"] < t["c_nom"] < t["rc_nom"], (e, t)
        assert t["c_lrlc"] < t["c_nom"] < t["c_hrhc"], (e, t)
        assert t["rc_lrlc"] < t["rc_nom"] < t["rc_hrhc"], (e, t)
