"""The unmet list is computed: a binding row leaves it only on fresh evidence of a pass at every corner
and view it names (and the draws it asks for), and a deliverable of the brief leaves it only when built."""
import json

import pytest

from lvf import spec, unmet
from lvf.errors import LvfError
from lvf.report import Report


def _record(folder, lines, reference=True, n_mc=5, stale=False):
    """A results.json as a run writes it: lines are (row id, value, corner, view)."""
    rep = Report("comparator")
    for rid, value, corner, view in lines:
        rep.add_row(rid, value, corner, view)
    rep.meta.update(command="lvf signoff comparator", reference=reference, n_mc=n_mc, seed=11)
    folder.mkdir(parents=True, exist_ok=True)
    out = rep.write(folder)
    if stale:
        rec = json.loads(out.read_text())
        rec["sources"] = "0" * 16
        out.write_text(json.dumps(rec))
    return out


def _rows(items):
    return {i.id: i.why for i in items if i.kind == "row"}


ALL = [(c, v) for c in ("tt", "ss", "ff") for v in ("sch", "pex rc")]


def test_a_row_leaves_only_on_a_fresh_reference_pass_everywhere(tmp_path):
    assert "fcmp_tcq" in _rows(unmet.compute([tmp_path]))  # no evidence: not measured
    _record(tmp_path / "a", [("fcmp_tcq", 0.5, c, v) for c, v in ALL])
    assert "fcmp_tcq" not in _rows(unmet.compute([tmp_path]))


@pytest.mark.parametrize("case, why", [
    ("stale", "not measured"),           # another revision of the sources: no evidence
    ("student", "not measured"),         # not the project's reference (--gds, --fault, a student's work)
    ("one_corner_missing", "not measured at ff pex"),
    ("one_fail", "FAIL: 2.51 ns against <= 2.5"),
])
def test_a_row_stays_without_full_evidence(tmp_path, case, why):
    lines = [("fcmp_tcq", 0.5, c, v) for c, v in ALL]
    if case == "one_corner_missing":
        lines = lines[:-1]
    if case == "one_fail":
        lines[2] = ("fcmp_tcq", 2.51, "ss", "sch")
    _record(tmp_path / "a", lines, reference=case != "student", stale=case == "stale")
    rows = _rows(unmet.compute([tmp_path]))
    assert why in rows["fcmp_tcq"], rows["fcmp_tcq"]


def test_a_monte_carlo_row_needs_its_draws(tmp_path):
    r = spec.row("fcmp_offset_sigma")
    assert r.draws == 30
    _record(tmp_path / "five", [("fcmp_offset_sigma", 10.0, "tt_mm", "sch")], n_mc=5)
    assert "5 Monte Carlo draws; the row needs 30" in _rows(unmet.compute([tmp_path]))["fcmp_offset_sigma"]
    _record(tmp_path / "thirty", [("fcmp_offset_sigma", 10.0, "tt_mm", "sch")], n_mc=30)
    assert "fcmp_offset_sigma" not in _rows(unmet.compute([tmp_path]))


def test_layout_rows_count_their_one_line(tmp_path):
    _record(tmp_path / "a", [("cmp_lvs", 0, "-", "-"), ("cmp_drc_magic", 1, "-", "-")])
    rows = _rows(unmet.compute([tmp_path]))
    assert "cmp_lvs" not in rows and rows["cmp_drc_magic"].startswith("FAIL")


def test_every_deliverable_of_the_brief_is_listed_until_built():
    ids = {d["id"] for d in unmet.deliverables()}
    for n in range(1, 7):
        assert f"lab{n}" in ids
    for c in ("cmd_labs", "cmd_open", "cmd_grade", "cmd_trim", "cmd_signoff_flash5"):
        assert c in ids
    assert {i for i in ids if i.startswith("fault_")} == {
        "fault_trim_double", "fault_reset_open", "fault_tap_short", "fault_poly_spacing", "fault_cc_broken"}
    items = {i.id: i for i in unmet.compute(["/nonexistent"])}
    assert "cmd_trim" in items and "cmd_signoff_flash5" in items and "opt_6bit" in items
    assert "cmd_grade" not in items and "cmd_labs" not in items and "fault_poly_spacing" not in items
    assert "lab1" not in items and "blk_ladder" not in items  # built by lab 1
    assert "lab2" not in items and "blk_preamp" not in items  # built by lab 2
    assert "view_preamp_layout" not in items  # built by issue 12
    assert "lab4" in items and "blk_trim" in items and "view_trim_layout" in items


def test_a_fault_is_built_only_when_all_its_tests_exist():
    assert unmet.built("tests:tests/test_unmet.py::test_a_fault_is_built_only_when_all_its_tests_exist")
    assert not unmet.built("tests:tests/test_unmet.py::test_a_fault_is_built_only_when_all_its_tests_exist;"
                           "tests/test_unmet.py::test_that_does_not_exist")
    with pytest.raises(LvfError, match="unknown check"):
        unmet.built("nokit:1")


def test_the_fingerprint_follows_the_sources(tmp_path, monkeypatch):
    fp = unmet.sources_fingerprint()
    pkg = tmp_path / "lvf"
    pkg.mkdir()
    (pkg / "a.py").write_text("x = 1\n")
    monkeypatch.setattr(unmet, "PACKAGE", pkg)
    unmet.sources_fingerprint.cache_clear()
    try:
        one = unmet.sources_fingerprint()
        (pkg / "a.py").write_text("x = 2\n")
        unmet.sources_fingerprint.cache_clear()
        assert unmet.sources_fingerprint() != one
    finally:
        unmet.sources_fingerprint.cache_clear()
    monkeypatch.undo()
    assert unmet.sources_fingerprint() == fp
