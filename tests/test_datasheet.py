"""Outputs a student can trust: the printed table (120 columns, nothing cut), the short LVS and DRC
summaries, the cause of each ngspice failure (tests/cases/ngspice_*.cir), the JSON record, the
datasheet and its plots.

The printed table is read back with tests/tables.py's parse_table(), as test_signoff.py and test_cli.py do.
"""
import hashlib
import json
import math
import re
import struct
import subprocess
import zlib
from pathlib import Path

import numpy as np
import pytest

from lvf import datasheet, kit, plots, sim, spec
from lvf.errors import LvfError, SimError
from lvf.report import TABLE_WIDTH, Line, Report
from lvf.signoff import drc, lvs

from conftest import BUILD, CASES, ROOT

OUT = BUILD / "datasheet"

from tables import parse_table


def _bare(text):
    return "".join(text.split())


# ---------------------------------------------------------------- the table

LONG_NOTE = ("LVS FAIL: 16/18 devices, 14/15 nets; differ: 12 nets, 12 devices, 6 pins, 0 properties; "
             "first: vdd, ta, tb; report /work/some/very/long/folder/of/a/student/build/comparator/lvs/"
             "comparator_with_a_long_cell_name_for_the_test.lvs.out " + "and more words " * 12)
LONG_FIGURE = ("a figure whose name is far longer than any column could hold, so that it must wrap onto "
               "three or more continuation lines under its own column")


def _report():
    r = Report("comparator")
    r.add_row("decisions", 0, "tt", "sch", step="cmp_sense", note="outp high for inp > inn: 2 static "
              "decisions at +-4 LSB, ports wired by name")
    r.add_row("fcmp_tcq", 0.41834e-9, "tt", "sch", scale=1e9, note="8.4 % of the period")
    r.add_row("fcmp_tcq", math.nan, "ss", "pex rc", scale=1e9, note="no edge after the clock")
    r.add_row("fcmp_power", 34.5384e-6, "ff", "pex rc", scale=1e6, note="sch 34.54 uW")
    r.add_row("fcmp_offset_sigma", 16.54e-3, "tt_mm", "sch", scale=1e3, note="30 draws, seed 11")
    r.add_row("cmp_offset_sys", None, "ss", "pex c", scale=1e3)
    r.add_row("cmp_area", 1e9, step="layout")                                   # INFO miss
    r.add_row("lad_mc_dnl", 0.027915, "tt", "sch", step="lad_mismatch")
    r.add_row("cmp_lvs", 9, step="lvs", note=LONG_NOTE)
    r.lines.append(Line("extra", "tt", "sch", LONG_FIGURE, math.inf, "dB", ">= 29", "FAIL", LONG_NOTE))
    r.lines.append(Line("extra", "ff", "sch", LONG_FIGURE, -math.inf, "dB", ">= 29", "FAIL"))
    r.lines.append(Line("extra", "ff", "sch", "short", 123456789, "count", "<= 0", "FAIL", "x"))
    r.add_error("drc_magic", "magic DRC of comparator did not finish (no sentinel line, exit 1); see "
                "/work/main/build/comparator/drc_magic/magic_drc.log", "tt", "sch")
    return r


def test_table_fits_120_columns_and_holds_every_value():
    r = _report()
    text = r.table()
    assert max(len(ln) for ln in text.splitlines()) <= TABLE_WIDTH, text
    rows = parse_table(text)
    assert len(rows) == len(r.lines), text
    for row, ln in zip(rows, r.lines):
        assert row[:3] == (ln.step, ln.corner, ln.view), row
        assert row[3] == " ".join(ln.figure.split()), row
        assert (row[4], row[5], row[6], row[7]) == (ln.shown(), ln.unit, ln.limit, ln.status), row
        assert _bare(row[8]) == _bare(ln.note), row
    # numbers, statuses and limits are whole on the line of their row
    first = [ln for ln in text.splitlines()[2:-1] if not ln.startswith(" ")]
    for ln, line in zip(first, r.lines):
        assert re.search(rf"(^|  ){re.escape(line.shown())}(  |$)", ln), ln
        assert f"  {line.limit}" in ln or not line.limit, ln
        assert re.search(rf"  {re.escape(line.status)}(  |$)", ln), ln
    assert any(len(ln) > 100 for ln in text.splitlines())           # the room is used
    assert len([row for row in rows if row[3] == LONG_FIGURE]) == 2      # wrapped, joined back


