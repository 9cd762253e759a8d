"""Behavioural Monte Carlo of the trimmed flash converter (pure numpy, no simulator).

The brief: "Linearity comes from per-slice thresholds measured at transistor level and fed
into a behavioural loop."  This module is that loop.  All voltages are differential, in volts,
referred to the slice input (the preamp input).

Model
-----
* An n-bit flash has 2^n - 1 slices.  Slice k (k = 1 .. 2^n - 1) has the ideal threshold
  (k - 2^(n-1)) * lsb, so a 5-bit flash has thresholds from -15 to +15 LSB and a full scale of
  +-16 LSB.  The output code is the number of slices that say "input above my threshold".
* Each slice has a raw offset (preamp and comparator, referred to the preamp input), drawn
  from N(0, sigma_offset) or taken from thresholds measured at transistor level
  (offsets = thresholds - ideal).  Ladder tap errors add to the thresholds after trim: the
  trim shorts the slice inputs, so it cannot see them.
* Trim (the lead paper, section 2.3): trim code t runs from +cells down to -cells, the net
  input is offset - t * step, and the search stops at the first code whose decision is 1.
  t > 0 is the paper's I_p side (t cells on), t < 0 its I_n side; t = 0 is "I_p decreased to
  zero".  Each decision is a majority vote of n_avg comparisons with Gaussian noise.
* Static DNL/INL from the trimmed thresholds; SNDR from a coherent FFT of a converted sine
  with per-slice timing skew and per-comparison noise.
"""
import math
from dataclasses import dataclass, field

import numpy as np

from lvf.errors import LvfError

# FFT length when the caller does not give one: a power of two, long enough to spread the
# quantisation error of a 6-bit converter over many bins.
N_FFT_DEFAULT = 4096


def n_slices_of(n_bits: int) -> int:
    """Number of slices (comparators) of an n-bit flash."""
    if int(n_bits) != n_bits or n_bits < 1:
        raise LvfError(f"n_bits must be a positive integer, got {n_bits!r}")
    return 2 ** int(n_bits) - 1


def ideal_thresholds(*, n_bits: int, lsb: float) -> np.ndarray:
    """Ideal thresholds of slices 1 .. 2^n - 1: (k - 2^(n-1)) * lsb, in volts."""
    if not lsb > 0:
        raise LvfError(f"lsb must be > 0, got {lsb!r}")
    k = np.arange(1, n_slices_of(n_bits) + 1)
    return (k - 2 ** (int(n_bits) - 1)) * float(lsb)


# ---------------------------------------------------------------- trim


@dataclass
class TrimResult:
    """Per-slice result of the trim search (arrays of length n_slices).

    code: final trim code t (int, -cells .. +cells); residual: offset - t * step (V);
    steps: trim codes evaluated (one decision each; at most 2 * cells + 1);
    comparisons: steps * n_avg (calibration time = comparisons x the calibration clock period);
    converged: the search saw a 1; out_of_range: the search ended at an end code with the
    residual outside (0, step] (the offset is beyond what the cells can trim).
    """

    code: np.ndarray
    residual: np.ndarray
    steps: np.ndarray
    comparisons: np.ndarray
    converged: np.ndarray
    out_of_range: np.ndarray


def trim(offsets, *, step: float, cells: int, n_avg: int = 1, sigma_noise: float = 0.0,
         rng=None) -> TrimResult:
    """The paper's foreground trim search on each slice, with its inputs shorted.

    For t = +cells, +cells - 1, ..., -cells the decision is the majority of n_avg comparisons
    of (offset - t * step + noise > 0), noise ~ N(0, sigma_noise); the search stops at the
    first decision 1.  A slice that never decides 1 stays at t = -cells.  Without noise the
    residual of a slice in range lies in (0, step].  The noise is drawn for every slice and
    code up front (shape (2 * cells + 1, n_slices, n_avg)), so a draw does not depend on when
    other slices stop.
    """
    off = np.asarray(offsets, dtype=float)
    if off.ndim != 1:
        raise LvfError("offsets must be a 1-D array")
    if not step > 0:
        raise LvfError(f"step must be > 0, got {step!r}")
    if int(cells) != cells or cells < 0:
        raise LvfError(f"cells must be an integer >= 0, got {cells!r}")
    if int(n_avg) != n_avg or n_avg < 1 or n_avg % 2 == 0:
        raise LvfError(f"n_avg must be odd and >= 1 (a majority vote), got {n_avg!r}")
    if sigma_noise < 0:
        raise LvfError(f"sigma_noise must be >= 0, got {sigma_noise!r}")
    cells, n_avg = int(cells), int(n_avg)
    codes = np.arange(cells, -cells - 1, -1)  # the paper's order: I_p down, then I_n up
    if sigma_noise > 0:
        if rng is None:
            raise LvfError("trim with noise needs an rng")
        noise = rng.normal(0.0, sigma_noise, size=(codes.size, off.size, n_avg))
    else:
        noise = np.zeros((codes.size, off.size, n_avg))
    code = np.full(off.size, -cells, dtype=int)
    steps = np.zeros(off.size, dtype=int)
    done = np.zeros(off.size, dtype=bool)
    for i, t in enumerate(codes):
        ones = np.count_nonzero((off - t * step)[:, None] + noise[i] > 0, axis=1)
        decide = ones > n_avg // 2
        active = ~done
        steps[active] += 1
        hit = active & decide
        code[hit] = t
        done |= hit
    residual = off - code * step
    out = ((code == cells) & (residual > step)) | ((code == -cells) & (residual <= 0))
    return TrimResult(code=code, residual=residual, steps=steps, comparisons=steps * n_avg,
                      converged=done, out_of_range=out)


