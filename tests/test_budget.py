"""The milestone's budget (lvf/budget.py) and `lvf budget`: the behavioural Monte Carlo meets the brief's
rows with margin over 30 seeds, the command prints each figure beside its row, and its input errors."""
import subprocess
import sys

import numpy as np
import pytest

from lvf import behav, budget, spec


def _brief():
    return {k: r.brief for k, r in spec.rows().items() if r.brief is not None}


@pytest.fixture(scope="module")
def mc():
    return budget.behavioural(spec.conditions(), _brief(), 30, 11)


def test_the_budget_meets_the_briefs_rows_with_margin_over_30_seeds(mc):
    res, figs = mc
    assert len(res.seeds) == 30 and res.out_of_range.sum() == 0
    by = {f.row: f for f in figs if f.row}
    assert by["dnl_peak"].value <= 0.6 * spec.row("dnl_peak").limit
    assert by["inl_peak"].value <= 0.6 * spec.row("inl_peak").limit
    assert by["sndr"].value >= spec.row("sndr").limit + 2.0
    # the worst seed is the seed of the printed figure
    i = int(by["dnl_peak"].seed - res.seeds[0])
    assert res.dnl_peak[i] == by["dnl_peak"].value == res.dnl_peak.max()
    i = int(by["sndr"].seed - res.seeds[0])
    assert res.sndr_high[i] == by["sndr"].value == res.sndr_high.min()


def test_the_behavioural_figures_follow_the_hand_analysis(mc):
    """The hand analysis and the Monte Carlo tell the same story: the Monte Carlo's peak DNL sits below
    the hand estimate (3.3 sigma), the SNDR near Nyquist within 0.5 dB of the hand estimate, the mean
    calibration time within 15 % of it."""
    res, figs = mc
    a = budget.analysis(spec.conditions(), _brief())
    by = {f.row: f for f in figs if f.row}
    assert by["dnl_peak"].value <= a["dnl_expected"].value
    assert by["dnl_peak"].value >= 0.3 * a["dnl_expected"].value
    assert np.median(res.sndr_high) == pytest.approx(a["sndr_expected"].value, abs=0.5)
    period = 1 / spec.condition("f_clk")
    cal = (res.cal_comparisons / budget.TRIM_AVG * budget.CAL_SETTLE_PERIODS + res.cal_comparisons) * period
    assert np.mean(cal) * 1e6 == pytest.approx(a["cal_time_expected"].value, rel=0.15)


def test_the_behavioural_loop_takes_measured_thresholds():
    """The transistor-level hook: thresholds given per slice replace the drawn offsets."""
    cond = spec.conditions()
    lsb = budget.lsb_v(cond)
    ideal = behav.ideal_thresholds(n_bits=int(cond["n_bits"]), lsb=lsb)
    res, figs = budget.behavioural(cond, _brief(), 2, 11, thresholds=ideal + 0.003)
    assert res.out_of_range.sum() == 0
    far = ideal.copy()
    far[7] += 0.05  # 50 mV: beyond the 35 mV trim range
    res, _ = budget.behavioural(cond, _brief(), 2, 11, thresholds=far)
    assert list(res.out_of_range) == [1, 1]


def test_eq1_of_the_paper():
    assert budget.kickback(0.0) == 0.0
    assert budget.kickback(1e-4) == pytest.approx(1e-4 / 4, rel=1e-3)  # alpha 32 / 128 at small alpha
    assert budget.kickback(1e4) == pytest.approx(1.0, rel=1e-3)


def run(*args):
    p = subprocess.run([sys.executable, "-m", "lvf.cli", "budget", *args], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return p.returncode, p.stdout, p.stderr


def test_lvf_budget_prints_each_figure_beside_its_row():
    rc, out, err = run("--seeds", "30", "--seed", "11")
    assert rc == 0, err
    assert "30 seeds from 11" in out
    for rid in ("dnl_peak", "inl_peak", "sndr"):
        r = spec.row(rid)
        assert any(r.limit_text() in ln and "PASS" in ln for ln in out.splitlines()), rid
    assert "BUDGET BROKEN" not in out
    for q in ("fs_diff", "ladder_r", "preamp_gain", "trim_range", "cmp_sigma_derived", "power_preamps",
              "sndr_expected"):
        assert q in out
    rc2, out2, _ = run("--seeds", "30", "--seed", "12")
    assert rc2 == 0 and out2 != out  # another seed, another draw


@pytest.mark.parametrize("args, why", [(("--seeds", "1"), "--seeds"), (("--seed", "-1"), "--seed")])
def test_lvf_budget_refuses_bad_input(args, why):
    rc, out, err = run(*args)
    assert rc == 2 and err.startswith("lvf: error:") and why in err and len(err.strip().splitlines()) == 1


def test_markdown_is_the_budget_table():
    rc, out, _ = run("--markdown")
    assert rc == 0 and out.strip() == budget.markdown(spec.conditions(), _brief()).strip()