def test_a_short_note_stays_beside_its_status():
    r = Report("comparator")
    r.add_row("fcmp_power", 34.5384e-6, "ff", "sch", scale=1e6, note="sch 34.54 uW")
    lines = r.table().splitlines()
    assert len(lines) == 4 and lines[2].endswith("PASS  sch 34.54 uW"), lines
    assert parse_table(r.table())[0][8] == "sch 34.54 uW"


def test_the_reader_refuses_a_shifted_line():
    text = _report().table().splitlines()
    row = next(i for i, ln in enumerate(text) if ln.startswith("cmp_offset"))
    text[row] = text[row].replace("  ", "   ", 1)                           # every column one right
    with pytest.raises(AssertionError):
        parse_table("\n".join(text))


@pytest.mark.parametrize("value, unit, shown", [
    (None, "ns", "no output edge"), (math.nan, "ns", "no output edge"), (None, "mV", "-"),
    (math.nan, "count", "-"), (math.inf, "dB", "> range"), (-math.inf, "ns", "< range"),
    (0.418347, "ns", "0.4183"), (3, "count", "3"), (0.0, "count", "0"),
])
def test_line_shows_a_missing_value_by_what_it_means(value, unit, shown):
    assert Line("s", "tt", "sch", "f", value, unit, "<= 1", "FAIL").shown() == shown


# ---------------------------------------------------------------- LVS and DRC summaries

@pytest.fixture(scope="module")
def faulted_lvs(kit_ok):
    """netgen LVS of the test inverter with its Y strap cut (test_extract_lvs.build_inverter)."""
    from lvf.signoff.extract import extract_lvs
    from test_extract_lvs import CELL, SCHEMATIC, build_inverter

    out = {}
    for fault in ("open", None):
        d = OUT / "lvs" / (fault or "clean")
        gds = build_inverter(d / f"{CELL}.gds", fault)
        out[fault] = lvs.netgen_lvs(extract_lvs(gds, CELL, d), CELL, SCHEMATIC, CELL, d)
    return out


def test_lvs_brief_of_a_real_failure_is_short_and_names_a_net(faulted_lvs):
    res = faulted_lvs["open"]
    assert not res.ok
    text = lvs.brief(res)
    assert "\n" not in text and len(text) <= 200, text
    assert text.startswith("LVS FAIL: 5/4 nets, 2/2 devices (layout/schematic); differ: 2 nets, "
                           "0 devices, 0 pins, 0 properties; first: Y, a_"), text
    path = Path(text.rsplit("; report ", 1)[1])
    assert (path if path.is_absolute() else Path.cwd() / path).resolve() == res.report.resolve()
    ok = lvs.brief(faulted_lvs[None])
    assert ok.startswith("LVS ok: 4/4 nets, 2/2 devices, 4 pins match uniquely; report "), ok


def test_lvs_brief_puts_named_nets_first_and_stays_short(tmp_path, monkeypatch):
    """A netgen JSON report with 60 auto-named nets before two named ones (the shape of a
    student's layout with stray wiring): the named nets come first, the line stays short."""
    auto = [[f"a_n{i}_{2 * i}#", [["sky130_fd_pr__nfet_01v8_lvt", "1|3", 1]]] for i in range(60)]
    group = [auto + [["outp", [["x", "2", 1]]]], [["outn", [["x", "2", 1]]], ["(no matching net)", []]]]
    cell = {"name": ["cmp", "cmp"], "devices": [[["n", 18]], [["n", 18]]], "nets": [75, 15],
            "badnets": [group], "badelements": [],
            "pins": [["outp", "(no matching pin)"], ["outp", "vdd"]]}
    monkeypatch.chdir(tmp_path)                 # the report's path is shown from here
    report = tmp_path / "deep" / "folder" / "cmp.lvs.out"
    report.parent.mkdir(parents=True)
    report.write_text("Final result: Netlists do not match.\n")
    (tmp_path / "cmp.lvs.json").write_text(json.dumps([cell]))
    res = lvs.LvsResult(ok=False, summary="", layout_cell="cmp", schematic_cell="cmp",
                        devices=(18, 18), nets=(75, 15), pin_errors=["cmp: vdd"],
                        report=report, json_report=tmp_path / "cmp.lvs.json", badnets=1)
    text = lvs.brief(res)
    assert text == ("LVS FAIL: 75/15 nets, 18/18 devices (layout/schematic); differ: 61 nets, 0 devices, "
                    "1 pin, 0 properties; first: outp, outn, vdd; report deep/folder/cmp.lvs.out"), text
    # too narrow for any name: the names go, the counts and the path stay
    assert lvs.brief(res, width=120) == text.replace("; first: outp, outn, vdd", "")


