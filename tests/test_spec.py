"""The specification table: the brief's rows and figures, the gates at their edges, the rules
for revising a limit, corners, conditions and the unmet list."""
import csv
import dataclasses
import io
import math
import re
import subprocess

import pytest

from lvf import budget, spec
from lvf.errors import LvfError

from conftest import ROOT

BRIEF_TXT = ROOT.parent / "shared" / "reference" / "brief.txt"
# Which line of the brief's first-release table is which row: phrases, not figures.
TABLE_PHRASES = {
    "peak DNL": "dnl_peak",
    "peak INL": "inl_peak",
    "input-referred noise": "cmp_noise",
    "correct decisions": "decisions",
    "power at most": "power",
    "SNDR": "sndr",
}
STRETCH_NAMES = {"area": "area", "calibration time": "cal_time", "track-and-hold SFDR": "th_sfdr"}
UNITS = {"LSB": "LSB", "mV rms": "mV rms", "mW": "mW", "dB": "dB"}


@pytest.fixture(scope="module")
def brief_text():
    assert BRIEF_TXT.is_file(), f"the brief is not at {BRIEF_TXT} (shared/ lies beside the repository)"
    return BRIEF_TXT.read_text()


def parse_brief_table(text):
    """The brief's first-release table, read from its text: id -> (figure, sense, unit)."""
    after = text[text.index("Its table:"):]
    lines = []
    for ln in after.splitlines()[1:]:
        if ln.startswith("- "):
            lines.append(ln[2:])
        elif lines and not ln.strip():
            break
    out = {}
    for ln in lines:
        rid = [r for p, r in TABLE_PHRASES.items() if p in ln]
        assert len(rid) == 1, f"brief line matches {rid}: {ln}"
        m = re.search(r"at (most|least) ([0-9.]+) (LSB|mV rms|mW|dB)\b", ln)
        if m:
            out[rid[0]] = (float(m.group(2)), "max" if m.group(1) == "most" else "min", UNITS[m.group(3)])
        elif ln.startswith("correct decisions"):
            out[rid[0]] = (0.0, "max", "count")  # correct: not one wrong decision
        else:
            raise AssertionError(f"no figure in brief line: {ln}")
    return out


def parse_brief_stretch(text):
    m = re.search(r"Stretch rows are ([^.]+)\.", text)
    names = re.split(r", | and ", m.group(1))
    return [STRETCH_NAMES[n.strip()] for n in names]


def test_brief_rows_hold_the_figures_senses_and_units_of_the_brief_text(brief_text):
    table = parse_brief_table(brief_text)
    assert set(table) == set(TABLE_PHRASES.values())
    rows = spec.rows()
    for rid, (fig, sense, unit) in table.items():
        r = rows[rid]
        assert (r.brief, r.limit, r.sense, r.unit, r.kind) == (fig, fig, sense, unit, "binding"), rid
        assert set(r.corners) >= {"tt", "ss", "ff"}, rid  # typical and two extreme corners
    assert "ss" in rows["decisions"].corners  # "with half-LSB overdrive at ss"
    stretch = parse_brief_stretch(brief_text)
    assert len(stretch) == 3
    for rid in stretch:
        assert rows[rid].kind == "stretch", rid
    # the rows the brief names are all the rows with a figure in its table or its stretch list;
    # every other row of flash5 or the comparator derives from the budget
    assert {r.id for r in rows.values() if r.kind == "stretch"} - set(stretch) <= set(budget.derived(
        {k: v.brief for k, v in rows.items() if v.brief is not None}, spec.conditions()))


def test_conditions_from_the_brief_are_the_brief_text(brief_text):
    c = spec.conditions()
    assert f"{c['f_clk'] / 1e6:g} MS/s" in brief_text  # 200 MS/s
    assert f"{int(c['n_bits'])}-bit flash ({int(c['n_slices'])} slices)" in brief_text
    assert 2 ** int(c["n_bits"]) - 1 == c["n_slices"]
    assert f"at {c['vdd_nom']:g} V" in brief_text
    assert c["overdrive_lsb"] == 0.5 and "half-LSB overdrive" in brief_text
    with open(spec.DATA / "conditions.csv", newline="") as f:
        sources = {r["name"]: r["source"] for r in csv.DictReader(f)}
    for name in ("f_clk", "n_bits", "vdd_nom", "overdrive_lsb", "n_slices"):
        assert sources[name] == "brief", name


def test_every_row_equals_its_source():
    """Brief rows at the brief's figure; every other row's limit, sense and kind as the budget computes."""
    rows = spec.rows()
    want = budget.derived({k: v.brief for k, v in rows.items() if v.brief is not None}, spec.conditions())
    for r in rows.values():
        if r.id in want:
            d = want[r.id]
            assert (r.limit, r.sense, r.kind) == (d.limit, d.sense, d.kind), r.id
        else:
            assert r.brief is not None and r.limit == r.brief, r.id
    assert budget.check_consistency(spec.conditions(), _brief()) == []


