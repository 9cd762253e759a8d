"""lvf.xschem and lab 1's ladder schematics: the reference (lvf/blocks/ladder/ladder.sch) and the
student's template (lvf/labs/lab1/template/ladder.sch).

Both are netlisted with the real xschem and the kit's rcfile under build/tests/xschem/. The netlist
is read back here on its own terms: the port list, the device lines, and the string walked from refn
to refp through the taps, whatever the drawing looks like. The reference is simulated with the
kit's models. Failure modes xschem does not produce on demand (a non-zero exit, no netlist, a
netlist without .subckt) come from a stand-in `xschem` script put first on PATH.
"""
import os
import re
import shutil
import stat
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from lvf import budget, kit, sim, xschem
from lvf.errors import KitError, LvfError

from conftest import BUILD, ROOT

OUT = BUILD / "xschem"
REF = ROOT / "lvf" / "blocks" / "ladder" / "ladder.sch"
TPL = ROOT / "lvf" / "labs" / "lab1" / "template" / "ladder.sch"
PORTS = ["refp", "refn", "vss"] + [f"t{k}" for k in range(1, 32)]
MODEL = "sky130_fd_pr__res_high_po_5p73"
SYMBOL = "sky130_fd_pr/res_high_po_5p73.sym"
VREFP, VREFN = 1.11, 0.79


@pytest.fixture(scope="session")
def xs_kit():
    """The kit files and tools these tests use; without them a test fails with 'nokit'."""
    try:
        found = {"rc": kit.xschem_rc(), "xschem": kit.tool("xschem"), "lib": kit.model_lib(),
                 "ngspice": kit.tool("ngspice"), "sym": kit.pdk_dir() / "libs.tech" / "xschem" / SYMBOL}
        if not found["sym"].is_file():
            raise KitError(f"{found['sym']} not found in the process kit")
        return found
    except KitError as e:
        msg = str(e)
    pytest.fail(msg, pytrace=False)


def fresh(name) -> Path:
    d = OUT / name
    if d.exists():
        shutil.rmtree(d)
    d.mkdir(parents=True)
    return d


@pytest.fixture(scope="session")
def nets(xs_kit):
    """Both schematics netlisted once: {'ref': path, 'tpl': path}; prints each run's wall time."""
    out, times = {}, {}
    for key, sch in (("ref", REF), ("tpl", TPL)):
        t0 = time.monotonic()
        out[key] = xschem.netlist(sch, fresh(f"net_{key}"), cell="ladder")
        times[key] = time.monotonic() - t0
    print(f"\nxschem netlisting: reference {times['ref']:.2f} s, template {times['tpl']:.2f} s")
    return out


def spice_lines(path):
    """Lines of a SPICE file with '+' continuations joined and '*' comments dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        s = raw.strip()
        if not s or s.startswith("*"):
            continue
        if s.startswith("+"):
            out[-1] += " " + s[1:]
        else:
            out.append(s)
    return out


def body(path, cell="ladder"):
    """(ports, instance lines) of .subckt `cell`."""
    lines = spice_lines(path)
    heads = [i for i, s in enumerate(lines) if s.split()[0].lower() == ".subckt" and s.split()[1] == cell]
    assert len(heads) == 1, f"{path}: {len(heads)} .subckt {cell} lines"
    i = heads[0]
    j = next(k for k in range(i, len(lines)) if lines[k].split()[0].lower() == ".ends")
    return lines[i].split()[2:], lines[i + 1:j]


def resistors(path):
    """{name: (node_a, node_b, body, L, mult, m)} of the subckt's instances; every line must be one."""
    _, insts = body(path)
    out = {}
    for s in insts:
        tok = s.split()
        assert tok[4] == MODEL, f"{path}: not a {MODEL}: {s}"
        par = dict(t.split("=", 1) for t in tok[5:])
        out[tok[0]] = (tok[1], tok[2], tok[3], float(par["L"]), float(par["mult"]), float(par["m"]))
    return out


def walk(res):
    """The nodes met walking the string from refn: at each node the one resistor not yet used."""
    nodes, used, here = ["refn"], set(), "refn"
    while True:
        nxt = [(n, r) for n, r in res.items() if n not in used and here in r[:2]]
        if not nxt:
            return nodes, used
        assert len(nxt) == 1, f"node {here} has {len(nxt)} unused resistors: a branch, not a string"
        n, r = nxt[0]
        used.add(n)
        here = r[1] if r[0] == here else r[0]
        nodes.append(here)