def test_drc_brief_orders_rules_by_count(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)                 # the reports' paths are shown from here
    rules = {"a.1": 1, "poly.2": 6, "licon.8a": 2, "m1.2": 3, "nwell.4": 2, "z.9": 1}
    r = drc.DrcResult("magic", "c", 15, rules, report=tmp_path / "magic_drc.rpt")
    assert drc.brief(r) == "poly.2: 6, m1.2: 3, licon.8a: 2, nwell.4: 2, +2 more rules (2 items); " \
                           "report magic_drc.rpt"
    k = drc.DrcResult("klayout", "c", 4, {"poly.2": 4}, report=tmp_path / "klayout_drc.lyrdb")
    assert drc.brief(k, r, n=2) == ("magic poly.2: 6, klayout poly.2: 4, +5 more rules (9 items); "
                                    "reports klayout_drc.lyrdb, magic_drc.rpt")
    clean = drc.DrcResult("npc", "c", 0, {}, report=tmp_path / "npc_check.rpt")
    assert drc.brief(clean) == "no violations; report npc_check.rpt"


def test_drc_brief_of_real_runs_lists_the_largest_rules_first(kit_ok):
    """Magic drc(full) and the KLayout deck on a cell with five narrow met1 strips, two narrow met2
    strips and one narrow li1 strip: the met1 rule leads, though li1's comes first by name."""
    import klayout.db as kdb
    from lvf.layout import tech

    d = OUT / "drc_counts"
    d.mkdir(parents=True, exist_ok=True)
    ly = tech.new_layout()
    top = ly.create_cell("drc_counts")
    um = tech.dbu
    for layer, n, y in (("met1", 5, 0), ("met2", 2, 5), ("li1", 1, 10)):
        for i in range(n):
            top.shapes(tech.layer(ly, layer)).insert(kdb.Box(um(2 * i), um(y), um(2 * i + 0.1), um(y + 1)))
    gds = d / "drc_counts.gds"
    ly.write(str(gds))
    for res in (drc.magic_drc(gds, "drc_counts", d / "magic"), drc.klayout_drc(gds, "drc_counts", d / "klayout")):
        text = drc.brief(res)
        shown = re.findall(r"(\S+): (\d+)[,;]", text.split("; report ")[0] + ";")
        counts = [int(n) for _, n in shown]
        assert len(shown) >= 3 and counts == sorted(counts, reverse=True), text
        assert counts[0] == max(res.rules.values()) and shown[0][0].startswith("m"), (text, res.rules)
        assert min(res.rules).startswith("li"), res.rules            # first by name, not shown first
        assert Path(text.rsplit("; report ", 1)[1]).resolve() == res.report.resolve(), text


# ---------------------------------------------------------------- ngspice failures