@pytest.mark.parametrize("rid, change, why", [
    ("fcmp_power", dict(limit=120.0), "budget"),                        # a derived limit doubled
    ("sndr", dict(limit=14.5, reason="eased by hand analysis"), "brief's figure"),
    ("dnl_peak", dict(limit=0.25, reason="tightened"), "brief's figure"),
    ("cmp_area", dict(sense="min"), "sense"),                           # a max turned into a min
    ("cmp_npc", dict(kind="stretch"), "kind"),                          # a gate turned into an INFO line
    ("fcmp_tcq", dict(limit=2.5000001), "budget"),                      # just past the budget's figure
    ("th_sfdr", dict(limit=39.9), "budget"),
])
def test_a_row_moved_without_its_source_is_refused(rid, change, why):
    table = dict(spec.rows())
    table[rid] = dataclasses.replace(table[rid], **change)
    with pytest.raises(LvfError, match=why):
        spec.validate(table)
    spec.validate(dict(spec.rows()))  # the table as it is passes


def test_a_row_without_a_source_is_refused():
    table = dict(spec.rows())
    table["cmp_new"] = dataclasses.replace(table["fcmp_tcq"], id="cmp_new")
    with pytest.raises(LvfError, match="derives none"):
        spec.validate(table)


@pytest.mark.parametrize("name, change", [
    ("ss", dict(vdd=1.17)), ("ss", dict(temp=27.0)), ("ff", dict(vdd=1.2)), ("ff", dict(temp=85.0)),
    ("tt", dict(vdd=1.2000001)), ("ss", dict(models="tt")), ("ss", dict(mc_models="tt_mm")),
    ("ss", dict(rc_style="ngspice()")), ("ff", dict(rc_style="ngspice(hrhc)")),
])
def test_a_corner_moved_without_its_source_is_refused(name, change):
    table = dict(spec.corners())
    table[name] = dataclasses.replace(table[name], **change)
    with pytest.raises(LvfError, match=f"corner {name}"):
        spec.validate_corners(table, spec.conditions())
    spec.validate_corners(dict(spec.corners()), spec.conditions())


def test_the_corners_exist_in_the_kit(kit_ok):
    """Each corner's model sections are in the kit's model library and its RC style in Magic's tech."""
    from lvf.signoff.extract import pex_styles

    lib = kit_ok["lib"].read_text(errors="replace")
    sections = set(re.findall(r"^\.lib\s+(\S+)\s*$", lib, re.M))
    styles = pex_styles()
    for c in spec.corners().values():
        assert c.models in sections and c.mc_models in sections, c.name
        assert c.rc_style in styles, c.name


def _brief():
    return {k: r.brief for k, r in spec.rows().items() if r.brief is not None}


def test_budget_consistency_catches_a_broken_sum(monkeypatch):
    assert budget.check_consistency(spec.conditions(), _brief()) == []
    monkeypatch.setitem(budget.POWER_ALLOC_MW, "preamps", 2.71)
    assert any("sum to" in b for b in budget.check_consistency(spec.conditions(), _brief()))
    monkeypatch.setitem(budget.POWER_ALLOC_MW, "preamps", 2.6)
    assert any("preamps estimate" in b for b in budget.check_consistency(spec.conditions(), _brief()))
    monkeypatch.setitem(budget.POWER_ALLOC_MW, "preamps", 2.7)
    monkeypatch.setattr(budget, "PREAMP_W_UM", 1.0)  # a smaller pair: more offset than the trim covers
    assert any("trim range covers" in b for b in budget.check_consistency(spec.conditions(), _brief()))


def test_a_derived_limit_is_never_looser_than_the_one_first_written():
    rows = spec.rows()
    for rid, first in budget.WRITTEN.items():
        r = rows[rid]
        assert r.limit <= first if r.sense == "max" else r.limit >= first, rid


def test_no_limit_has_eased_over_the_history():
    """Every limit in the history of spec.csv: today's is the first landed or tighter."""
    out = subprocess.run(["git", "-C", str(ROOT), "log", "--reverse", "--format=%H", "--",
                          "lvf/data/spec.csv"], capture_output=True, text=True)
    assert out.returncode == 0 and out.stdout.split(), out.stderr
    first = {}
    for sha in out.stdout.split():
        text = subprocess.run(["git", "-C", str(ROOT), "show", f"{sha}:lvf/data/spec.csv"],
                              capture_output=True, text=True).stdout
        for r in csv.DictReader(io.StringIO(text)):
            first.setdefault(r["id"], (float(r["limit"]), r["sense"]))
    for rid, r in spec.rows().items():
        if rid in first:
            lim, sense = first[rid]
            assert (r.limit <= lim) if sense == "max" else (r.limit >= lim), (rid, lim, r.limit)


