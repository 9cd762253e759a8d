"""The specification table: the brief's rows and figures, the gates at their edges, the rules
for revising a limit, corners, conditions and the unmet list."""
import csv
import math

import pytest

from lvf import spec
from lvf.errors import LvfError

# The brief's first-release table, word for word in figures: id -> (figure, sense, unit)
BRIEF = {
    "dnl_peak": (0.5, "max", "LSB"),
    "inl_peak": (0.5, "max", "LSB"),
    "cmp_noise": (1.5, "max", "mV rms"),
    "decisions": (0, "max", "count"),
    "power": (6, "max", "mW"),
    "sndr": (29, "min", "dB"),
}
STRETCH = ("area", "cal_time", "th_sfdr")


def test_brief_rows_are_all_there_with_the_briefs_figures():
    rows = spec.rows()
    for rid, (fig, sense, unit) in BRIEF.items():
        r = rows[rid]
        assert r.brief == fig and r.sense == sense and r.unit == unit, rid
        assert r.kind == "binding"
        assert set(r.corners) >= {"tt", "ss", "ff"}, rid  # typical and two extreme corners
    assert "ss" in rows["decisions"].corners
    for rid in STRETCH:
        assert rows[rid].kind == "stretch"


def test_the_brief_row_figures_are_in_the_brief_text():
    """The brief's figures typed into spec.csv match the brief itself, where the brief is at hand."""
    from pathlib import Path

    brief = Path(__file__).resolve().parents[2] / "shared" / "reference" / "brief.txt"
    assert brief.exists(), f"the brief is not at {brief} (shared/ lies beside the repository)"
    text = brief.read_text()
    for needle in ("peak DNL after trim at most 0.5 LSB", "peak INL after trim at most 0.5 LSB",
                   "at most 1.5 mV rms", "power at most 6 mW", "SNDR of at least 29 dB",
                   "correct decisions at 200 MS/s with half-LSB overdrive at ss"):
        assert needle in text, needle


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
    for rid in ("cmp_drc_magic", "cmp_drc_klayout", "cmp_npc", "cmp_lvs", "cmp_wrong"):
        assert spec.row(rid).passes(0) and not spec.row(rid).passes(1), rid


def test_a_min_row_and_a_max_row_exist_so_both_sides_are_exercised():
    senses = {r.sense for r in spec.rows().values()}
    assert senses == {"min", "max"}


def _table(**change):
    base = dict(id="x", block="b", figure="f", unit="u", sense="max", brief=1.0, limit=1.0,
                reason="", kind="binding", corners=("tt",), bench="b", views=("sch",))
    base.update(change)
    return {"x": spec.Row(**base)}


def test_revising_a_limit_needs_a_reason_and_at_most_a_factor_of_2():
    spec.validate(_table(limit=2.0, reason="hand analysis"))
    spec.validate(_table(limit=0.5, reason="hand analysis"))
    with pytest.raises(LvfError, match="reason"):
        spec.validate(_table(limit=2.0))
    with pytest.raises(LvfError, match="factor of 2"):
        spec.validate(_table(limit=2.01, reason="too much"))
    with pytest.raises(LvfError, match="factor of 2"):
        spec.validate(_table(limit=0.49, reason="too much"))
    with pytest.raises(LvfError, match="needs a reason"):
        spec.validate(_table(brief=None, limit=3.0))
    with pytest.raises(LvfError, match="unknown corner"):
        spec.validate(_table(corners=("tt", "sf")))
    with pytest.raises(LvfError, match="sense"):
        spec.validate(_table(sense="typ"))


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


def test_unmet_list_holds_the_six_brief_rows_and_only_binding_rows():
    un = spec.unmet()
    assert set(un) == set(BRIEF)
    for rid in un:
        assert spec.row(rid).kind == "binding"
    txt = spec.format_unmet()
    assert txt.startswith("UNMET: 6 binding row(s)")
    for rid in BRIEF:
        assert rid in txt


def test_every_binding_row_is_measured_or_in_the_unmet_list():
    """A binding row with no bench in this release must stand in the unmet list."""
    measured = {"cmp_wrong", "cmp_tcq", "cmp_power", "cmp_offset_sigma", "cmp_offset_worst", "cmp_offset_sys",
                "cmp_drc_magic", "cmp_drc_klayout", "cmp_npc", "cmp_lvs"}
    for r in spec.rows().values():
        if r.kind == "binding":
            assert r.id in measured or r.id in spec.unmet(), r.id


def test_spec_files_parse_with_no_stray_columns():
    for name in ("spec", "corners", "conditions", "unmet"):
        with open(spec.DATA / f"{name}.csv", newline="") as f:
            for row in csv.DictReader(f):
                assert None not in row, (name, row)
                assert all(v is not None for v in row.values()), (name, row)