# ---------------------------------------------------------------- static linearity


@dataclass
class Linearity:
    """dnl[i] belongs to code dnl_codes[i] (inner codes 1 .. 2^n - 2); inl[i] to slice i + 1."""

    dnl: np.ndarray
    inl: np.ndarray
    dnl_codes: np.ndarray
    dnl_peak: float
    inl_peak: float


def linearity(thresholds, *, lsb: float, n_bits: int, inl_ref: str = "mean") -> Linearity:
    """Static DNL and INL (in LSB) from the 2^n - 1 thresholds T_1 .. T_{2^n-1}.

    DNL_c = (T_{c+1} - T_c) / lsb - 1 for the inner codes c = 1 .. 2^n - 2 (code c is the
    output for inputs in [T_c, T_{c+1})).
    INL, by inl_ref:
      "mean" (default): INL_k = (T_k - ideal_k - mean_j(T_j - ideal_j)) / lsb.  A common
        offset shifts every threshold alike and is not a linearity error.
      "none": INL_k = (T_k - ideal_k) / lsb, nothing removed.
      "endpoint": the line through T_1 and T_last, in units of its own LSB
        a = (T_last - T_1) / (2^n - 2): INL_k = (T_k - T_1) / a - (k - 1).
    Peaks are max |.|.
    """
    t = np.asarray(thresholds, dtype=float)
    ideal = ideal_thresholds(n_bits=n_bits, lsb=lsb)
    if t.shape != ideal.shape:
        raise LvfError(f"{ideal.size} thresholds expected for {n_bits} bits, got shape {t.shape}")
    dnl = np.diff(t) / lsb - 1.0
    err = t - ideal
    if inl_ref == "mean":
        inl = (err - err.mean()) / lsb
    elif inl_ref == "none":
        inl = err / lsb
    elif inl_ref == "endpoint":
        a = (t[-1] - t[0]) / (t.size - 1)
        if not a > 0:
            raise LvfError("endpoint INL needs T_last > T_1")
        inl = (t - t[0]) / a - np.arange(t.size)
    else:
        raise LvfError(f"inl_ref must be 'mean', 'none' or 'endpoint', got {inl_ref!r}")
    return Linearity(dnl=dnl, inl=inl, dnl_codes=np.arange(1, t.size),
                     dnl_peak=float(np.max(np.abs(dnl))) if dnl.size else 0.0,
                     inl_peak=float(np.max(np.abs(inl))))


# ---------------------------------------------------------------- dynamic: coherent FFT


