"""The students' commands on lab 1: lvf labs, lvf open, lvf grade (reference passes, the untouched template
fails naming what to fix), their one-line errors, and the unmet list losing lab 1's rows only on evidence."""
import hashlib
import re
import shutil
import subprocess
import sys

import pytest

from lvf import labs, spec, unmet
from lvf.errors import LvfError

import fcmp_runs
from conftest import BUILD, one_line_error, show
from tables import parse_table


def run(*args, cwd):
    p = subprocess.run([sys.executable, "-m", "lvf.cli", *args], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL, cwd=cwd)
    return p.returncode, p.stdout, p.stderr


def test_labs_lists_six_and_says_which_are_ready(tmp_path):
    rc, out, _ = run("labs", cwd=tmp_path)
    assert rc == 0
    lines = [ln for ln in out.splitlines() if re.match(r"^\s+\d\s", ln)]
    assert [int(ln.split()[0]) for ln in lines] == [1, 2, 3, 4, 5, 6]
    ready = {int(ln.split()[0]) for ln in lines if ln.rstrip().endswith(" ready")}
    not_yet = {int(ln.split()[0]) for ln in lines if ln.rstrip().endswith("not yet")}
    assert ready == {n for n in labs.LABS if labs.lab(n).ready} == {1, 2, 3}
    assert not_yet == {4, 5, 6}


def _tree(folder):
    return {p.relative_to(folder): hashlib.sha256(p.read_bytes()).hexdigest()
            for p in sorted(folder.rglob("*")) if p.is_file()}


def test_open_copies_the_task_sheet_and_template_and_never_overwrites(tmp_path):
    rc, out, _ = run("open", "1", cwd=tmp_path)
    assert rc == 0
    lab = tmp_path / "work" / "lab1"
    assert (lab / "README.md").read_bytes() == labs.lab(1).task_sheet.read_bytes()
    assert (lab / "ladder.sch").read_bytes() == labs.lab(1).template.read_bytes()
    (lab / "ladder.sch").write_text((lab / "ladder.sch").read_text() + "\n* my edit\n")
    (lab / "notes.txt").write_text("mine")
    before = _tree(lab)
    one_line_error(*run("open", "1", cwd=tmp_path)[::2], "exists already")
    assert _tree(lab) == before  # byte for byte as it was


@pytest.mark.parametrize("n, why", [("4", "not built yet"), ("7", "unknown lab '7'"), ("x", "unknown lab 'x'"),
                                    ("0", "unknown lab")])
def test_open_refuses_an_unknown_or_unbuilt_lab(tmp_path, n, why):
    one_line_error(*run("open", n, cwd=tmp_path)[::2], why)
    assert not (tmp_path / "work").exists()


def test_grade_without_open_says_what_to_do(tmp_path):
    one_line_error(*run("grade", "1", cwd=tmp_path)[::2], "run lvf open 1 first")
    one_line_error(*run("grade", "4", cwd=tmp_path)[::2], "not built yet")
    one_line_error(*run("grade", "3", cwd=tmp_path)[::2], "run lvf open 3 first")


@pytest.fixture(scope="module")
def graded_ref(kit_ok):
    d = BUILD / "labs" / "ref"
    shutil.rmtree(d, ignore_errors=True)
    d.mkdir(parents=True)
    return d, run("grade", "1", "--ref", "--mc", "30", cwd=d)


def test_the_reference_passes_and_prints_the_kickback_beside_eq1(graded_ref):
    d, (rc, out, err) = graded_ref
    assert rc == 0, out + err
    assert "lab 1: PASS" in out
    figures = {r[3] for r in parse_table(out)}
    for rid in ("lad_r", "lad_dnl", "lad_inl", "lad_mc_dnl", "lad_mc_inl", "lad_settle", "lad_power"):
        assert spec.row(rid).figure in figures, rid
    assert "eq. 1" in out and "se/eq1" in out
    res = d / "build" / "lab1" / "ref" / "latest"
    assert (res / "results.json").is_file() and (res / "netlist" / "ladder.spice").is_file()
    assert (res / "kick_tt" / "kickback.png").is_file()


def test_the_unmet_list_loses_lab1s_rows_only_on_evidence(graded_ref, tmp_path):
    d, _ = graded_ref
    lad = {r for r in spec.rows() if r.startswith("lad_")}
    with_evidence = {i.id for i in unmet.compute([d / "build"])}
    without = {i.id for i in unmet.compute([tmp_path])}
    assert lad <= without
    assert not lad & with_evidence
    assert "lab1" not in without and "blk_ladder" not in without  # built


