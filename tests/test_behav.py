"""The behavioural Monte Carlo (lvf.behav): thresholds, DNL/INL, coherent FFT SNDR, the trim
search and the seeds, each held to a calculation made here without the module."""
import math

import numpy as np
import pytest
from scipy import stats

from lvf import behav
from lvf.errors import LvfError

LSB = 0.02
FS = 200e6
STEP = 0.0012
CELLS = 16


def my_ideal(n_bits, lsb):
    """Thresholds written out from the definition: slice k at (k - 2^(n-1)) LSB."""
    half = 2 ** (n_bits - 1)
    return np.array([(k - half) * lsb for k in range(1, 2 * half)])


def dense_ideal_sndr(n_bits, amp_lsb, n_phase=400_000):
    """SNDR of an ideal mid-rise quantiser for a sine, over a dense continuous phase grid.

    No FFT, no coherent bin: the fundamental is projected out by its Fourier integral.
    Returns (sndr_db, fundamental amplitude, error power), in LSB units.
    """
    ph = (np.arange(n_phase) + 0.37) / n_phase * 2 * np.pi
    x = amp_lsb * np.sin(ph)
    half = 2 ** (n_bits - 1)
    y = np.zeros_like(x)
    for k in range(1, 2 * half):
        y += x > (k - half)
    y -= y.mean()
    a1 = 2 * np.mean(y * np.sin(ph))
    b1 = 2 * np.mean(y * np.cos(ph))
    e = y - a1 * np.sin(ph) - b1 * np.cos(ph)
    return 10 * np.log10((a1 ** 2 + b1 ** 2) / 2 / np.mean(e ** 2)), a1, np.mean(e ** 2)


def fit_sinad(codes, m, n):
    """SINAD by a least-squares fit of sin, cos and DC at the known frequency."""
    j = np.arange(n)
    a = np.column_stack([np.sin(2 * np.pi * m * j / n), np.cos(2 * np.pi * m * j / n), np.ones(n)])
    coef, *_ = np.linalg.lstsq(a, np.asarray(codes, dtype=float), rcond=None)
    err = codes - a @ coef
    return 10 * np.log10((coef[0] ** 2 + coef[1] ** 2) / 2 / np.mean(err ** 2))


def paper_search(offset, step, cells):
    """The paper's order, literally: I_p = cells, I_n = 0; one cell per step off I_p, then on
    I_n, until the comparator reads 1 or I_n = cells.  Returns (net code, decisions)."""
    ip, i_n, n = cells, 0, 0
    while True:
        n += 1
        if offset - (ip - i_n) * step > 0:
            return ip - i_n, n
        if ip > 0:
            ip -= 1
        elif i_n < cells:
            i_n += 1
        else:
            return ip - i_n, n


# ---------------------------------------------------------------- thresholds and linearity


def test_ideal_thresholds_values():
    t = behav.ideal_thresholds(n_bits=5, lsb=LSB)
    assert t.size == 31
    assert t[0] == pytest.approx(-0.30) and t[15] == pytest.approx(0.0) and t[-1] == pytest.approx(0.30)
    for n in (4, 5, 6):
        np.testing.assert_allclose(behav.ideal_thresholds(n_bits=n, lsb=LSB), my_ideal(n, LSB), atol=1e-15)


@pytest.mark.parametrize("n_bits", [4, 5, 6])
def test_ideal_thresholds_give_zero_dnl_inl(n_bits):
    for ref in ("mean", "none", "endpoint"):
        lin = behav.linearity(my_ideal(n_bits, LSB), lsb=LSB, n_bits=n_bits, inl_ref=ref)
        assert lin.dnl.size == 2 ** n_bits - 2 and lin.inl.size == 2 ** n_bits - 1
        assert lin.dnl_peak < 1e-9 and lin.inl_peak < 1e-9


@pytest.mark.parametrize("n_bits,j", [(5, 10), (5, 25), (4, 3)])
def test_one_threshold_half_lsb_up(n_bits, j):
    """Slice j (1-based) moved up by half an LSB: code j-1 is half an LSB wider, code j half
    an LSB narrower; INL +0.5 at slice j before the mean is removed."""
    t = my_ideal(n_bits, LSB)
    t[j - 1] += 0.5 * LSB
    n = t.size
    lin = behav.linearity(t, lsb=LSB, n_bits=n_bits, inl_ref="none")
    want = {j - 1: 0.5, j: -0.5}
    for code, d in zip(lin.dnl_codes, lin.dnl):
        assert d == pytest.approx(want.get(int(code), 0.0), abs=1e-9), code
    want_inl = np.zeros(n)
    want_inl[j - 1] = 0.5
    np.testing.assert_allclose(lin.inl, want_inl, atol=1e-9)
    assert lin.dnl_peak == pytest.approx(0.5) and lin.inl_peak == pytest.approx(0.5)
    mean = behav.linearity(t, lsb=LSB, n_bits=n_bits)  # the default removes the mean
    np.testing.assert_allclose(mean.inl, want_inl - 0.5 / n, atol=1e-9)
    assert mean.inl_peak == pytest.approx(0.5 * (n - 1) / n)