CAUSES = {
    "ngspice_ok": None,
    "ngspice_decisions_raw": None,
    "ngspice_missing_include": "a file the deck includes (.include) is missing",
    "ngspice_missing_lib": "the model library file (.lib) is missing",
    "ngspice_lib_section": "the model library has no section for the corner the deck asks for",
    "ngspice_unknown_model": "a device names a model that no included file defines",
    "ngspice_model_bin": "no model bin covers a device's W and L (a sliver",
    "ngspice_unknown_subckt": "the netlist calls a subcircuit that no included file defines",
    "ngspice_subckt_ports": "a subcircuit is called with the wrong number of ports",
    "ngspice_no_ends": "a .subckt has no matching .ends",
    "ngspice_few_nodes": "a device line has too few nodes or values",
    "ngspice_unknown_parameter": "a device line sets a parameter its model does not have",
    "ngspice_no_function": "an expression calls a function ngspice does not have",
    "ngspice_bad_expression": "the netlist has a malformed expression",
    "ngspice_undefined_param": "the netlist uses a parameter that no .param defines",
    "ngspice_unknown_dot": "the netlist has an unknown dot command",
    "ngspice_ignored_line": "a device line was ignored (too few nodes or no value)",
    "ngspice_shorted_source": "a voltage source has both terminals on one node",
    "ngspice_bsim_geometry": "a device's size is impossible for its model",
    "ngspice_dc_sweep": "the DC sweep did not converge",
    "ngspice_no_op": "no DC operating point",
    "ngspice_timestep": "the transient did not converge part-way (timestep too small",
    "ngspice_write_fail": "an output file could not be written",
    "ngspice_bad_tran": "an analysis was aborted",
}
# what ngspice prints for failures no case deck provokes on its own (the table's last resorts)
GENERIC = {
    "Fatal error: instance q1 has an unknown fault\n": "a fatal error stopped the run",
    "Error on line 3 or its substitute:\n  r1 a 0 1k\n  something new\n":
        "a line of the netlist was refused",
}


def _first_cause(text):
    return next(((i, what) for i, (pat, what) in enumerate(sim.FAIL_PATTERNS) if pat.search(text)),
                (None, None))


@pytest.fixture(scope="module")
def ngspice_cases(kit_ok):
    """Each case deck run by lvf.sim.run: (error text or None, log text)."""
    out = {}
    for case in sorted(CASES.glob("ngspice_*.cir")):
        deck = case.read_text().replace("@MODEL_LIB@", str(kit.model_lib()))
        rundir = OUT / "ngspice" / case.stem
        try:
            sim.run(deck, rundir)
            err = None
        except SimError as e:
            err = str(e)
        out[case.stem] = (err, (rundir / "bench.log").read_text(errors="replace"))
    return out


def test_every_case_deck_has_its_cause(ngspice_cases):
    assert set(ngspice_cases) == set(CAUSES)


@pytest.mark.parametrize("case", sorted(CAUSES))
def test_each_ngspice_failure_gives_its_cause(ngspice_cases, case):
    err, log = ngspice_cases[case]
    want = CAUSES[case]
    if want is None:
        assert err is None and _first_cause(log) == (None, None), (err, log)
    else:
        assert err is not None and err.startswith(f"ngspice: {want}"), (err, log)
        assert err.endswith(f"(see {OUT / 'ngspice' / case / 'bench.log'})"), err


def test_every_pattern_names_a_cause_something_provokes(ngspice_cases):
    hit = {_first_cause(log)[0] for _, log in ngspice_cases.values()}
    for text, want in GENERIC.items():
        i, what = _first_cause(text)
        assert what.startswith(want), (text, what)
        hit.add(i)
    assert hit - {None} == set(range(len(sim.FAIL_PATTERNS))), sorted(hit - {None})


# ---------------------------------------------------------------- JSON

def test_json_round_trips_every_line(tmp_path):
    r = _report()
    r.meta.update(command="lvf signoff comparator --mc 3", n_mc=3, seed=11, corners=["tt", "ss"],
                  reference=False)
    path = datasheet.write_json(r, tmp_path / "run.json")
    raw = json.loads(path.read_text(), parse_constant=lambda c: pytest.fail(f"bare {c} in JSON"))
    assert len(raw["lines"]) == len(r.lines)
    assert all(set(d) >= {"row", "corner", "view", "value", "unit", "limit", "status", "note"}
               for d in raw["lines"])
    meta, lines = datasheet.read_json(path)
    assert {k: meta[k] for k in r.meta} == r.meta
    assert meta["cell"] == "comparator" and meta["verdict"] == "ERROR" and meta["exit_code"] == 2
    assert len(lines) == len(r.lines)
    for a, b in zip(lines, r.lines):
        for f in ("row", "step", "corner", "view", "figure", "unit", "limit", "status", "note"):
            assert getattr(a, f) == getattr(b, f), f
        if isinstance(b.value, float) and math.isnan(b.value):
            assert math.isnan(a.value)
        else:
            assert a.value == b.value and a.shown() == b.shown(), (a.value, b.value)


