"""Lab 3's comparator noise (lvf/blocks/comparator/noise.py): .noise density and sigma_v beside a
hand calculation and a second integration, the seeded noise source, the static case's probit fit
against the injected sigma (and twice it), the fit on synthetic counts, noise off, the seed, and
one-line errors for bad input. The spine comparator stands in for lab 3's full comparator."""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest
from scipy import stats

from lvf import spec
from lvf.blocks.comparator import noise as nz
from lvf.errors import LvfError

from conftest import BUILD, ROOT

SPINE = ROOT / "lvf" / "cells" / "comparator.spice"
OUT = BUILD / "comparator_noise"
CORNERS = ("tt", "ss", "ff")
N_SRC = 2000  # periods of the source-alone runs
SEED = 11


@pytest.fixture(scope="module")
def dens(kit_ok):
    with ThreadPoolExecutor(2) as pool:
        futs = {c: pool.submit(nz.density, SPINE, "comparator", c, OUT / f"density_{c}")
                for c in CORNERS}
        return {c: f.result() for c, f in futs.items()}


@pytest.fixture(scope="module")
def sigma(dens):
    """The injected sigma: tt's sigma_v, rounded to 10 uV."""
    return round(dens["tt"].sigma_v, 5)


@pytest.fixture(scope="module")
def st1(sigma):
    return nz.static(SPINE, "comparator", "tt", OUT / "static_1", sigma, SEED)


@pytest.fixture(scope="module")
def st2(sigma):
    """Twice the sigma, another seed, the same levels in volts as st1."""
    return nz.static(SPINE, "comparator", "tt", OUT / "static_2", 2 * sigma, SEED + 1,
                     level_scale=sigma)


@pytest.fixture(scope="module")
def src(kit_ok):
    s = 1.5e-3
    return {"a": nz.source_run(s, SEED, N_SRC, OUT / "source_a"),
            "b": nz.source_run(s, SEED, N_SRC, OUT / "source_b"),
            "c": nz.source_run(s, SEED + 1, N_SRC, OUT / "source_c"), "sigma": s}


# ---------------------------------------------------------------------------------------- density

@pytest.mark.parametrize("corner", CORNERS)
def test_density_sigma_against_the_hand_calculation(dens, corner):
    d = dens[corner]
    # the hand density sums every output device's noise current from the same deck's operating
    # point (4kT 2/3 gm saturated, 4kT gds in triode, the reset switch 4 times) over gm_in^2.
    # Within 0.8 .. 1.25 in sigma: gamma 2/3 is the long-channel value (L = 0.35 um adds some),
    # a triode load's gamma lies between 2/3 and 1, and the input-referred density falls about
    # 15 % between f_p and B where the hand figure is flat (measured 1.06 .. 1.08). A factor of
    # 2 in power (1.41 in sigma), a device left out or the input pair alone (0.4) fall outside.
    assert 0.8 < d.sigma_hand / d.sigma_v < 1.25, (d.sigma_hand, d.sigma_v, d.hand_terms)
    assert {"XM1", "XM2"} <= set(d.hand_terms)
    assert d.hand_terms["XM1"][0] == "sat" and d.hand_terms["XM7"] == (
        "triode", d.hand_terms["XM7"][1], 4)  # the reset switch joins the two outputs
    # the flat part of the density against the hand density alone (no bandwidth in it)
    assert 0.8 < d.density_hand / d.density_at(1e7) < 1.25


@pytest.mark.parametrize("corner", CORNERS)
def test_density_sigma_against_a_second_integration(dens, corner):
    d = dens[corner]
    # ngspice's own integral of the output density over the whole sweep, over A0: the held
    # voltage's noise without the single-pole bandwidth; within 10 % of sigma_v (measured 2 %)
    assert d.sigma_out == pytest.approx(d.sigma_v, rel=0.10)
    # the same integral in Python from the spectrum file: the file is read as ngspice wrote it
    py = math.sqrt(np.trapezoid(d.out_density ** 2, d.freq)) / d.a0
    assert py == pytest.approx(d.sigma_out, rel=0.01)
    # the input-referred density is the output's over the AC gain (below the pole)
    low = d.freq < d.f_pole / 10
    assert np.allclose(d.density[low], d.out_density[low] / d.gain[low], rtol=0.01)