def coherent_bin(n_fft: int, f_target: float, fs: float) -> int:
    """The odd bin M, coprime with n_fft and in 1 .. n_fft/2 - 1, nearest to f_target*n_fft/fs.

    A tie goes to the lower bin.
    """
    n_fft = int(n_fft)
    if n_fft < 8:
        raise LvfError(f"n_fft must be >= 8, got {n_fft}")
    target = f_target * n_fft / fs
    best = None
    for m in range(1, n_fft // 2):
        if m % 2 == 1 and math.gcd(m, n_fft) == 1:
            d = abs(m - target)
            if best is None or d < best[0]:
                best = (d, m)
    return best[1]


def convert(thresholds, *, n_fft: int, m: int, fs: float, amplitude: float, skews=None,
            sigma_noise: float = 0.0, rng=None, phase: float = 0.0) -> np.ndarray:
    """Codes of the flash for the sine amplitude * sin(2 pi f t + phase), f = m * fs / n_fft.

    Sample j is taken at t = j / fs; slice k sees the sine at t + skews[k] plus its own
    comparison noise N(0, sigma_noise) and compares it with thresholds[k].  The code is the
    thermometer sum (slices above their threshold): a bubble counts as its slices' votes, much
    as the encoder's bubble suppression would resolve it.
    """
    t_k = np.asarray(thresholds, dtype=float)
    sk = np.zeros(t_k.size) if skews is None else np.asarray(skews, dtype=float)
    if sk.shape != t_k.shape:
        raise LvfError("skews must have one entry per slice")
    f = m * fs / n_fft
    tj = np.arange(int(n_fft)) / fs
    v = amplitude * np.sin(2 * np.pi * f * (tj[:, None] + sk[None, :]) + phase)
    if sigma_noise > 0:
        if rng is None:
            raise LvfError("convert with noise needs an rng")
        v = v + rng.normal(0.0, sigma_noise, size=v.shape)
    return np.count_nonzero(v > t_k[None, :], axis=1)


def sndr_db(codes, m: int) -> float:
    """SNDR (dB) of a coherently sampled record: power in bin m over all other bins but DC.

    No window.  One-sided spectrum: bins 1 .. N/2 - 1 weigh twice, bin N/2 once.
    """
    x = np.asarray(codes, dtype=float)
    n = x.size
    if n < 8 or n % 2:
        raise LvfError("the record length must be even and >= 8")
    if not 0 < m < n // 2:
        raise LvfError(f"signal bin {m} not in 1 .. {n // 2 - 1}")
    p = np.abs(np.fft.rfft(x)) ** 2
    p[1:n // 2] *= 2.0
    sig = p[m]
    rest = p[1:].sum() - sig
    if rest <= 0:
        return math.inf
    return float(10 * np.log10(sig / rest))


# ---------------------------------------------------------------- Monte Carlo


@dataclass
class SeedResult:
    """One seed: raw offsets, ladder errors, skews, trim, trimmed thresholds and figures."""

    seed: int
    offsets: np.ndarray
    ladder: np.ndarray
    skews: np.ndarray
    trim: TrimResult
    thresholds: np.ndarray
    lin: Linearity
    sndr_low: float
    sndr_high: float


@dataclass
class MCResult:
    """Per-seed arrays (index i is seed seeds[i]) and the worst seed (its number) per figure."""

    seeds: np.ndarray
    dnl_peak: np.ndarray
    inl_peak: np.ndarray
    sndr_low: np.ndarray
    sndr_high: np.ndarray
    cal_comparisons: np.ndarray  # all slices, one after another
    out_of_range: np.ndarray  # slices out of trim range, per seed
    m_low: int
    m_high: int
    f_low: float  # the coherent frequencies actually used
    f_high: float
    worst: dict = field(default_factory=dict)  # figure -> seed number


def _per_seed(a, i, n, name):
    """Row i of a per-seed (n_seeds, n) array, or the same (n,) array for every seed."""
    a = np.asarray(a, dtype=float)
    if a.ndim == 1 and a.size == n:
        return a
    if a.ndim == 2 and a.shape[1] == n:
        return a[i]
    raise LvfError(f"{name} must have shape ({n},) or (n_seeds, {n})")


def run_seed(s: int, *, lsb, n_bits, sigma_offset, step, cells, n_avg, sigma_noise, sigma_skew,
             fs, f_low, f_high, n_fft=N_FFT_DEFAULT, amplitude=None, ladder_sigma=0.0,
             thresholds=None, ladder_errors=None, inl_ref="mean") -> SeedResult:
    """One seed of the Monte Carlo.  See monte_carlo for the parameters and the rngs."""
    ideal = ideal_thresholds(n_bits=n_bits, lsb=lsb)
    n = ideal.size
    if amplitude is None:
        amplitude = (2 ** (int(n_bits) - 1) - 0.5) * lsb
    mis = np.random.default_rng(s)
    if thresholds is None:
        offsets = mis.normal(0.0, sigma_offset, n)
    else:
        offsets = np.asarray(thresholds, dtype=float) - ideal
        if offsets.shape != ideal.shape:
            raise LvfError(f"thresholds must have {n} entries")
    if ladder_errors is not None:
        ladder = np.asarray(ladder_errors, dtype=float)
        if ladder.shape != ideal.shape:
            raise LvfError(f"ladder_errors must have {n} entries")
    elif ladder_sigma > 0:
        ladder = mis.normal(0.0, ladder_sigma, n)
    else:
        ladder = np.zeros(n)
    skews = mis.normal(0.0, sigma_skew, n) if sigma_skew > 0 else np.zeros(n)
    tr = trim(offsets, step=step, cells=cells, n_avg=n_avg, sigma_noise=sigma_noise,
              rng=np.random.default_rng([s, 1]))
    th = ideal + tr.residual + ladder
    lin = linearity(th, lsb=lsb, n_bits=n_bits, inl_ref=inl_ref)
    conv = np.random.default_rng([s, 2])
    sndr = []
    for f in (f_low, f_high):
        m = coherent_bin(n_fft, f, fs)
        codes = convert(th, n_fft=n_fft, m=m, fs=fs, amplitude=amplitude, skews=skews,
                        sigma_noise=sigma_noise, rng=conv)
        sndr.append(sndr_db(codes, m))
    return SeedResult(seed=s, offsets=offsets, ladder=ladder, skews=skews, trim=tr, thresholds=th,
                      lin=lin, sndr_low=sndr[0], sndr_high=sndr[1])


def monte_carlo(n_seeds: int, seed: int, *, lsb, n_bits, sigma_offset, step, cells, n_avg,
                sigma_noise, sigma_skew, fs, f_low, f_high, n_fft=N_FFT_DEFAULT, amplitude=None,
                ladder_sigma=0.0, thresholds=None, ladder_errors=None,
                inl_ref="mean") -> MCResult:
    """Behavioural Monte Carlo over seeds seed, seed + 1, ..., seed + n_seeds - 1.

    Per seed s, three rngs:
      numpy.random.default_rng(s) draws, in this order, the raw offsets N(0, sigma_offset)
        (n_slices values; not drawn when thresholds are given), the ladder errors
        N(0, ladder_sigma) (only when ladder_sigma > 0 and ladder_errors is None) and the
        timing skews N(0, sigma_skew) (only when sigma_skew > 0);
      numpy.random.default_rng([s, 1]) the trim's comparison noise;
      numpy.random.default_rng([s, 2]) the conversion noise, low frequency first.
    thresholds: raw per-slice thresholds measured at transistor level, shape (n_slices,) for
      every seed or (n_seeds, n_slices); offsets = thresholds - ideal.
    ladder_errors: per-slice ladder tap errors in V, same shapes; they override ladder_sigma.
    amplitude: sine amplitude in V; None means 0.5 LSB below full scale, (2^(n-1) - 0.5) lsb.
    f_low, f_high: target frequencies; each is moved to coherent_bin(n_fft, f, fs).
    Figures: peak DNL and INL (linearity, inl_ref) of the trimmed thresholds, SNDR at both
    frequencies, total trim comparisons of all slices, slices out of trim range.
    worst: {"dnl": seed of max peak DNL, "inl": max peak INL, "sndr_low": min, "sndr_high": min}.
    """
    if int(n_seeds) != n_seeds or n_seeds < 1:
        raise LvfError(f"n_seeds must be a positive integer, got {n_seeds!r}")
    n = n_slices_of(n_bits)
    seeds = int(seed) + np.arange(int(n_seeds))
    rows = []
    for i, s in enumerate(seeds):
        th = None if thresholds is None else _per_seed(thresholds, i, n, "thresholds")
        le = None if ladder_errors is None else _per_seed(ladder_errors, i, n, "ladder_errors")
        rows.append(run_seed(int(s), lsb=lsb, n_bits=n_bits, sigma_offset=sigma_offset, step=step,
                             cells=cells, n_avg=n_avg, sigma_noise=sigma_noise,
                             sigma_skew=sigma_skew, fs=fs, f_low=f_low, f_high=f_high,
                             n_fft=n_fft, amplitude=amplitude, ladder_sigma=ladder_sigma,
                             thresholds=th, ladder_errors=le, inl_ref=inl_ref))
    dnl = np.array([r.lin.dnl_peak for r in rows])
    inl = np.array([r.lin.inl_peak for r in rows])
    lo = np.array([r.sndr_low for r in rows])
    hi = np.array([r.sndr_high for r in rows])
    m_low, m_high = coherent_bin(n_fft, f_low, fs), coherent_bin(n_fft, f_high, fs)
    return MCResult(
        seeds=seeds, dnl_peak=dnl, inl_peak=inl, sndr_low=lo, sndr_high=hi,
        cal_comparisons=np.array([int(r.trim.comparisons.sum()) for r in rows]),
        out_of_range=np.array([int(r.trim.out_of_range.sum()) for r in rows]),
        m_low=m_low, m_high=m_high, f_low=m_low * fs / n_fft, f_high=m_high * fs / n_fft,
        worst={"dnl": int(seeds[np.argmax(dnl)]), "inl": int(seeds[np.argmax(inl)]),
               "sndr_low": int(seeds[np.argmin(lo)]), "sndr_high": int(seeds[np.argmin(hi)])})