# ---------------------------------------------------------------- plots

def png_info(path):
    """(width, height, text chunks) of a PNG, every chunk's CRC checked."""
    data = Path(path).read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n", path
    pos, chunks, text = 8, [], {}
    while pos < len(data):
        n, kind = struct.unpack(">I4s", data[pos:pos + 8])
        body = data[pos + 8:pos + 8 + n]
        (crc,) = struct.unpack(">I", data[pos + 8 + n:pos + 12 + n])
        assert zlib.crc32(kind + body) == crc, (path, kind)
        chunks.append(kind)
        if kind == b"tEXt":
            k, v = body.split(b"\0", 1)
            text[k.decode("latin-1")] = v.decode("latin-1")
        elif kind == b"iTXt":
            k, rest = body.split(b"\0", 1)
            text[k.decode("latin-1")] = rest[2:].split(b"\0", 2)[2].decode("utf-8")
        pos += 12 + n
    assert chunks[0] == b"IHDR" and chunks[-1] == b"IEND" and b"IDAT" in chunks, chunks
    w, h = struct.unpack(">II", data[16:24])
    return w, h, text


def _sensible(path, min_bytes=5000):
    w, h, text = png_info(path)
    assert 400 <= w <= 3000 and 250 <= h <= 3000 and Path(path).stat().st_size >= min_bytes, (w, h)
    return text


@pytest.fixture(scope="module")
def plotted(kit_ok):
    d = OUT / "plots"
    sim.run((CASES / "ngspice_decisions_raw.cir").read_text(), d / "raw")
    wave = plots.decisions_waveform(d / "raw" / "decisions.raw", d / "decisions_tt.png",
                                    "decisions, tt, schematic")
    offsets = np.random.default_rng(11).normal(0.8, 12.5, 30)
    hist = plots.offset_histogram(offsets, d / "offset_tt_mm.png", "offset, tt_mm, seed 11")
    from test_extract_lvs import CELL, build_inverter

    gds = build_inverter(d / f"{CELL}.gds")
    lay = plots.layout(gds, CELL, d / "layout.png")
    return {"wave": wave, "hist": hist, "layout": lay, "offsets": offsets, "gds": gds}


def test_plots_are_pngs_of_a_sensible_size(plotted):
    for k in ("wave", "hist", "layout"):
        assert Path(plotted[k]).is_file(), k
        _sensible(plotted[k], min_bytes=2000 if k == "layout" else 5000)
    assert png_info(plotted["wave"])[2]["Title"] == "decisions, tt, schematic"


def test_histogram_title_holds_the_sample_sigma(plotted):
    title = _sensible(plotted["hist"])["Title"]
    x = plotted["offsets"]
    m = re.search(r"mean (\S+) mV, sigma (\S+) mV, (\d+) draws$", title)
    assert m, title
    assert m.group(2) == f"{np.std(x, ddof=1):.4g}" != f"{np.std(x):.4g}", title
    assert m.group(1) == f"{np.mean(x):+.4g}" and int(m.group(3)) == len(x)


def test_plots_refuse_bad_input(tmp_path):
    with pytest.raises(LvfError, match="at least 2"):
        plots.offset_histogram([1.0, math.nan], tmp_path / "h.png", "x")
    bad = tmp_path / "bad.raw"
    bad.write_bytes(b"Title: x\nPlotname: y\nFlags: real\nNo. Variables: 2\nNo. Points: 1\n"
                    b"Variables:\n\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nValues:\n 0\t0\n\t1\n")
    with pytest.raises(LvfError, match="lacks v\\(clk\\)"):
        plots.decisions_waveform(bad, tmp_path / "w.png", "x")


# ---------------------------------------------------------------- datasheet