def symbol_formula(sym):
    """(head, body, width) of the symbol's R = (head + body * L / width) / mult."""
    m = re.search(r"\(([\d.]+) \+ ([\d.]+) \* @L / ([\d.]+)\) / @mult", Path(sym).read_text())
    assert m, f"no resistance formula in {sym}"
    return tuple(float(x) for x in m.groups())


# --- the two schematics --------------------------------------------------------------------------

@pytest.mark.parametrize("key", ["ref", "tpl"])
def test_subckt_and_ports(nets, key):
    net = nets[key]
    assert net.parent.parent == OUT and net.name == "ladder.spice"
    assert xschem.ports(net, "ladder") == PORTS
    ports, _ = body(net)
    assert ports == PORTS


@pytest.mark.parametrize("key", ["ref", "tpl"])
def test_one_string_refn_to_refp(nets, key):
    res = resistors(nets[key])
    assert len(res) == 32
    nodes, used = walk(res)
    assert nodes == ["refn"] + [f"t{k}" for k in range(1, 32)] + ["refp"]
    assert used == set(res)
    assert {r[2] for r in res.values()} == {"vss"}


def test_symbol_formula_is_the_kits(xs_kit):
    assert symbol_formula(xs_kit["sym"]) == (70.11, 323.29, 5.73)


@pytest.mark.parametrize("key, l_um, mult, seg, total", [
    ("ref", 0.60, 2, 51.98, 1663.6),   # 53.4 ohm in simulation (test_reference_simulates)
    ("tpl", 5.73, 1, 393.4, 12589.1),  # the symbol's default: not sized
])
def test_segments_by_the_symbols_formula(nets, xs_kit, key, l_um, mult, seg, total):
    head, per_um, width = symbol_formula(xs_kit["sym"])
    res = resistors(nets[key])
    sizes = {(r[3], r[4], r[5]) for r in res.values()}
    assert sizes == {(l_um, mult, mult)}, sizes
    r_seg = [(head + per_um * r[3] / width) / r[4] for r in res.values()]
    assert all(r == pytest.approx(seg, abs=0.05) for r in r_seg)
    assert sum(r_seg) == pytest.approx(total, abs=0.5)


def test_template_is_the_symbols_default(xs_kit):
    """Every segment of the template carries the symbol's template values, unchanged."""
    tmpl = re.search(r'template="([^"]*)"', Path(xs_kit["sym"]).read_text()).group(1)
    defaults = dict(t.split("=", 1) for t in tmpl.split() if "=" in t)
    text = TPL.read_text()
    insts = re.findall(r"^C \{" + re.escape(SYMBOL) + r"\} [-\d. ]+\{([^}]*)\}", text, re.M)
    assert len(insts) == 32
    for attrs in insts:
        a = dict(t.split("=", 1) for t in attrs.split())
        assert (a["L"], a["mult"], a["model"]) == (defaults["L"], defaults["mult"], defaults["model"])
    assert "Your task" in text and "Keep the cell name ladder" in text


def deck(net, title):
    taps = "".join(f'let d{k} = v(t{k})\necho "RESULT t{k} $&d{k}"\n' for k in range(1, 32))
    return f"""* {title}
* EXPECT iref
.include {net}
Xdut {' '.join(PORTS)} ladder
Vrefp refp 0 dc {VREFP}
Vrefn refn 0 dc {VREFN}
Vss vss 0 0
* The models come after the instances: ngspice 45 applies an instance's m= through the nested kit
* subckts (res_high_po_5p73 calls res_high_po) only then; with the .lib first, m=2 is lost.
.lib {kit.model_lib()} tt
.control
op
let iref = -i(vrefp)
echo "RESULT iref $&iref"
{taps}.endc
.end
"""