@pytest.mark.parametrize("corner", CORNERS)
def test_density_bandwidth_is_the_output_poles_noise_bandwidth(dens, corner):
    d = dens[corner]
    assert d.f_pole == pytest.approx(d.f_pole_meas, rel=0.005)  # Python and .meas
    assert d.a0 == pytest.approx(d.a0_meas, rel=1e-4)
    assert d.bandwidth == pytest.approx(math.pi / 2 * d.f_pole, rel=1e-12)
    # sigma_v is the density integrated to B: the flat density at 10 MHz times sqrt(B), less
    # a little (the density falls towards B; measured 0.87 of it)
    flat = d.density_at(1e7) * math.sqrt(d.bandwidth)
    assert 0.8 * flat < d.sigma_v <= flat
    # the pole: the gain at f_p/10 is still A0 within 1 %, at f_p it is A0/sqrt(2)
    assert np.interp(d.f_pole / 10, d.freq, d.gain) == pytest.approx(d.a0, rel=0.01)
    assert np.interp(np.log(d.f_pole), np.log(d.freq), d.gain) == pytest.approx(
        d.a0 / math.sqrt(2), rel=0.01)


def test_density_deck_holds_the_track_phase_operating_point(dens):
    d = dens["ss"]
    c = spec.corner("ss")
    deck = (d.rundir / "bench.cir").read_text()
    assert re.search(rf"^\.lib \S+ {c.models}$", deck, re.M)
    def value(pattern):
        m = re.search(pattern, deck, re.M)
        assert m, pattern
        return float(m[1])

    assert value(r"^\.temp (\S+)$") == c.temp
    assert value(r"^Vdd vdd 0 (\S+)$") == c.vdd
    assert value(r"^Vclk clk 0 (\S+)$") == 0  # clock low: track
    assert value(r"^Vclkb clkb 0 (\S+)$") == c.vdd
    assert value(r"^Vcm cm 0 (\S+)$") == spec.condition("vcm_cmp")
    assert re.search(r"^noise v\(xdut\.x1,xdut\.x2\) vd dec", deck, re.M)
    assert re.search(r"^Einp inp cm vd 0 0\.5$", deck, re.M)
    assert re.search(r"^Einn inn cm vd 0 -0\.5$", deck, re.M)


# ---------------------------------------------------------------------------------------- source

def test_source_same_seed_same_samples_other_seed_differs(src):
    a, b, c = src["a"].samples, src["b"].samples, src["c"].samples
    assert len(a) == N_SRC and np.array_equal(a, b)
    assert np.mean(a == c) < 0.01
    assert abs(np.corrcoef(a, c)[0, 1]) < 3 / math.sqrt(N_SRC)


def test_source_sigma_gaussian_and_uncorrelated(src):
    s, sig = src["a"].samples, src["sigma"]
    n = len(s)
    # the standard deviation's sampling error is sigma / sqrt(2 (n - 1)); allow 3 of them
    assert abs(np.std(s, ddof=1) / sig - 1) < 3 / math.sqrt(2 * (n - 1))
    assert abs(np.mean(s)) < 3 * sig / math.sqrt(n)
    for lag in (1, 2, 3):
        assert abs(np.corrcoef(s[:-lag], s[lag:])[0, 1]) < 3 / math.sqrt(n), lag
    assert stats.kstest(s / sig, "norm").pvalue > 0.001


def test_source_changes_at_the_start_of_each_track_phase(src):
    r = src["a"]
    T, delay = spec.period(), 2 * spec.condition("t_edge")
    assert r.source.period == T and r.source.delay == pytest.approx(delay)
    k = (r.change_times - delay) / T
    assert len(k) == N_SRC + 1  # the first sample at `delay`, then one a period
    assert np.max(np.abs(k - np.round(k))) * T < 1e-12
    assert np.array_equal(np.round(k), np.arange(N_SRC + 1))
    # the change lands in the track phase: after the clock's fall (t_edge), before it rises (T/2)
    assert spec.condition("t_edge") < delay < T / 2


def test_source_lines_for_a_bench():
    s = nz.source(1.2e-3, 7, period=5e-9, delay=1e-10)
    assert s.options == ".options seed=7"
    assert s.lines == ["Vnoise inp inp_dc dc 0 trrandom(2 5e-09 1e-10 0.0012 0)"]
    assert nz.source(0, 7).lines[0].endswith("trrandom(2 5e-09 1e-10 0 0)")


# ---------------------------------------------------------------------------------------- static

