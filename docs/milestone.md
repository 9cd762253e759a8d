# Lab 1's milestone: the converter's budget

The brief asks lab 1's milestone to confirm or revise the first-release table from hand analysis,
with reasons, and then fixes it (`../shared/reference/brief.txt`, lines 27-38). This is that
analysis, top-down, for the whole 5-bit flash at 200 MS/s and 1.2 V, before the next transistor
is drawn. Every number below is computed by `lvf/budget.py`; the table at the end is that
module's output (`lvf budget --markdown`), and a test holds this page to it. Every derived limit
of `lvf/data/spec.csv` comes from the same module, and the spec loader refuses a row that differs.

**Outcome.** The brief's six rows are confirmed at the brief's figures: none is eased or revised
(the brief would allow a factor of 2; this project takes none). The budget below meets each with
margin, and the behavioural Monte Carlo (`lvf budget`) shows it over 30 seeds. Rows that changed:
`cmp_offset_sigma` 20 → 13 mV and `cmp_offset_worst` 60 → 39 mV (restored to the first-written
13 mV, which is tighter than the budget's 15.1 mV, and 3 sigma of it); `cmp_power` keeps 60 µW
from the power allocation; a stretch row `fom` (Walden figure of merit, at most 250 fJ/conv-step)
is new. The spine comparator meets 13 mV with CI's 5 draws but not over 30 draws (16.5 mV), so
`cmp_offset_sigma` stands in the unmet list until lab 3's comparator meets it.

## Device figures used

Measured on this machine (ngspice 45, the kit's combined library) and in
`../shared/notes/toolchain-facts.md`: `nfet_01v8_lvt` W 4 L 0.35 at Vds 0.4 V draws 20 µA
(5 µA/µm) at Vgs 0.63 V (tt, 27 C), 0.645 V (ss, 85 C) and 0.63 V (ff, −40 C), at gm/Id of
about 15-16 /V; its Pelgrom slope is 5.46 mV·µm. The gate oxide of the 1.8 V devices gives
Cox ≈ 8.4 fF/µm² and about 0.25 fF/µm of overlap a side. `res_high_po` is 300 Ω/sq and matches to
3.55 %·µm/√(WL).

## Full scale, LSB and common modes

The preamp's input pairs (NMOS) set the headroom. With a differential full scale FS each input
swings ±FS/4 about the input common mode `vcm_in`. At the lowest input and at threshold, both
gates of a pair sit at `vcm_in − FS/4`, and the tail node must stay above the tail source's
saturation voltage: `vcm_in − FS/4 − Vgs(ss, hot) ≥ Vdsat,tail`. With `vcm_in` = 0.95 V,
Vgs = 0.645 V and Vdsat = 0.12 V the headroom allows FS ≤ 0.74 V; **FS = 0.64 V (LSB 20 mV)** is
confirmed with 0.1 V to spare. The top of the range (1.11 V on a gate) keeps the pair's drains
saturated as long as the preamp's output common mode stays above 1.11 − 0.645 + 0.13 ≈ 0.6 V.
*Confirmed by:* lab 2 prints every device's headroom at ss.

## Ladder and kickback

One string of 32 equal segments between `refp` and `refn` spans FS/2 = 0.32 V; slice k compares
against taps k and 32−k. Each tap carries two reference gates of the preamps, so the ladder sees
C = 62 gate capacitances. The lead paper's eq. 1 (`000_9b35ba4dbd9d14ca.txt`, line 37) gives the
mid-ladder kickback for a single-ended drive with α = π f R C; eq. 2 (lines 51-56) cancels it for the
differential drive, to first order. With R = 1.7 kΩ and C = 0.76 pF, α = 0.36 at 90 MHz:
eq. 1 gives 0.67 LSB single-ended — too much on its own — and with a tenth of it left by the pairs'
mismatch in the differential drive, 0.07 LSB. A lower R would cost power: the references draw
0.19 mA, 0.23 mW from the 1.2 V supply, and 0.24 mW at ff (1.26 V), inside the ladder's 0.25 mW.
A tap settles in the track phase many times over (the string's first mode is 0.13 ns, 19 time
constants in 2.5 ns). A `res_high_po` carries about 70 Ω of head resistance, so a 53 Ω segment is
two 5.73 × 0.60 µm resistors in parallel (52.0 Ω by the symbol's formula; the kit's model puts
72.8 Ω in each head and simulates 53.4 Ω, so the string is 1.71 kΩ); they match to 1.35 % (a DNL
sigma of 0.01 LSB), far below an LSB's worth. A shorter resistor would go under the kit's 0.5 µm
minimum length for `res_high_po_5p73`, and a 1.6 kΩ string would draw 0.252 mW at ff. *Confirmed by:* lab 1's kickback bench beside
eq. 1 and 2, its settling bench and its ladder Monte Carlo.

## Preamp (lab 2)

A gain of **4** divides the comparator's offset and noise by 4 at the slice input. The gain of a
resistively loaded pair is gm·R_L = (gm/Id)·(drop across the load)/2, so at gm/Id = 16 a gain of 4
drops 0.5 V: the output common mode is **0.70 V**, the comparator's input common mode
(`vcm_cmp`). Its bandwidth keeps slice-to-slice delay differences small at the Nyquist input:
τ = 0.35 ns (455 MHz) with 25 fF on each output gives R_L = 14 kΩ, 36 µA a side, 86 µW a slice,
2.66 mW for 31 slices. The input devices W 4 L 0.5 give a reference gate of 12 fF (the ladder's
load) and, with two pairs and the loads, a raw offset of 7.9 mV (sigma).
*Confirmed by:* lab 2's gain, settling, input capacitance, `.noise` and offset benches.
*Lab 2's outcome* (`docs/lab2-design.md`): gain 4.44-5.87 (the smallest tap, ss to ff), noise
0.36 mV at ss and offset sigma 6.0 mV meet the budget; the design took PMOS bleed sources (gm/Id
reaches 17, not 16, at ss and 85 C, and only 0.44 V is left above `vcm_cmp` there), W 12 L 0.35
inputs, whose reference gate is 24-27 fF, twice the estimate (lab 1's settling holds at it), and
an equaliser with output capacitors: without them the 0.4 mV noise written here was out of reach
at ss within the power allocation.

## Trim (lab 4)

The paper's search (`000_9b35ba4dbd9d14ca.txt`, line 74): all 16 cells to one side, one cell
removed per step until the comparator flips, then cells added on the other side. The range must
cover the slice's raw offset: 16 cells of **2.2 mV** at the preamp input give ±35.2 mV, 4 sigma of
8.8 mV. The residual after trim lies in (0, 2.2 mV]. With the comparator's 1.5 mV of noise behind
the gain of 4 and the preamp's own 0.4 mV, a single comparison has 0.55 mV of noise at the slice
input; a majority of **5** comparisons per trim decision brings it to 0.25 mV, under a quarter
step, so the noise does not move the result by more than a step. Each step settles for 8 periods
(the paper's calibration clock, f_s/8) and then compares 5 times: about 19 steps a slice on
average, 39 µs for the converter (stretch target 50 µs).

## Comparator (lab 3)

- noise: the brief's 1.5 mV rms at the comparator's input (0.38 mV at the slice input);
- offset sigma: with the preamp's 7.9 mV, the trim range leaves 3.8 mV at the preamp input for
  the comparator, 15.1 mV behind the gain; the 13 mV written first is tighter and stays, and the
  largest of a Monte Carlo may reach 3 sigma, 39 mV;
- delay: a quarter of the period, 1.25 ns, leaves the second half of the latch phase to the
  second stage and the RS latch;
- power: 60 µW a slice (1.86 mW of the 6 mW).

## The 6 mW

| block | allocation | estimate |
|---|---|---|
| 31 preamps | 2.70 mW | 2.66 mW (86 µW each) |
| 31 comparators | 1.86 mW | 1.55 mW (the spine's 50 µW at ff) |
| ladder | 0.25 mW | 0.23 mW (0.24 at ff) |
| 31 trim DACs | 0.40 mW | 0.37 mW (full-scale trim current) |
| encoder | 0.25 mW | 0.22 mW (25 fF switched a slice a cycle) |
| clock drivers | 0.54 mW | 0.54 mW (clk and clkb, 30 fF a slice) |
| total | 6.00 mW | 5.57 mW |

## DNL, INL and SNDR

A trimmed threshold's error is the residual (uniform over a step: 2.2/√12 = 0.64 mV), the
averaged trim noise (0.25 mV) and the differential kickback (0.07 LSB): 0.075 LSB sigma. A DNL is
the difference of two thresholds, and the brief's peak over 30 seeds spans 900 codes, about
3.3 sigma: **0.35 LSB expected against 0.5**. INL adds the ladder's random walk, a few hundredths
of an LSB. The SNDR near Nyquist adds to the quantisation noise the threshold errors, the
comparators' noise and the timing skew between slices (10 ps sigma at 90 MHz: 1.3 mV): **31.4 dB
expected against 29** (ideal 31.9 dB). The SNDR row is binding at a coherent input near Nyquist
(0.45 f_s: with no track-and-hold in the first release, the slices' skew and their overdrive
recovery set it) and printed at a low one (f_s/64). The Walden figure of merit follows:
6 mW / (2^4.91 × 200 MS/s) ≈ 995 fJ/conv-step, four times the stretch target of 250 fJ.

The behavioural Monte Carlo (`lvf/behav.py`, printed by `lvf budget`) draws each slice's offset
from the budget's sigmas, runs the paper's search with the comparator's noise, and computes DNL,
INL and the SNDR of a coherent FFT at both frequencies over 30 seeds; it takes per-slice thresholds
measured at transistor level in place of the drawn offsets once labs 2-4 exist.

## The budget (generated)

<!-- budget:begin -->
| quantity | value | unit | why | confirmed by |
|---|---|---|---|---|
| fs_diff | 0.64 | V | differential full scale; each input swings +-0.16 V about 0.95 V; the headroom allows 0.740 V = 4 x (0.95 - Vgs 0.645 - Vdsat 0.12) | lab 2: every device's headroom printed at ss, the tail saturated |
| lsb | 20 | mV | 0.64 V / 2^5 | - |
| vcm_in | 0.95 | V | lowest gate 0.790 V leaves the tail node at 0.145 V >= 0.12 V at ss | lab 2 headroom at ss |
| fs_headroom | 0.74 | V | the largest full scale the input pairs' headroom allows at ss | lab 2 headroom at ss |
| preamp_cin | 12.2 | fF | one reference gate: 2/3 Cox W L + Cov W = 2/3 x 8.4 x 4 x 0.5 + 0.25 x 4 | lab 2 input capacitance bench |
| ladder_c | 0.7564 | pF | 2 gates on each of the 31 taps' slices: 2 x 31 x 12.2 fF | lab 2 input capacitance x 62 |
| ladder_r | 1700 | ohm | alpha = pi f R C = 0.364 at 90 MHz | - |
| kick_se | 0.6735 | LSB | eq. 1 at alpha 0.364: 0.0842 of the 0.16 V single-ended input amplitude | lab 1 kickback bench (single-ended) |
| kick_diff | 0.06735 | LSB | eq. 2 cancels it; 0.1 of it is left by the pairs' mismatch | lab 1 kickback bench (differential) |
| ladder_tau | 0.1303 | ns | the string's first mode R C / pi^2; a mid tap alone 15 ps; 19 time constants in the track phase | lab 1 settling bench |
| ladder_power | 0.2259 | mW | 1.2 V x 0.32 V / 1700 ohm (the references come from the supply) | lab 1 ladder power |
| ladder_seg | 53.12 | ohm | two res_high_po 5.73 x 0.6 um in parallel (about 70 ohm of head resistance each); mismatch 1.35% a segment | lab 1 ladder Monte Carlo |
| preamp_gain | 4 | V/V | the comparator's offset and noise count 1/4 at the slice input | lab 2 gain bench |
| preamp_vcm_out | 0.7 | V | gain = gm/Id x drop / 2: drop = 2 x 4 / 16 = 0.5 V | lab 2 output common mode; conditions vcm_cmp |
| preamp_bw | 454.7 | MHz | R_L 14.0 kohm x 25 fF | lab 2 settling bench |
| preamp_power | 85.71 | uW | 2 x 0.5 V / 14.0 kohm x 1.2 V a slice | lab 2 power |
| preamp_sigma | 7.946 | mV | two pairs of W 4 L 0.5 (7.72 mV) and the loads (1.88 mV) | lab 2 offset Monte Carlo |
| trim_range | 35.2 | mV | 16 cells of 2.2 mV on each side, referred to the preamp input | lab 4 trim DAC bench |
| trim_residual | 2.2 | mV | the search stops at the first flip: the residual lies in (0, step] | lab 4 trim loop |
| slice_noise | 0.5483 | mV | the comparator's 1.5 mV / 4 and the preamp's 0.4 mV | lab 2 .noise, lab 3 noise |
| trim_avg | 5 | comparisons | majority of 5: noise 0.55 mV / sqrt(5) = 0.25 mV, under a quarter step | the behavioural loop; lab 4 with noise on |
| slice_sigma_max | 8.8 | mV | the range covers 4 sigma | - |
| cmp_sigma_derived | 15.13 | mV | sqrt(8.80^2 - 7.95^2) x gain 4 | lab 3 offset Monte Carlo |
| cmp_noise | 1.5 | mV | the brief's row | lab 3 noise bench |
| cmp_tcq | 1.25 | ns | 0.25 of the period | lab 3 decisions bench |
| cmp_power | 60 | uW | 1.86 mW over 31 slices | lab 3 power |
| power_preamps | 2.7 | mW | allocation; estimate 2.66 mW | flash5 power bench |
| power_comparators | 1.86 | mW | allocation; estimate 1.55 mW | flash5 power bench |
| power_ladder | 0.25 | mW | allocation; estimate 0.23 mW | flash5 power bench |
| power_trim_DACs | 0.4 | mW | allocation; estimate 0.37 mW | flash5 power bench |
| power_encoder | 0.25 | mW | allocation; estimate 0.22 mW | flash5 power bench |
| power_clock_drivers | 0.54 | mW | allocation; estimate 0.54 mW | flash5 power bench |
| thr_sigma | 0.07546 | LSB | a trimmed threshold's error: residual step/sqrt(12), the averaged trim noise and the differential kickback | the behavioural loop |
| dnl_expected | 0.3522 | LSB | 3.3 sigma of a difference of two thresholds (900 codes over 30 seeds) | the behavioural loop; flash5 linearity |
| sndr_expected | 31.35 | dB | ideal 31.86 dB with threshold errors, 10 ps skew at 90 MHz (1.28 mV) and noise | flash5 FFT |
| f_high | 90 | MHz | 0.45 f_s (the coherent bin nearest it); binding | flash5 FFT |
| f_low | 3.125 | MHz | f_s x 0.015625; printed | flash5 FFT |
| fom_expected | 994.6 | fJ | P / (2^ENOB f_s), ENOB 4.91 | flash5 power and FFT |
| cal_time_expected | 38.69 | us | 31 slices x 19.2 steps x (8 + 5) periods | the behavioural loop; lvf trim |
<!-- budget:end -->