def test_reference_simulates(nets, xs_kit):
    """Taps at the ideal division; the current that of the budget's string (lvf.budget.LADDER_R).
    The template runs too: 32 segments at the default size simulate within 2 % of the formula."""
    runs = {"ref": (nets["ref"], fresh("sim_ref")), "tpl": (nets["tpl"], fresh("sim_tpl"))}
    with ThreadPoolExecutor(2) as pool:
        futs = {k: pool.submit(sim.run, deck(n, f"ladder {k} at tt"), d) for k, (n, d) in runs.items()}
        res = {k: f.result() for k, f in futs.items()}
    span = VREFP - VREFN
    r = res["ref"]
    for k in range(1, 32):
        ideal = VREFN + span * k / 32
        assert abs(r[f"t{k}"] - ideal) <= 1e-3 * ideal, (k, r[f"t{k}"], ideal)
    i_ideal = span / budget.LADDER_R
    seg = span / r["iref"] / 32
    print(f"\nreference: I = {r['iref'] * 1e6:.2f} uA ({r['iref'] / i_ideal - 1:+.2%}), "
          f"segment {seg:.2f} ohm; template: {span / res['tpl']['iref'] / 32:.1f} ohm a segment")
    assert abs(r["iref"] / i_ideal - 1) <= 0.02
    assert seg == pytest.approx(budget.LADDER_R / 32, rel=0.01)
    assert span / res["tpl"]["iref"] == pytest.approx(12589.1, rel=0.02)


# --- HOME and parallel runs ----------------------------------------------------------------------

def test_empty_home(xs_kit, monkeypatch):
    home = fresh("empty_home") / "home"
    home.mkdir()
    monkeypatch.setenv("HOME", str(home))
    net = xschem.netlist(REF, OUT / "empty_home" / "out", cell="ladder")
    assert xschem.ports(net, "ladder") == PORTS
    assert list(home.iterdir()) == []  # xschem's own HOME is a folder of the run


@pytest.mark.parametrize("kind", ["file", "read_only", "unset"])
def test_home_not_writable(xs_kit, monkeypatch, kind):
    d = fresh(f"home_{kind}")
    home = d / "home"
    if kind == "file":  # not a folder: nobody, root included, can make ~/.xschem in it
        home.write_text("not a folder\n")
        monkeypatch.setenv("HOME", str(home))
    elif kind == "read_only":  # root writes there all the same: the check is that nothing is written
        home.mkdir()
        home.chmod(stat.S_IRUSR | stat.S_IXUSR)
        monkeypatch.setenv("HOME", str(home))
    else:
        monkeypatch.delenv("HOME", raising=False)
    try:
        net = xschem.netlist(REF, d / "out", cell="ladder")
    finally:
        if kind == "read_only":
            home.chmod(stat.S_IRWXU)
    assert len(resistors(net)) == 32
    if kind == "file":
        assert home.read_text() == "not a folder\n"
    elif kind == "read_only":
        assert list(home.iterdir()) == []


def test_parallel_runs(xs_kit):
    d = fresh("parallel")
    with ThreadPoolExecutor(2) as pool:
        futs = [pool.submit(xschem.netlist, REF, d / f"run{i}", "ladder") for i in (1, 2)]
        a, b = (f.result() for f in futs)
    assert a != b and a.parent != b.parent
    assert body(a)[1] == body(b)[1]
    assert resistors(a) == resistors(b) and len(resistors(a)) == 32


# --- errors ----------------------------------------------------------------------------------------

def one_line_naming(exc, sch, *words):
    msg = str(exc.value)
    assert "\n" not in msg, msg
    assert str(sch) in msg, msg
    for w in words:
        assert w in msg, msg
    return msg


def write(d, name, text):
    p = d / name
    p.write_text(text)
    return p


HEADER = "v {xschem version=3.4.7 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"


def segment(name, y, sym=SYMBOL):
    return f"C {{{sym}}} 0 {y} 0 0 {{name={name} L=0.48 model=res_high_po_5p73 spiceprefix=X mult=2}}\n"


def pin(name, lab, y):
    return f"C {{devices/iopin.sym}} -200 {y} 0 1 {{name={name} lab={lab}}}\n"


def test_error_missing_file(xs_kit):
    sch = OUT / "errors" / "nothere.sch"
    with pytest.raises(LvfError) as e:
        xschem.netlist(sch, fresh("err_missing"))
    one_line_naming(e, sch, "not found")