def test_the_milestone_document_carries_the_budget():
    doc = (ROOT / "docs" / "milestone.md").read_text()
    table = budget.markdown(spec.conditions(), _brief())
    m = re.search(r"<!-- budget:begin -->\n(.*?)\n<!-- budget:end -->", doc, re.S)
    assert m, "docs/milestone.md has no budget table between its markers"
    assert m.group(1).strip() == table.strip(), "docs/milestone.md's budget table is stale: " \
        "rewrite it with lvf budget --markdown"


@pytest.mark.parametrize("rid", sorted(spec.rows()))
def test_every_gate_fails_just_past_its_limit_and_passes_at_it(rid):
    r = spec.row(rid)
    eps = max(abs(r.limit) * 1e-6, 1e-9)
    assert r.passes(r.limit)
    if r.sense == "max":
        assert not r.passes(r.limit + eps)  # just over a maximum
        assert r.passes(r.limit - eps)
    else:
        assert not r.passes(r.limit - eps)  # just under a minimum
        assert r.passes(r.limit + eps)
    assert not r.passes(math.nan)
    assert not r.passes(None)


def test_count_gates_fail_on_one_item():
    for rid in ("cmp_drc_magic", "cmp_drc_klayout", "cmp_npc", "cmp_match", "cmp_lvs", "decisions", "fcmp_sat",
                "pre_sat", "pre_drc_magic", "pre_drc_klayout", "pre_npc", "pre_match", "pre_lvs"):
        assert spec.row(rid).passes(0) and not spec.row(rid).passes(1), rid


def test_a_min_row_and_a_max_row_exist_so_both_sides_are_exercised():
    senses = {r.sense for r in spec.rows().values()}
    assert senses == {"min", "max"}


def _table(**change):
    base = dict(id="x", block="b", figure="f", unit="u", sense="max", brief=1.0, limit=1.0,
                reason="", kind="binding", corners=("tt",), bench="b", views=("sch",))
    base.update(change)
    return {**spec.rows(), "x": spec.Row(**base)}  # row x beside the project's rows


def test_table_rules_refuse_a_bad_row():
    spec.validate(_table(reason="r"))
    with pytest.raises(LvfError, match="brief's figure"):
        spec.validate(_table(limit=1.01, reason="hand analysis"))  # a brief row revised, even slightly
    with pytest.raises(LvfError, match="brief's figure"):
        spec.validate(_table(limit=0.99, reason="hand analysis"))
    with pytest.raises(LvfError, match="derives none"):
        spec.validate(_table(brief=None, limit=3.0, reason="r"))
    with pytest.raises(LvfError, match="unknown corner"):
        spec.validate(_table(corners=("tt", "sf")))
    with pytest.raises(LvfError, match="sense"):
        spec.validate(_table(sense="typ"))
    with pytest.raises(LvfError, match="kind"):
        spec.validate(_table(kind="soft"))


def test_limit_text_prints_the_briefs_figure_beside_a_revised_limit():
    t = _table(limit=2.0, reason="r")["x"]
    assert "brief: 1" in t.limit_text()
    assert "brief: none" in _table(brief=None, limit=3.0, reason="r")["x"].limit_text()
    assert "brief" not in spec.row("dnl_peak").limit_text()


def test_corners_are_a_named_table_and_an_unknown_corner_is_an_error():
    cs = spec.corners()
    assert set(cs) == {"tt", "ss", "ff"}
    assert cs["tt"].vdd == 1.2  # the brief's supply
    assert cs["ss"].vdd < cs["tt"].vdd < cs["ff"].vdd
    assert [cs[c].models for c in ("tt", "ss", "ff")] == ["tt", "ss", "ff"]
    assert [cs[c].mc_models for c in ("tt", "ss", "ff")] == ["tt_mm", "ss_mm", "ff_mm"]
    # each corner is paired with a wiring RC corner of Magic's ngspice extraction styles
    assert cs["tt"].rc_style == "ngspice()"
    assert cs["ss"].rc_style == "ngspice(hrhc)"
    assert cs["ff"].rc_style == "ngspice(lrlc)"
    with pytest.raises(LvfError, match="unknown corner"):
        spec.corner("typical")
    with pytest.raises(LvfError):
        spec.parse_corners("tt,,ss")
    assert [c.name for c in spec.parse_corners("ss,tt")] == ["ss", "tt"]


def test_conditions_and_lsb():
    assert spec.condition("f_clk") == 200e6  # the brief's 200 MS/s
    assert spec.condition("n_bits") == 5
    assert spec.lsb() == pytest.approx(spec.condition("fs_diff") / 32)
    assert spec.period() == pytest.approx(5e-9)
    with pytest.raises(LvfError):
        spec.condition("nope")


def test_spec_files_parse_with_no_stray_columns():
    for name in ("spec", "corners", "conditions", "deliverables"):
        with open(spec.DATA / f"{name}.csv", newline="") as f:
            for row in csv.DictReader(f):
                assert None not in row, (name, row)
                assert all(v is not None for v in row.values()), (name, row)
