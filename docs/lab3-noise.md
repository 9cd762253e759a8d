# Lab 3: the comparator's noise

## Noise sized from .noise, checked on a static case (`lvf/blocks/comparator/noise.py`)

The brief's way (line 17): `.noise` sizes a transient noise source, and a static case checks it.
Measured on the spine comparator (`lvf/cells/comparator.spice`); lab 3's full comparator
(`lvf/blocks/comparator/comparator.sch`) had not landed when these figures were taken. Rerun:
`tests/test_comparator_noise.py` (its decks are under `build/tests/comparator_noise/`).

**Density.** `density()` holds clk low and clkb high (the track phase), both inputs at vcm_cmp
(0.70 V), drives them from one differential source through noiseless VCVS, and takes the first
stage's differential output v(xdut.x1) - v(xdut.x2) (internal nodes, reached by their ngspice
names inside the instance). The same deck's AC analysis gives the gain A0 and the output pole
f_p.

**Bandwidth.** The latch regenerates from the differential voltage x1/x2 hold when the clock
rises (the reset switch opens, the input pair's tail switch turns off). In track that output is
one pole (reset switch and loads against the nodes' capacitance) and the track phase lasts some
fifty time constants, so the held voltage carries noise of every frequency weighted by |H|^2:
sigma^2 = S_in (pi/2) f_p. So **B = (pi/2) f_p**, and sigma_v is the input-referred density
integrated from 1 kHz to B. Checks: ngspice's own integral of the output density over the whole
sweep divided by A0 (no single-pole assumption), and a hand density from the operating point
(every output device: 4kT (2/3) gm saturated, 4kT gds in triode, the reset switch 4 times,
over gm_in^2), times B.

| corner | A0 | f_p (GHz) | B (GHz) | S_in at 10 MHz (nV/rtHz) | hand (nV/rtHz) | sigma_v (mV) | out / A0 (mV) | hand x B (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.414 | 3.38 | 5.31 | 45.4 | 42.0 | 2.88 | 2.93 | 3.06 |
| ss | 0.387 | 2.50 | 3.92 | 61.0 | 56.1 | 3.28 | 3.35 | 3.52 |
| ff | 0.443 | 4.66 | 7.33 | 32.3 | 30.4 | 2.41 | 2.46 | 2.61 |

The input pair (gm 83 uS at 4 uA, tt) gives only 16 nV/rtHz of the 45: the reset switch, on
during track, is two thirds of the density (its 121 uS against the pair's gm leaves a gain of
0.41). Flicker noise (300 nV/rtHz at 1 kHz) adds about 12 uV rms from 1 kHz to 100 MHz. **The
spine's 2.4-3.3 mV is over the brief's 1.5 mV row**; the full comparator has to bring it down.

**Source.** ngspice's TRRANDOM (type 2, Gaussian) with `.options seed=N`, in series with inp:
one sample a period, changing 100 ps (two edge times) after the clock falls. Measured over 2000
periods (sigma 1.5 mV): one seed gives identical samples, another seed none equal; standard
deviation 1.003 sigma, lag 1-3 correlations -0.025, 0.023, 0.013 (3/sqrt(n) = 0.067); the steps land at 100 ps + k x 5 ns within
1 ps. The samples are the same at 10 ps and 50 ps steps. ngspice refuses `seed=0` and
`seed=2147483648` with "Cannot convert 'option seed=...'" and runs unseeded; the runs check the
log and the echoed `$rndseed`.

**Static case** (5 levels at -2..+2 sigma, 200 decisions each, one ngspice a level, two at once,
50 ps max step; seed 11):

| corner | injected (mV) | ones of 200 | fitted sigma (95 % interval) | offset | run time |
|---|---|---|---|---|---|
| tt | 2.88 | 5 / 41 / 105 / 174 / 195 | 2.95 mV (2.67 to 3.27) | -0.29 mV | 28.3 s |
| ss | 3.28 | 5 / 41 / 105 / 175 / 195 | 3.34 mV (3.03 to 3.70) | -0.34 mV | 28.8 s |
| ff | 2.41 | 5 / 41 / 105 / 174 / 195 | 2.47 mV (2.24 to 2.73) | -0.24 mV | 27.1 s |
| tt, 2 x sigma, seed 12, same levels | 5.76 | 27 / 58 / 110 / 126 / 165 | 5.86 mV (5.18 to 6.73) | 0.27 mV | 27.3 s |

The counts repeat over corners because the levels scale with sigma and one seed draws the same
normalised samples: the comparator decides exactly as sign(level + sample - threshold) (no
decision of 1000 off the best single threshold, which lies within 25 uV of zero). ngspice adds
no device noise in a transient, so the static case measures the injected noise through the
comparator's decisions: it checks the machinery (source, sign, counting, fit), not a second
noise figure. Each level takes about 9 s (about 4.6 s of it loading the models). At 10 ps the
codes and samples are identical, with 103 517 time points a level against 23 520, in 52.4 s
against 28.3 s.

**Noise off.** With no source all 200 decisions at 0 V were ones; with a zero source they
alternated 1, 0, 1, ... (100 of 200): at 0 V the comparator sits within microvolts of its
threshold, where the previous decision tips it. So "every decision the same at zero input"
does not hold; noise off is told by the injected samples read back from the waveform (below 1 nV
rms), and `static()` reports sigma as not measurable, "noise off: ...", which `check()` returns.

## The full comparator (lab 3's reference, `lvf grade 3 --ref`)

| corner | `.noise` sigma_v | bandwidth (pi/2) f_p | static case sigma (95 % interval) |
|---|---|---|---|
| tt | 1.00 mV | 1.30 GHz | 1.02 mV (0.93-1.14) |
| ss | 1.21 mV | 0.91 GHz | 1.24 mV (1.12-1.37) |
| ff | 0.73 mV | 1.67 GHz | 0.75 mV (0.68-0.83) |

Its outputs hold each decision through the next track phase (the RS latch), so the grade reads the
static case's decisions just before the next clock rises (`static(..., held=True)`): near zero
input the latch regenerates slowest, and at ss some decisions had not settled by the end of the
latch phase. With the first stage's reset switch at minimum size the static case found a memory of
the last decision at ss (docs/lab3-design.md, "Memory at ss").
