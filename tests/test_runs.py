"""Runs a student can trust: a run folder of its own per run (two sign-offs at once keep their figures and
files apart), decks edited by hand never overwritten, progress on stderr, a broken layout failing fast as a
miss, and one-line errors for an unwritable build folder or a corner named twice."""
import json
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import klayout.db as kdb
import pytest

from lvf import runs, spec

from conftest import one_line_error
from tables import parse_table


def run(*args, cwd):
    p = subprocess.run([sys.executable, "-m", "lvf.cli", *args], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=cwd)
    return p.returncode, p.stdout, p.stderr


def test_new_run_numbers_folders_and_points_latest(tmp_path):
    a, b = runs.new_run(tmp_path / "r"), runs.new_run(tmp_path / "r")
    assert (a.name, b.name) == ("run-0001", "run-0002")
    assert (tmp_path / "r" / "latest").resolve() == b
    with ThreadPoolExecutor(8) as pool:
        got = list(pool.map(lambda _: runs.new_run(tmp_path / "c"), range(16)))
    assert len({g.name for g in got}) == 16  # sixteen runs at once: sixteen folders


def test_progress_counts_and_is_quiet_when_asked():
    import io

    buf = io.StringIO()
    p = runs.Progress(2, stream=buf)
    p.done("a")
    with pytest.raises(ValueError):
        p.wrap("b", lambda: (_ for _ in ()).throw(ValueError("x")))
    lines = buf.getvalue().splitlines()
    assert re.match(r"^\[1/2\] a: \d+ s, 1 to go$", lines[0])
    assert re.match(r"^\[2/2\] b \(error\): \d+ s, 0 to go$", lines[1])
    q = io.StringIO()
    runs.Progress(1, quiet=True, stream=q).done("a")
    assert q.getvalue() == ""


@pytest.fixture(scope="module")
def two_at_once(kit_ok, tmp_path_factory):
    """A clean sign-off and one with the poly spacing cut planted in its layout, started together in one
    build root (C-only extraction and 2 draws keep them short; the extracted rows' own figures are
    test_signoff's)."""
    d = tmp_path_factory.mktemp("two")
    args = ["signoff", "comparator", "--corners", "tt", "--mc", "2", "--pex", "c", "--quiet", "--build", str(d / "b")]
    with ThreadPoolExecutor(2) as pool:
        clean = pool.submit(run, *args, cwd=d)
        cut = pool.submit(run, *args, "--fault", "poly_spacing", cwd=d)
        return d, clean.result(), cut.result()


def _results(out):
    path = re.search(r"^results: (\S+)$", out, re.M).group(1)
    return json.loads(open(path).read()), path


def test_two_signoffs_at_once_keep_their_own_runs(two_at_once):
    d, (rc_a, out_a, err_a), (rc_b, out_b, err_b) = two_at_once
    ra, pa = _results(out_a)
    rb, pb = _results(out_b)
    assert pa != pb
    drc_a = [ln["value"] for ln in ra["lines"] if ln["row"] in ("cmp_drc_magic", "cmp_drc_klayout")]
    drc_b = [ln["value"] for ln in rb["lines"] if ln["row"] in ("cmp_drc_magic", "cmp_drc_klayout")]
    assert len(drc_a) == len(drc_b) == 2
    assert drc_a == [0, 0] and min(drc_b) > 0  # each signed off its own layout
    run_a, run_b = (d / "b" / "comparator" / re.search(r"(run-\d+)", p).group(1) for p in (pa, pb))
    assert ra["layout"].startswith(str(run_a.resolve())) and rb["layout"].startswith(str(run_b.resolve()))
    # the same seed drew the same offsets in both runs: no draw of one run reached the other
    draws = [re.findall(r"^RESULT bis\d+ (\S+)$", (r / "offset_mc" / "bench.log").read_text(), re.M)
             for r in (run_a, run_b)]
    assert len(draws[0]) == 2 and draws[0] == draws[1]
    # each run's table is its own report
    for out, r in ((out_a, run_a), (out_b, run_b)):
        assert (r / "report.txt").read_text().strip() in out
    assert rc_b == 1 and ra["reference"] is True and rb["reference"] is False