def _sheet_report():
    r = Report("comparator")
    r.add_row("fcmp_tcq", 0.41834e-9, "tt", "sch", scale=1e9, note="8.4 % of the period")
    r.add_row("fcmp_power", 34.5384e-6, "ff", "pex rc", scale=1e6)
    r.add_row("decisions", 0, "ss", "sch")
    r.add_row("fcmp_offset_sigma", 16.54e-3, "tt_mm", "sch", scale=1e3, note="30 draws | seed 11")
    r.add_row("fcmp_tcq", math.nan, "ss", "pex rc", scale=1e9)
    r.add_row("cmp_area", 227.13, step="layout")
    r.meta.update(command="lvf signoff comparator --mc 30 --seed 11", n_mc=30, seed=11,
                  corners=["tt", "ss", "ff"])
    return r


def _md_rows(text):
    return [[c.strip() for c in re.split(r"(?<!\\)\|", ln)[1:-1]] for ln in text.splitlines()
            if ln.startswith("| ") and not ln.startswith("| step")]


def test_datasheet_holds_every_figure_with_its_margin_and_the_layout_checksum(plotted, tmp_path):
    r = _sheet_report()
    pngs = {"decisions at tt": plotted["wave"], "offset histogram": plotted["hist"],
            "layout": plotted["layout"]}
    md = datasheet.write_markdown(r, tmp_path / "sheet", {"gds": plotted["gds"], "plots": pngs})
    text = md.read_text()
    assert md.name == "datasheet.md"
    facts = {row[0]: row[1] for row in _md_rows(text) if len(row) == 2}
    assert facts["command"] == "`lvf signoff comparator --mc 30 --seed 11`"
    assert facts["seed"] == "11" and facts["draws"] == "30" and facts["corners"] == "tt, ss, ff"
    assert facts["layout sha256"] == f"`{hashlib.sha256(Path(plotted['gds']).read_bytes()).hexdigest()}`"
    assert facts["layout stream"] == f"`{Path(plotted['gds']).resolve()}`"
    assert facts["verdict"] == "**FAIL**" and re.match(r"\d{4}-\d\d-\d\d \d\d:\d\d:\d\d UTC", facts["date"])
    git = subprocess.run(["git", "describe", "--always", "--dirty"], cwd=ROOT / "lvf",
                         capture_output=True, text=True)
    assert git.returncode == 0 and facts["source revision"] == f"`{git.stdout.strip()}`"
    assert re.fullmatch(r"45\S*", facts["ngspice"]) and re.match(r"8\.3\.", facts["magic"]), facts
    for tool in ("netgen", "klayout", "xschem"):
        assert re.match(r"\d+\.\d+", facts[tool]), (tool, facts[tool])
    figures = [row for row in _md_rows(text) if len(row) == 11]
    assert len(figures) == len(r.lines)
    for row, ln in zip(figures, r.lines):
        sr = spec.row(ln.row)
        assert row[3] == ln.figure and row[4] == ln.shown() and row[6] == sr.limit_text(), row
        v = ln.value
        if isinstance(v, float) and math.isnan(v):
            assert row[7:9] == ["-", "-"], row
            continue
        m = (sr.limit - v) if sr.sense == "max" else (v - sr.limit)
        assert row[7] == f"{m:+.4g} {sr.unit}", row
        assert row[8] == ("-" if sr.limit == 0 else f"{100 * m / abs(sr.limit):+.1f} %"), row
        assert row[9] == ln.status and row[10] == ln.note.replace("|", "\\|"), row
    tcq = figures[0]
    assert tcq[7] == "+2.082 ns" and tcq[8] == "+83.3 %", tcq
    assert figures[3][7] == "-3.54 mV" and figures[3][8] == "-27.2 %", figures[3]
    for caption, png in pngs.items():
        link = re.search(rf"!\[{re.escape(caption)}\]\(([^)]+)\)", text)
        assert link and (md.parent / link.group(1)).resolve() == Path(png).resolve(), caption


def test_source_revision_outside_git_is_the_sources_fingerprint(monkeypatch, tmp_path):
    from lvf.unmet import sources_fingerprint

    monkeypatch.setattr(datasheet, "PACKAGE", tmp_path)
    datasheet.source_revision.cache_clear()
    try:
        assert datasheet.source_revision() == f"sources {sources_fingerprint()}"
    finally:
        datasheet.source_revision.cache_clear()