def test_static_fit_holds_the_injected_sigma(st1, sigma):
    r = st1
    assert r.measurable and r.reason is None and nz.check(r, injected=sigma) is None
    lo, hi = r.sigma_ci
    assert lo <= sigma <= hi
    assert hi / lo < 1.5  # tight enough to tell sigma from 2 sigma
    assert r.ones[0] < r.ones[2] < r.ones[-1]
    assert all(o + z == 200 for o, z in zip(r.ones, r.zeros)) and r.invalid == [0] * 5
    # the samples read back from the waveform: their spread is the injected sigma
    n = 5 * 200
    assert abs(r.samples_std / sigma - 1) < 3 / math.sqrt(2 * (n - 1))
    # every decision is the sign of (level + sample - threshold): no other noise, no memory
    assert r.threshold_errors == 0
    assert abs(r.offset - r.threshold) < 0.3 * sigma


def test_static_tells_sigma_from_twice_sigma(st1, st2, sigma):
    lo1, hi1 = st1.sigma_ci
    lo2, hi2 = st2.sigma_ci
    assert st2.levels == pytest.approx(st1.levels)  # the same bench, only the source differs
    assert lo2 <= 2 * sigma <= hi2 and not lo2 <= sigma <= hi2
    assert not lo1 <= 2 * sigma <= hi1
    assert nz.check(st2, injected=2 * sigma) is None
    assert "does not hold the injected" in nz.check(st2, injected=sigma)
    assert "does not hold the injected" in nz.check(st1, injected=2 * sigma)
    assert "over the limit" in nz.check(st1, limit=sigma / 2)


def test_static_reproducible_with_the_seed(st1, st2, sigma):
    again = nz.static(SPINE, "comparator", "tt", OUT / "static_1_again", sigma, SEED)
    assert again.seeds == st1.seeds and len(set(st1.seeds)) == 5
    for a, b in zip(again.samples, st1.samples):
        assert np.array_equal(a, b)
    for a, b in zip(again.decisions, st1.decisions):
        assert np.array_equal(a, b)
    assert again.ones == st1.ones and again.sigma == st1.sigma
    assert not set(st2.seeds) & set(st1.seeds)
    assert not np.array_equal(st2.samples[0] / 2, st1.samples[0])


def test_static_codes_at_50ps_are_those_at_10ps(st1, sigma):
    fine = nz.static(SPINE, "comparator", "tt", OUT / "static_1_10ps", sigma, SEED, t_step=10e-12)
    assert st1.t_step == 50e-12 and fine.t_step == 10e-12
    for a, b in zip(fine.decisions, st1.decisions):
        assert np.array_equal(a, b)
    for a, b in zip(fine.samples, st1.samples):
        assert np.allclose(a, b, atol=1e-9)
    assert sum(fine.level_points) > 2 * sum(st1.level_points)  # the longer step saves points


@pytest.mark.parametrize("how", ["zero", "missing"])
def test_noise_off_is_reported_not_measured(kit_ok, how, sigma):
    kw = {"zero": dict(sigma_v=0.0), "missing": dict(sigma_v=sigma, noise=False)}[how]
    r = nz.static(SPINE, "comparator", "tt", OUT / f"static_off_{how}", seed=SEED, **kw)
    assert r.sigma is None and not r.measurable
    assert r.reason.startswith("noise off")
    assert nz.check(r) == r.reason and nz.check(r, injected=sigma).startswith("noise off")
    assert r.samples_std < nz.NOISE_OFF_V
    # a noiseless comparator: no level farther than the levels' spacing from zero is mixed
    mixed = [k for k, (o, v) in enumerate(zip(r.ones, r.levels)) if 0 < o < 200]
    assert all(abs(r.levels[k]) < 1e-9 for k in mixed), (r.ones, r.levels)
    deck = (r.rundir / "level2" / "bench.cir").read_text()
    assert ("trrandom" in deck) == (how == "zero")
    assert (".options seed" in deck) == (how == "zero")


def test_static_deck_holds_the_source(st1, sigma):
    T, t_edge = spec.period(), spec.condition("t_edge")
    vcm = spec.condition("vcm_cmp")
    for k, v in enumerate(st1.levels):
        deck = (st1.rundir / f"level{k}" / "bench.cir").read_text()
        assert re.search(rf"^\.options seed={st1.seeds[k]}$", deck, re.M)
        m = re.search(r"^Vnoise inp inp_dc dc 0 trrandom\(2 (\S+) (\S+) (\S+) 0\)$", deck, re.M)
        assert m and float(m[1]) == pytest.approx(T) and float(m[2]) == pytest.approx(2 * t_edge)
        assert float(m[3]) == pytest.approx(sigma)
        assert re.search(r"^Vinp inp_dc 0 (\S+)$", deck, re.M)[1] == f"{vcm + v / 2}"
        assert re.search(r"^Vinn inn 0 (\S+)$", deck, re.M)[1] == f"{vcm - v / 2}"
        m = re.search(r"^tran (\S+) (\S+) 0 (\S+)$", deck, re.M)
        assert float(m[1]) == float(m[3]) == 50e-12 and float(m[2]) == pytest.approx(201 * T)