@pytest.mark.parametrize("case, text, words", [
    ("garbage", "hello world\nthis is { not a schematic\n", ["not an xschem file"]),
    ("empty", "", ["not an xschem file", "empty"]),
    ("midline", HEADER + "junk junk\n" + segment("R1", 0), ["not an xschem file", "line 7", "junk"]),
    ("truncated", HEADER + "C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1\nL=0.48\n",
     ["not an xschem file", "line 7", "never closed"]),
    ("binary", "\x00\x01\x02\xff" * 64, ["not an xschem file"]),
])
def test_error_not_an_xschem_file(xs_kit, case, text, words):
    d = fresh(f"err_{case}")
    sch = write(d, "ladder.sch", text)
    with pytest.raises(LvfError) as e:
        xschem.netlist(sch, d / "out")
    one_line_naming(e, sch, *words)
    assert not (d / "out").exists()  # refused before xschem ran


def test_error_symbol_missing(xs_kit):
    d = fresh("err_symbol")
    sch = write(d, "ladder.sch", HEADER + pin("p1", "a", 0) + pin("p2", "b", 20)
                + segment("R1", 0) + segment("R2", 80, sym="sky130_fd_pr/res_nosuch_5p73.sym"))
    with pytest.raises(LvfError) as e:
        xschem.netlist(sch, d / "out")
    one_line_naming(e, sch, "symbol", "res_nosuch_5p73", "R2")


def test_error_no_pins(xs_kit):
    d = fresh("err_nopins")
    sch = write(d, "ladder.sch", HEADER + segment("R1", 0) + segment("R2", 80))
    with pytest.raises(LvfError) as e:
        xschem.netlist(sch, d / "out")
    one_line_naming(e, sch, "no pins", "no ports")


def test_error_wrong_cell(nets):
    d = fresh("err_cell")
    with pytest.raises(LvfError) as e:
        xschem.netlist(REF, d / "out", cell="ladder2")
    one_line_naming(e, REF, "'ladder'", "'ladder2'")
    assert xschem.netlist(REF, d / "out", cell="ladder").is_file()


def test_error_source_folder(xs_kit):
    d = fresh("err_source")
    sch = d / "ladder.sch"
    shutil.copy(REF, sch)
    with pytest.raises(LvfError) as e:
        xschem.netlist(sch, d)
    one_line_naming(e, sch, "own folder")
    assert sorted(p.name for p in d.iterdir()) == ["ladder.sch"]


def test_error_file_name_not_a_cell_name(xs_kit):
    d = fresh("err_name")
    sch = d / "my ladder.sch"
    shutil.copy(REF, sch)
    with pytest.raises(LvfError) as e:
        xschem.netlist(sch, d / "out")
    one_line_naming(e, sch, "'my ladder'", "cannot name a subckt")


def test_folders_with_odd_characters(xs_kit):
    """xschem takes a space, brackets, braces and '$' in the folders of the file and the run."""
    d = fresh("odd") / "a b[1]{x}$y"
    d.mkdir()
    sch = d / "ladder.sch"
    shutil.copy(REF, sch)
    net = xschem.netlist(sch, d / "out put", cell="ladder")
    assert net.parent == d / "out put" and len(resistors(net)) == 32


def test_error_no_kit(xs_kit, monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError) as e:
        xschem.netlist(REF, fresh("err_nokit"))
    assert str(e.value).startswith("nokit") and "\n" not in str(e.value)


STAND_INS = {
    "exit3": ("exit 3\n", ["exited with 3"]),
    "nothing": ("exit 0\n", ["wrote no netlist"]),
    "nosubckt": ('for a; do [ "$prev" = -o ] && d=$a; prev=$a; done\n'
                 'printf "** no subckt\\nXR1 a b vss r\\n.end\\n" > "$d/ladder.spice"\n', ["no .subckt"]),
}


@pytest.mark.parametrize("case", sorted(STAND_INS))
def test_error_xschem_run(xs_kit, monkeypatch, case):
    """A stand-in xschem first on PATH; a netlist left by an earlier run must not stand in."""
    script, words = STAND_INS[case]
    d = fresh(f"err_{case}")
    bindir = d / "bin"
    bindir.mkdir()
    fake = write(bindir, "xschem", "#!/bin/sh\n" + script)
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bindir}{os.pathsep}{os.environ['PATH']}")
    out = d / "out"
    out.mkdir()
    write(out, "ladder.spice", ".subckt ladder refp refn vss\nXR1 refn refp vss r\n.ends\n")  # stale
    with pytest.raises(LvfError) as e:
        xschem.netlist(REF, out, cell="ladder")
    one_line_naming(e, REF, *words)