def test_inl_definitions_offset_and_gain():
    t0 = my_ideal(5, LSB)
    off = behav.linearity(t0 + 0.3 * LSB, lsb=LSB, n_bits=5)
    assert off.inl_peak < 1e-9 and off.dnl_peak < 1e-9
    assert behav.linearity(t0 + 0.3 * LSB, lsb=LSB, n_bits=5, inl_ref="none").inl_peak == pytest.approx(0.3)
    gain = t0 * 1.04  # a gain error: DNL 0.04 everywhere, endpoint INL 0
    g_end = behav.linearity(gain, lsb=LSB, n_bits=5, inl_ref="endpoint")
    assert g_end.inl_peak < 1e-9
    assert behav.linearity(gain, lsb=LSB, n_bits=5).dnl_peak == pytest.approx(0.04)
    assert behav.linearity(gain, lsb=LSB, n_bits=5).inl_peak == pytest.approx(0.6)  # 15 * 0.04
    # endpoint with the last threshold moved: its own LSB is (30 + 0.6) / 30 nominal LSB
    t = t0.copy()
    t[-1] += 0.6 * LSB
    a = (30 + 0.6) / 30
    want = (t - t[0]) / LSB / a - np.arange(31)
    np.testing.assert_allclose(behav.linearity(t, lsb=LSB, n_bits=5, inl_ref="endpoint").inl, want, atol=1e-12)
    with pytest.raises(LvfError):
        behav.linearity(t0, lsb=LSB, n_bits=5, inl_ref="best")
    with pytest.raises(LvfError):
        behav.linearity(t0[:-1], lsb=LSB, n_bits=5)


# ---------------------------------------------------------------- coherent bin and SNDR


