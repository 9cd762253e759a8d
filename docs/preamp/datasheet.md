# Datasheet: preamp

| | |
|---|---|
| command | `lvf grade 2 --ref --mc 30 --seed 11 --quiet --build /tmp/ci/p/build/tests/preamp/grade` |
| source revision | `8990435` |
| seed | 11 |
| draws | 30 |
| corners | tt, ss, ff |
| layout stream | - |
| ngspice | 45 |
| magic | 8.3.629 |
| netgen | 1.5.321 |
| klayout | 0.30.8 |
| xschem | 3.4.7 |
| date | 2026-12-17 14:59:10 UTC |
| verdict | **PASS** |

## Figures

Margin: how far the value lies inside its limit (negative: outside), in the row's unit and in % of the limit.

| step | corner | view | figure | value | unit | limit | margin | margin % of limit | result | note |
|---|---|---|---|---:|---|---|---:|---:|---|---|
| pre_dc | tt | sch | preamp: smallest differential gain at a tap's threshold | 5.162 | V/V | >= 4 (brief: none) | +1.162 V/V | +29.1 % | PASS | smallest at tap 1 (DC slope at the threshold); mid tap 5.326, AC 5.326 at 1 MHz |
| pre_dc | ss | sch | preamp: smallest differential gain at a tap's threshold | 4.444 | V/V | >= 4 (brief: none) | +0.4439 V/V | +11.1 % | PASS | smallest at tap 1 (DC slope at the threshold); mid tap 4.625, AC 4.625 at 1 MHz |
| pre_dc | ff | sch | preamp: smallest differential gain at a tap's threshold | 5.874 | V/V | >= 4 (brief: none) | +1.874 V/V | +46.8 % | PASS | smallest at tap 1 (DC slope at the threshold); mid tap 6.015, AC 6.015 at 1 MHz |
| pre_dc | tt | sch | preamp: output common mode off the comparator's vcm_cmp (largest over the taps) | 6.15 | mV | <= 25 (brief: none) | +18.85 mV | +75.4 % | PASS | 0.7062 V at tap 1 (vbp 0.451 V) |
| pre_dc | ss | sch | preamp: output common mode off the comparator's vcm_cmp (largest over the taps) | 8.611 | mV | <= 25 (brief: none) | +16.39 mV | +65.6 % | PASS | 0.7086 V at tap 1 (vbp 0.331 V) |
| pre_dc | ff | sch | preamp: output common mode off the comparator's vcm_cmp (largest over the taps) | 4.618 | mV | <= 25 (brief: none) | +20.38 mV | +81.5 % | PASS | 0.7046 V at tap 1 (vbp 0.561 V) |
| pre_dc | tt | sch | preamp: largest threshold error over the taps (ideal references) | 1.285e-08 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | +0.0000 LSB at tap 16; taps 1, 16, 31: +0.0000, +0.0000, +0.0000 |
| pre_dc | ss | sch | preamp: largest threshold error over the taps (ideal references) | 1.336e-12 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | -0.0000 LSB at tap 16; taps 1, 16, 31: +0.0000, -0.0000, +0.0000 |
| pre_dc | ff | sch | preamp: largest threshold error over the taps (ideal references) | 5e-06 | LSB | <= 0.025 (brief: none) | +0.02499 LSB | +100.0 % | PASS | -0.0000 LSB at tap 18; taps 1, 16, 31: +0.0000, -0.0000, +0.0000 |
| pre_settle | tt | sch | preamp: residue at the latch instant after a full-scale step (comparator load) | 0.06126 | LSB | <= 0.125 (brief: none) | +0.06374 LSB | +51.0 % | PASS | residue at the latch instant, up -0.0613 LSB, down +0.0613 LSB; -3 dB at 174 MHz |
| pre_settle | ss | sch | preamp: residue at the latch instant after a full-scale step (comparator load) | 0.1086 | LSB | <= 0.125 (brief: none) | +0.01637 LSB | +13.1 % | PASS | residue at the latch instant, up -0.1086 LSB, down +0.1086 LSB; -3 dB at 175 MHz |
| pre_settle | ff | sch | preamp: residue at the latch instant after a full-scale step (comparator load) | 0.02607 | LSB | <= 0.125 (brief: none) | +0.09893 LSB | +79.1 % | PASS | residue at the latch instant, up -0.0261 LSB, down +0.0261 LSB; -3 dB at 178 MHz |
| pre_noise | tt | sch | preamp: input-referred noise (.noise over the bandwidth the comparator sees) | 0.2991 | mV rms | <= 0.4 (brief: none) | +0.1009 mV rms | +25.2 % | PASS | output 1.593 mV rms (1000 Hz to 1e+11 Hz) / gain 5.326 |
| pre_noise | ss | sch | preamp: input-referred noise (.noise over the bandwidth the comparator sees) | 0.3624 | mV rms | <= 0.4 (brief: none) | +0.03757 mV rms | +9.4 % | PASS | output 1.676 mV rms (1000 Hz to 1e+11 Hz) / gain 4.625 |
| pre_noise | ff | sch | preamp: input-referred noise (.noise over the bandwidth the comparator sees) | 0.2332 | mV rms | <= 0.4 (brief: none) | +0.1668 mV rms | +41.7 % | PASS | output 1.403 mV rms (1000 Hz to 1e+11 Hz) / gain 6.015 |
| pre_offset | tt_mm | sch | preamp: offset sigma (mismatch Monte Carlo) | 5.988 | mV | <= 7.9 (brief: none) | +1.912 mV | +24.2 % | PASS | 30 draws, seed 11; transfer curve 5.988 mV |
| pre_offset | tt_mm | sch | preamp: largest offset magnitude (mismatch Monte Carlo) | 11.84 | mV | <= 23.7 (brief: none) | +11.86 mV | +50.0 % | PASS | transfer curve 11.843 mV; mean -0.40 mV |
| pre_dc | tt | sch | preamp: input capacitance of a reference gate (the ladder's load) | 25.46 | fF | <= 12.2 (brief: none) | -13.26 fF | -108.7 % | INFO miss | refp gate at 10 MHz, the mid tap's threshold |
| pre_dc | ss | sch | preamp: input capacitance of a reference gate (the ladder's load) | 23.78 | fF | <= 12.2 (brief: none) | -11.58 fF | -94.9 % | INFO miss | refp gate at 10 MHz, the mid tap's threshold |
| pre_dc | ff | sch | preamp: input capacitance of a reference gate (the ladder's load) | 27.41 | fF | <= 12.2 (brief: none) | -15.21 fF | -124.7 % | INFO miss | refp gate at 10 MHz, the mid tap's threshold |
| pre_dc | tt | sch | preamp: power at 200 MS/s | 80.17 | uW | <= 87.0968 (brief: none) | +6.929 uW | +8.0 % | PASS | vdd 1.2 V x 66.81 uA; tails 66.81 uA |
| pre_dc | ss | sch | preamp: power at 200 MS/s | 76.36 | uW | <= 87.0968 (brief: none) | +10.74 uW | +12.3 % | PASS | vdd 1.14 V x 66.98 uA; tails 66.98 uA |
| pre_dc | ff | sch | preamp: power at 200 MS/s | 83.44 | uW | <= 87.0968 (brief: none) | +3.661 uW | +4.2 % | PASS | vdd 1.26 V x 66.22 uA; tails 66.22 uA |
| pre_dc | ss | sch | preamp: tails and pairs out of saturation at the end taps' thresholds | 0 | count | <= 0 (brief: none) | +0 count | - | PASS | of XTA, XTB, XM1, XM2, XM4, XM5 at taps 1 and 31: all saturated |
| lad_settling | tt | sch | worst tap error at the latch instant after a full-scale step | 0.008807 | LSB | <= 0.02 (brief: none) | +0.01119 LSB | +56.0 % | PASS | lab 1's reference ladder at the preamp's measured 27.41 fF a gate (estimate 12.2 fF): C 1.7 pF |
| lad_settling | ss | sch | worst tap error at the latch instant after a full-scale step | 0.009739 | LSB | <= 0.02 (brief: none) | +0.01026 LSB | +51.3 % | PASS | lab 1's reference ladder at the preamp's measured 27.41 fF a gate (estimate 12.2 fF): C 1.7 pF |
| lad_settling | ff | sch | worst tap error at the latch instant after a full-scale step | 0.008083 | LSB | <= 0.02 (brief: none) | +0.01192 LSB | +59.6 % | PASS | lab 1's reference ladder at the preamp's measured 27.41 fF a gate (estimate 12.2 fF): C 1.7 pF |

## Notes

```
threshold error at every tap (LSB; ideal references), gain (V/V):
  tt: error +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000
  tt: gain  5.16 5.19 5.21 5.23 5.25 5.26 5.27 5.29 5.30 5.30 5.31 5.32 5.32 5.32 5.33 5.33 5.33 5.32 5.32 5.32 5.31 5.30 5.30 5.29 5.27 5.26 5.25 5.23 5.21 5.19 5.16
  ss: error +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 -0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000
  ss: gain  4.44 4.47 4.50 4.52 4.54 4.55 4.57 4.58 4.59 4.60 4.61 4.61 4.62 4.62 4.62 4.63 4.62 4.62 4.62 4.61 4.61 4.60 4.59 4.58 4.57 4.55 4.54 4.52 4.50 4.47 4.44
  ff: error +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 -0.000 +0.000 -0.000 +0.000 -0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000
  ff: gain  5.87 5.89 5.91 5.93 5.94 5.96 5.97 5.98 5.99 6.00 6.00 6.01 6.01 6.01 6.01 6.02 6.01 6.01 6.01 6.01 6.00 6.00 5.99 5.98 5.97 5.96 5.94 5.93 5.91 5.89 5.87
```