def test_the_signoff_command_exits_1_on_a_planted_miss(two_at_once):
    """The command, not only the report: the poly spacing cut fails the two DRC rows (exit 1) with
    poly.2, LVS stays clean (the cut joins one net), and nothing errs."""
    _, _, (rc, out, err) = two_at_once
    assert rc == 1, out + err
    rows = parse_table(out)           # (step, corner, view, figure, value, unit, limit, result, note)
    failed = [r for r in rows if r[7] in ("FAIL", "ERROR")]
    drc = [r for r in failed if r[0] in ("drc_magic", "drc_klayout")]
    assert len(drc) == 2 and all("poly.2" in r[8] for r in drc), failed
    assert [r[7] for r in rows if r[0] == "lvs"] == ["PASS"], rows
    assert not [r for r in failed if r[7] == "ERROR"]
    assert "sign-off comparator: FAIL" in out


def test_an_edited_deck_is_never_overwritten(kit_ok, tmp_path):
    args = ["grade", "1", "--ref", "--corners", "tt", "--mc", "2", "--quiet"]
    assert run(*args, cwd=tmp_path)[0] == 0
    deck = tmp_path / "build" / "lab1" / "ref" / "run-0001" / "static_tt" / "bench.cir"
    deck.write_text(deck.read_text() + "* my edit\n")
    mine = deck.read_bytes()
    assert run(*args, cwd=tmp_path)[0] == 0
    assert deck.read_bytes() == mine
    assert (tmp_path / "build" / "lab1" / "ref" / "latest").resolve().name == "run-0002"


def test_progress_goes_to_stderr_and_quiet_stops_it(kit_ok, tmp_path):
    rc, out, err = run("grade", "1", "--ref", "--corners", "tt", "--mc", "2", cwd=tmp_path)
    assert rc == 0
    assert re.search(r"^\[1/2\] netlist \(xschem\): \d+ s, 1 to go$", err, re.M), err
    assert re.search(r"^\[2/2\] benches at tt: \d+ s, 0 to go$", err, re.M), err
    assert "[1/2]" not in out
    rc, out, err = run("grade", "1", "--ref", "--corners", "tt", "--mc", "2", "--quiet", cwd=tmp_path)
    assert rc == 0 and err == ""


def test_an_unwritable_build_folder_is_one_line(tmp_path):
    blocker = tmp_path / "file"
    blocker.write_text("not a folder")
    one_line_error(*run("grade", "1", "--ref", "--build", str(blocker), cwd=tmp_path)[::2],
                    "cannot make the run folder")


def test_a_corner_named_twice_is_refused(tmp_path):
    one_line_error(*run("signoff", "comparator", "--corners", "tt,tt", cwd=tmp_path)[::2], "named twice")
    one_line_error(*run("grade", "1", "--ref", "--corners", "ss,tt,ss", cwd=tmp_path)[::2], "named twice")


def test_an_empty_layout_fails_as_a_miss_with_its_checks_first(kit_ok, tmp_path):
    """An empty cell: LVS fails as a miss (exit 1, no ERROR), the extracted rows miss, and DRC and LVS are
    reported before the schematic benches."""
    ly = kdb.Layout()
    ly.dbu = 0.001
    ly.create_cell("comparator").shapes(ly.layer(68, 20)).insert(kdb.Box(0, 0, 2000, 2000))
    gds = tmp_path / "empty.gds"
    ly.write(str(gds))
    rc, out, err = run("signoff", "comparator", "--gds", str(gds), "--corners", "tt", "--mc", "2",
                       "--build", str(tmp_path / "b"), cwd=tmp_path)
    assert rc == 1, out + err
    assert " ERROR" not in out
    rec, _ = _results(out)
    lvs_line = [ln for ln in rec["lines"] if ln["row"] == "cmp_lvs"][0]
    assert lvs_line["status"] == "FAIL" and lvs_line["value"] > 0
    pex = [ln for ln in rec["lines"] if ln["view"].startswith("pex")]
    assert pex and all(ln["status"] == "FAIL" for ln in pex)
    order = [m.group(1) for m in re.finditer(r"^\[\d+/\d+\] ([a-z_ ]+?)(?: \(error\))?:", err, re.M)]
    assert order.index("lvs") < order.index("schematic benches tt"), order
    lvs_rows = [r for r in parse_table(out) if r[3] == spec.row("cmp_lvs").figure]
    assert len(lvs_rows) == 1 and lvs_rows[0][7] == "FAIL"