# ---------------------------------------------------------------------------------------- the fit

def test_fit_on_synthetic_counts_finds_the_known_sigma():
    rng = np.random.default_rng(3)
    sig, mu = 2e-3, 0.3e-3
    lv = np.array([-2, -1, 0, 1, 2]) * sig
    p = stats.norm.cdf((lv - mu) / sig)
    est, covered, n_fits = [], 0, 200
    for _ in range(n_fits):
        f = nz.fit_probit(lv, rng.binomial(200, p), 200)
        est.append(f.sigma)
        covered += f.sigma_ci[0] <= sig <= f.sigma_ci[1]
    est = np.array(est)
    assert abs(np.mean(est) / sig - 1) < 0.02  # unbiased within 2 %
    assert 0.03 < np.std(est) / sig < 0.08  # about 5 % from 1000 decisions
    assert 0.90 <= covered / n_fits <= 0.99  # a 95 % interval
    # exact fractions give back sigma and offset
    k = 200 * p
    f = nz.fit_probit(lv, k, 200)
    assert f.sigma == pytest.approx(sig, rel=1e-4) and f.offset == pytest.approx(mu, abs=1e-8)


def test_fit_tells_twice_sigma_on_synthetic_counts():
    rng = np.random.default_rng(4)
    sig = 1.5e-3
    lv = np.array([-2, -1, 0, 1, 2]) * sig
    k1 = rng.binomial(200, stats.norm.cdf(lv / sig))
    k2 = rng.binomial(200, stats.norm.cdf(lv / (2 * sig)))
    f1, f2 = nz.fit_probit(lv, k1, 200), nz.fit_probit(lv, k2, 200)
    assert f1.sigma_ci[0] <= sig <= f1.sigma_ci[1] < 2 * sig
    assert sig < f2.sigma_ci[0] <= 2 * sig <= f2.sigma_ci[1]


@pytest.mark.parametrize("ones", [[0, 0, 200, 200, 200], [0, 0, 100, 200, 200], [200] * 5])
def test_fit_not_measurable_without_two_mixed_levels(ones):
    f = nz.fit_probit([-2e-3, -1e-3, 0, 1e-3, 2e-3], ones, 200)
    assert f.sigma is None and "below the levels' spacing" in f.reason


# ---------------------------------------------------------------------------------------- errors

@pytest.mark.parametrize("kw, text", [
    (dict(n_per_level=199), "at least 200 decisions"),
    (dict(levels=(-2, -1, 1, 2)), "at least 5"),
    (dict(levels=(-2, -1, 0, 0, 1)), "at least 5"),
    (dict(sigma_v=-1e-3), "finite voltage >= 0"),
    (dict(sigma_v=float("nan")), "finite voltage >= 0"),
    (dict(seed=0), "setseed takes a whole number"),
    (dict(jobs=0), "jobs"),
])
def test_bad_input_one_line_errors(kw, text, tmp_path):
    args = dict(sigma_v=1e-3, seed=SEED)
    args.update(kw)
    with pytest.raises(LvfError) as e:
        nz.static(SPINE, "comparator", "tt", tmp_path / "run", **args)
    msg = str(e.value)
    assert text in msg and "\n" not in msg
    assert not (tmp_path / "run").exists()  # refused before any run folder is made


@pytest.mark.parametrize("call, text", [
    (lambda: nz.source(-1e-3, 1), "finite voltage >= 0"),
    (lambda: nz.source(1e-3, 2 ** 31), "setseed takes a whole number"),
    (lambda: nz.source(1e-3, 1, delay=3e-9), "track phase"),
    (lambda: nz.density(SPINE, "comparator", "tt", "never_made", out=("x1",)), "two output nodes"),
])
def test_source_and_density_one_line_errors(call, text):
    with pytest.raises(LvfError) as e:
        call()
    assert text in str(e.value) and "\n" not in str(e.value)