def test_coherent_bin():
    for n_fft in (256, 1000, 4096):
        valid = [m for m in range(1, n_fft // 2) if m % 2 and math.gcd(m, n_fft) == 1]
        for f in (FS / 64, 0.45 * FS, 0.123 * FS, 1e3, 0.4999 * FS):
            m = behav.coherent_bin(n_fft, f, FS)
            target = f * n_fft / FS
            assert m % 2 == 1 and math.gcd(m, n_fft) == 1 and 0 < m < n_fft // 2
            assert abs(m - target) == min(abs(v - target) for v in valid)
    assert behav.coherent_bin(4096, FS / 64, FS) == 63  # tie 63/65: the lower
    assert behav.coherent_bin(4096, 0.45 * FS, FS) == 1843
    assert behav.coherent_bin(1000, 25 / 1000 * FS, FS) == 23  # 25 shares 5 with 1000


@pytest.mark.parametrize("n_bits", [4, 5, 6])
def test_ideal_sndr_matches_dense_quantiser(n_bits):
    """Ideal thresholds, default amplitude (0.5 LSB below full scale): the FFT SNDR at both
    frequencies equals the ideal quantiser's over a continuous phase."""
    amp_lsb = 2 ** (n_bits - 1) - 0.5
    want, _, _ = dense_ideal_sndr(n_bits, amp_lsb)
    th = behav.ideal_thresholds(n_bits=n_bits, lsb=LSB)
    for f in (FS / 64, 0.45 * FS):
        m = behav.coherent_bin(4096, f, FS)
        codes = behav.convert(th, n_fft=4096, m=m, fs=FS, amplitude=amp_lsb * LSB)
        assert behav.sndr_db(codes, m) == pytest.approx(want, abs=0.02)


@pytest.mark.parametrize("n_bits", [5, 6])
def test_ideal_sndr_textbook(n_bits):
    """6.02 n + 1.76 dB: a sine's quantisation error power ripples with the amplitude (about
    +-0.5 dB at 5 bits), so the formula is held to the mean over 32 amplitudes across the last
    LSB below full scale (each moved to full scale by 20 log10(FS / A)), within 0.1 dB."""
    half = 2 ** (n_bits - 1)
    th = behav.ideal_thresholds(n_bits=n_bits, lsb=LSB)
    textbook = 6.02 * n_bits + 1.76
    for f in (FS / 64, 0.45 * FS):
        m = behav.coherent_bin(4096, f, FS)
        dev = []
        for a in half - np.arange(1, 33) / 32:
            codes = behav.convert(th, n_fft=4096, m=m, fs=FS, amplitude=a * LSB)
            dev.append(behav.sndr_db(codes, m) - 20 * np.log10(a / half) - textbook)
        assert abs(np.mean(dev)) < 0.1
        assert np.max(np.abs(dev)) < 0.6


def test_sndr_against_sine_fit():
    """A non-ideal case (random thresholds, skews, noise): FFT SNDR equals the lstsq SINAD."""
    rng = np.random.default_rng(7)
    th = my_ideal(5, LSB) + rng.normal(0, 0.3 * LSB, 31)
    sk = rng.normal(0, 20e-12, 31)
    for f in (FS / 64, 0.45 * FS):
        m = behav.coherent_bin(4096, f, FS)
        codes = behav.convert(th, n_fft=4096, m=m, fs=FS, amplitude=15.5 * LSB, skews=sk,
                              sigma_noise=0.3 * LSB, rng=rng)
        s = behav.sndr_db(codes, m)
        assert 15 < s < 30
        assert s == pytest.approx(fit_sinad(codes, m, 4096), abs=0.01)


def test_sndr_known_added_tone():
    """An ideal record plus a 1 LSB tone at 2M.  The ideal quantiser's error of a sine has odd
    harmonics only (odd bins), so the tone's power a^2/2 adds to it exactly."""
    _, a1, e0 = dense_ideal_sndr(5, 15.5)
    want = 10 * np.log10(a1 ** 2 / 2 / (e0 + 0.5))
    th = behav.ideal_thresholds(n_bits=5, lsb=LSB)
    for f in (FS / 64, 0.45 * FS):
        m = behav.coherent_bin(4096, f, FS)
        codes = behav.convert(th, n_fft=4096, m=m, fs=FS, amplitude=15.5 * LSB, phase=0.1)
        tone = np.cos(2 * np.pi * 2 * m * np.arange(4096) / 4096 + 0.3)
        s = behav.sndr_db(codes + tone, m)
        assert s == pytest.approx(want, abs=0.02)
        assert 22 < s < 24
        # a half-LSB tone at Nyquist (bin N/2, weighed once): power 0.25
        nyq = 0.5 * (-1.0) ** np.arange(4096)
        want_nyq = 10 * np.log10(a1 ** 2 / 2 / (e0 + 0.25))
        assert behav.sndr_db(codes + nyq, m) == pytest.approx(want_nyq, abs=0.02)


def test_convert_skew_and_thermometer():
    """Codes built here: slice k samples the sine at t + skew_k and votes against its threshold."""
    rng = np.random.default_rng(3)
    th = my_ideal(5, LSB) + rng.normal(0, 0.2 * LSB, 31)
    sk = rng.normal(0, 50e-12, 31)
    m = behav.coherent_bin(4096, 0.45 * FS, FS)
    f = m * FS / 4096
    codes = behav.convert(th, n_fft=4096, m=m, fs=FS, amplitude=15.5 * LSB, skews=sk)
    want = np.zeros(4096, dtype=int)
    for k in range(31):
        want += 15.5 * LSB * np.sin(2 * np.pi * f * (np.arange(4096) / FS + sk[k])) > th[k]
    np.testing.assert_array_equal(codes, want)
    # a skew near Nyquist costs SNDR, at low frequency hardly any
    ideal = behav.ideal_thresholds(n_bits=5, lsb=LSB)
    big = rng.normal(0, 30e-12, 31)
    s = {}
    for f0 in (FS / 64, 0.45 * FS):
        mm = behav.coherent_bin(4096, f0, FS)
        s[f0] = (behav.sndr_db(behav.convert(ideal, n_fft=4096, m=mm, fs=FS, amplitude=15.5 * LSB,
                                             skews=big), mm),
                 behav.sndr_db(behav.convert(ideal, n_fft=4096, m=mm, fs=FS, amplitude=15.5 * LSB), mm))
    assert abs(s[FS / 64][0] - s[FS / 64][1]) < 0.5
    assert s[0.45 * FS][0] < s[0.45 * FS][1] - 1.0


# ---------------------------------------------------------------- trim


@pytest.mark.parametrize("cells", [16, 5])
def test_trim_grid_without_noise(cells):
    fr = np.array([0.03, 0.5, 0.97])
    offs = ((np.arange(-cells, cells + 1)[:, None] + fr[None, :]) * STEP).ravel()
    r = behav.trim(offs, step=STEP, cells=cells, n_avg=3)
    for i, o in enumerate(offs):
        code, n = paper_search(o, STEP, cells)
        assert r.code[i] == code and r.steps[i] == n, o
        assert r.steps[i] == cells - code + 1  # the order implies it
        assert r.comparisons[i] == 3 * n
        assert 0 < r.residual[i] <= STEP
        assert r.residual[i] == pytest.approx(o - code * STEP, abs=1e-15)
    assert r.converged.all() and not r.out_of_range.any()
    assert r.steps.max() == 2 * cells + 1 and r.steps.min() == 1


@pytest.mark.parametrize("cells", [16, 5])
def test_trim_range_edges(cells):
    offs = np.array([-(cells + 0.2), -(cells - 0.2), cells + 0.8, cells + 1.2]) * STEP
    r = behav.trim(offs, step=STEP, cells=cells)
    np.testing.assert_array_equal(r.out_of_range, [True, False, False, True])
    np.testing.assert_array_equal(r.converged, [False, True, True, True])
    np.testing.assert_array_equal(r.code, [-cells, -cells, cells, cells])
    np.testing.assert_array_equal(r.steps, [2 * cells + 1, 2 * cells + 1, 1, 1])
    assert r.residual[0] <= 0 and r.residual[3] > STEP
    with pytest.raises(LvfError):
        behav.trim(offs, step=STEP, cells=cells, n_avg=2)


def _exact_residual_moments(offset, step, cells, n_avg, sigma):
    """Mean and std of the residual from the search's stopping chain with majority votes."""
    codes = np.arange(cells, -cells - 1, -1)
    p1 = stats.norm.cdf((offset - codes * step) / sigma)
    p = stats.binom.sf(n_avg // 2, n_avg, p1)  # P(more than half the votes are 1)
    reach = np.concatenate([[1.0], np.cumprod(1 - p)[:-1]])
    prob = reach * p
    prob[-1] += reach[-1] * (1 - p[-1])  # never a 1: stays at -cells
    res = offset - codes * step
    mean = np.sum(prob * res)
    return mean, math.sqrt(np.sum(prob * (res - mean) ** 2))


def test_trim_noise_and_averaging():
    offset = 5.3 * STEP
    sigma = STEP
    n = 3000
    out = {}
    for n_avg in (1, 9):
        r = behav.trim(np.full(n, offset), step=STEP, cells=CELLS, n_avg=n_avg, sigma_noise=sigma,
                       rng=np.random.default_rng(11))
        mean, sd = _exact_residual_moments(offset, STEP, CELLS, n_avg, sigma)
        assert abs(r.residual.mean() - mean) < 4 * sd / math.sqrt(n)
        assert r.residual.std() == pytest.approx(sd, rel=0.1)
        np.testing.assert_array_equal(r.comparisons, r.steps * n_avg)
        out[n_avg] = r.residual.std()
    assert out[9] < 0.6 * out[1]
    assert out[1] > 0.6 * STEP


# ---------------------------------------------------------------- Monte Carlo

MC = dict(lsb=LSB, n_bits=5, sigma_offset=0.005, step=STEP, cells=CELLS, n_avg=9,
          sigma_noise=0.0005, sigma_skew=5e-12, fs=FS, f_low=FS / 64, f_high=0.45 * FS)


def test_monte_carlo_reproducible_and_seeded():
    a = behav.monte_carlo(4, 100, **MC)
    b = behav.monte_carlo(4, 100, **MC)
    c = behav.monte_carlo(4, 104, **MC)
    for name in ("dnl_peak", "inl_peak", "sndr_low", "sndr_high", "cal_comparisons"):
        np.testing.assert_array_equal(getattr(a, name), getattr(b, name))
        assert not np.array_equal(getattr(a, name), getattr(c, name)), name
    np.testing.assert_array_equal(a.seeds, [100, 101, 102, 103])
    assert (a.m_low, a.m_high) == (63, 1843)
    assert a.f_low == pytest.approx(63 * FS / 4096)
    # seed 102 alone gives the same row, and its offsets are default_rng(102)'s first draws
    one = behav.run_seed(102, **MC)
    assert one.lin.dnl_peak == a.dnl_peak[2] and one.sndr_high == a.sndr_high[2]
    np.testing.assert_array_equal(one.offsets, np.random.default_rng(102).normal(0, 0.005, 31))
    # the documented rngs: [s, 1] for the trim noise, [s, 2] for the conversion noise
    tr = behav.trim(one.offsets, step=STEP, cells=CELLS, n_avg=9, sigma_noise=0.0005,
                    rng=np.random.default_rng([102, 1]))
    np.testing.assert_array_equal(tr.code, one.trim.code)
    mis = np.random.default_rng(102)
    mis.normal(0, 0.005, 31)  # the offsets come first
    np.testing.assert_array_equal(one.skews, mis.normal(0, 5e-12, 31))
    conv = np.random.default_rng([102, 2])
    for f, got in ((FS / 64, one.sndr_low), (0.45 * FS, one.sndr_high)):
        m = behav.coherent_bin(4096, f, FS)
        codes = behav.convert(one.thresholds, n_fft=4096, m=m, fs=FS, amplitude=15.5 * LSB,
                              skews=one.skews, sigma_noise=0.0005, rng=conv)
        assert behav.sndr_db(codes, m) == got
    for key, arr, pick in (("dnl", a.dnl_peak, np.argmax), ("inl", a.inl_peak, np.argmax),
                           ("sndr_low", a.sndr_low, np.argmin), ("sndr_high", a.sndr_high, np.argmin)):
        assert a.worst[key] == a.seeds[pick(arr)]


def test_monte_carlo_figures_recomputed():
    """Without noise, each seed's DNL/INL from offsets trimmed by the paper's search, here."""
    kw = dict(MC, sigma_noise=0.0, n_avg=1)
    mc = behav.monte_carlo(3, 7, **kw)
    ideal = my_ideal(5, LSB)
    for i, s in enumerate(mc.seeds):
        off = np.random.default_rng(int(s)).normal(0, 0.005, 31)
        res, ncmp = [], 0
        for o in off:
            code, n = paper_search(o, STEP, CELLS)
            res.append(o - code * STEP)
            ncmp += n
        t = ideal + np.array(res)
        dnl = np.max(np.abs(np.diff(t) / LSB - 1))
        err = (t - ideal) / LSB
        assert mc.dnl_peak[i] == pytest.approx(dnl, abs=1e-12)
        assert mc.inl_peak[i] == pytest.approx(np.max(np.abs(err - err.mean())), abs=1e-12)
        assert mc.cal_comparisons[i] == ncmp
        assert mc.dnl_peak[i] < STEP / LSB
        oor = sum(1 for o in off if not (-CELLS * STEP < o <= (CELLS + 1) * STEP))
        assert mc.out_of_range[i] == oor


def test_thresholds_hook_used_as_given():
    ideal = my_ideal(5, LSB)
    # all ideal, with a sigma_offset that would put every slice out of range if it were used
    kw = dict(MC, sigma_offset=1.0, sigma_noise=0.0, n_avg=1)
    mc = behav.monte_carlo(2, 1, thresholds=ideal, **kw)
    assert mc.dnl_peak.max() < 1e-9 and mc.inl_peak.max() < 1e-9
    assert mc.out_of_range.sum() == 0
    one = behav.run_seed(1, thresholds=ideal, **kw)
    np.testing.assert_allclose(one.trim.residual, STEP, rtol=1e-12)  # offset 0 ends at t = -1
    np.testing.assert_array_equal(one.trim.code, -1)
    # per-seed rows: seed 2 gets slice 12 raised by half an LSB, trimmed to 0.5 LSB mod step
    th = np.vstack([ideal, ideal])
    th[1, 11] += 0.5 * LSB
    mc2 = behav.monte_carlo(2, 1, thresholds=th, **kw)
    r = 0.5 * LSB - (math.ceil(0.5 * LSB / STEP) - 1) * STEP
    assert mc2.dnl_peak[0] < 1e-9
    assert mc2.dnl_peak[1] == pytest.approx(abs(r - STEP) / LSB, abs=1e-9)


def test_ladder_errors_not_trimmed():
    """A ladder tap error survives the trim (the inputs are shorted); a tap shorted to its
    upper neighbour makes code 12 missing: DNL -1 there, +1 on code 11."""
    kw = dict(MC, sigma_offset=0.0, sigma_noise=0.0, n_avg=1)
    lad = np.zeros(31)
    lad[11] = LSB  # threshold 12 lands on threshold 13
    one = behav.run_seed(5, ladder_errors=lad, **kw)
    d = dict(zip(one.lin.dnl_codes.tolist(), one.lin.dnl.tolist()))
    assert d[11] == pytest.approx(1.0) and d[12] == pytest.approx(-1.0)
    assert one.lin.dnl_peak == pytest.approx(1.0)
    mc = behav.monte_carlo(3, 5, ladder_sigma=0.2 * LSB, **kw)
    assert mc.dnl_peak.min() > 0.05