def test_the_untouched_template_fails_naming_what_to_fix(kit_ok, tmp_path):
    assert run("open", "1", cwd=tmp_path)[0] == 0
    rc, out, err = run("grade", "1", "--corners", "tt", "--mc", "2", cwd=tmp_path)
    assert rc == 1, out + err
    last = [ln for ln in out.splitlines() if ln.startswith("lab 1:")][0]
    assert last.startswith("lab 1: FAIL; still to fix:")
    assert spec.row("lad_r").figure in last and spec.row("lad_settle").figure in last
    failed = {r[3] for r in parse_table(out) if r[7] == "FAIL"}
    assert failed == {spec.row("lad_r").figure, spec.row("lad_settle").figure}, failed
    # a student's run is not evidence for the unmet list
    assert "lad_r" in {i.id for i in unmet.compute([tmp_path / "build"])}


def test_a_schematic_that_does_not_netlist_is_one_line_naming_it(kit_ok, tmp_path):
    assert run("open", "1", cwd=tmp_path)[0] == 0
    sch = tmp_path / "work" / "lab1" / "ladder.sch"
    sch.write_text("this is not a schematic\n")
    rc, _, err = run("grade", "1", "--corners", "tt", "--mc", "2", cwd=tmp_path)
    one_line_error(rc, err, "ladder.sch")


def test_a_schematic_without_a_pin_the_benches_need_is_refused(kit_ok, tmp_path):
    assert run("open", "1", cwd=tmp_path)[0] == 0
    sch = tmp_path / "work" / "lab1" / "ladder.sch"
    text = sch.read_text()
    lines = [ln for ln in text.splitlines() if not (ln.startswith("C {devices/iopin.sym}") and "lab=t5}" in ln)]
    assert len(lines) == len(text.splitlines()) - 1
    sch.write_text("\n".join(lines) + "\n")
    rc, _, err = run("grade", "1", "--corners", "tt", "--mc", "2", cwd=tmp_path)
    one_line_error(rc, err, "lacks the pin(s) t5")


def test_grade_refuses_bad_options(tmp_path):
    one_line_error(*run("grade", "1", "--ref", "--mc", "1", cwd=tmp_path)[::2], "--mc")
    one_line_error(*run("grade", "1", "--ref", "--corners", "tt,sf", cwd=tmp_path)[::2], "unknown corner 'sf'")


def test_the_lab_registry_refuses_unknown_labs():
    with pytest.raises(LvfError, match="unknown lab"):
        labs.lab(0)
    with pytest.raises(LvfError, match="not built yet"):
        labs.built(4)


# ---------------------------------------------------------------- lab 3


def test_lab3_reference_passes_and_the_untouched_template_fails_on_noise(kit_ok, tmp_path):
    """The reference meets every row with the noise on (its table at tt read here); the template
    (minimum-size pairs) misses the brief's noise row, and the grade names it."""
    rc, out, _ = fcmp_runs.grade_ref()  # lvf grade 3 --ref --mc 5, shared with test_comparator_block.py
    assert rc == 0, out
    rows = {r[3]: r for r in parse_table(out) if r[1] in ("tt", "tt_mm")}
    noise = rows[spec.row("cmp_noise").figure]
    assert noise[7] == "PASS" and ".noise estimate" in noise[8] and "95 % interval" in noise[8]
    assert rows[spec.row("decisions").figure][7] == "PASS"
    assert "XM0" in out  # the headroom table of every device
    assert run("open", "3", cwd=tmp_path)[0] == 0
    rc, out, err = run("grade", "3", "--corners", "tt", "--mc", "2", "--quiet", cwd=tmp_path)
    show(f"lvf grade 3 --corners tt --mc 2 on lab 3's untouched template (exit {rc})", out)
    assert rc == 1, out + err
    failed = {r[3] for r in parse_table(out) if r[7] == "FAIL"}
    assert spec.row("cmp_noise").figure in failed, failed
    last = [ln for ln in out.splitlines() if ln.startswith("lab 3:")][0]
    assert last.startswith("lab 3: FAIL; still to fix:") and spec.row("cmp_noise").figure in last


def test_lab3_with_the_noise_off_fails_and_says_why(kit_ok, tmp_path):
    rc, out, err = run("grade", "3", "--ref", "--corners", "tt", "--mc", "2", "--quiet", "--no-noise",
                       cwd=tmp_path)
    assert rc == 1, out + err
    noise = [r for r in parse_table(out) if r[3] == spec.row("cmp_noise").figure]
    assert len(noise) == 1 and noise[0][7] == "FAIL" and noise[0][8].startswith("noise off:"), noise
