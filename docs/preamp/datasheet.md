# Datasheet: preamp

| | |
|---|---|
| command | `lvf grade 2 --ref --mc 30 --seed 11 --build /tmp/pl/grade` |
| source revision | `63d42d0-dirty` |
| seed | 11 |
| draws | 30 |
| corners | tt, ss, ff |
| layout stream | - |
| ngspice | 45 |
| magic | 8.3.629 |
| netgen | 1.5.321 |
| klayout | 0.30.8 |
| xschem | 3.4.7 |
| date | 2026-12-17 17:18:40 UTC |
| verdict | **PASS** |

## Figures

Margin: how far the value lies inside its limit (negative: outside), in the row's unit and in % of the limit.

| step | corner | view | figure | value | unit | limit | margin | margin % of limit | result | note |
|---|---|---|---|---:|---|---|---:|---:|---|---|
| pre_dc | tt | sch | preamp: smallest differential gain at a tap's threshold | 5.159 | V/V | >= 4 (brief: none) | +1.159 V/V | +29.0 % | PASS | smallest at tap 1 (DC slope at the threshold); mid tap 5.303, AC 5.303 at 1 MHz |
| pre_dc | ss | sch | preamp: smallest differential gain at a tap's threshold | 4.446 | V/V | >= 4 (brief: none) | +0.4458 V/V | +11.1 % | PASS | smallest at tap 1 (DC slope at the threshold); mid tap 4.616, AC 4.616 at 1 MHz |
| pre_dc | ff | sch | preamp: smallest differential gain at a tap's threshold | 5.844 | V/V | >= 4 (brief: none) | +1.844 V/V | +46.1 % | PASS | smallest at tap 1 (DC slope at the threshold); mid tap 5.964, AC 5.964 at 1 MHz |
| pre_dc | tt | sch | preamp: output common mode off the comparator's vcm_cmp (largest over the taps) | 7.042 | mV | <= 25 (brief: none) | +17.96 mV | +71.8 % | PASS | 0.7070 V at tap 1 (vbp 0.452 V) |
| pre_dc | ss | sch | preamp: output common mode off the comparator's vcm_cmp (largest over the taps) | 10.22 | mV | <= 25 (brief: none) | +14.78 mV | +59.1 % | PASS | 0.7102 V at tap 1 (vbp 0.331 V) |
| pre_dc | ff | sch | preamp: output common mode off the comparator's vcm_cmp (largest over the taps) | 5.023 | mV | <= 25 (brief: none) | +19.98 mV | +79.9 % | PASS | 0.7050 V at tap 1 (vbp 0.562 V) |
| pre_dcsch pex | tt | sch | preamp: largest threshold error over the taps (ideal references) | 1.219e-07 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | +0.0000 LSB at tap 16; taps 1, 16, 31: +0.0000, +0.0000, +0.0000 |
| pre_dcsch pex | ss | sch | preamp: largest threshold error over the taps (ideal references) | 5.74e-07 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | +0.0000 LSB at tap 16; taps 1, 16, 31: +0.0000, +0.0000, +0.0000 |
| pre_dcsch pex | ff | sch | preamp: largest threshold error over the taps (ideal references) | 5e-06 | LSB | <= 0.025 (brief: none) | +0.02499 LSB | +100.0 % | PASS | +0.0000 LSB at tap 14; taps 1, 16, 31: +0.0000, -0.0000, +0.0000 |
| pre_settle | tt | sch | preamp: residue at the latch instant after a full-scale step (comparator load) | 0.06268 | LSB | <= 0.125 (brief: none) | +0.06232 LSB | +49.9 % | PASS | residue at the latch instant, up -0.0627 LSB, down +0.0627 LSB; -3 dB at 173 MHz |
| pre_settle | ss | sch | preamp: residue at the latch instant after a full-scale step (comparator load) | 0.1124 | LSB | <= 0.125 (brief: none) | +0.01255 LSB | +10.0 % | PASS | residue at the latch instant, up -0.1124 LSB, down +0.1124 LSB; -3 dB at 173 MHz |
| pre_settle | ff | sch | preamp: residue at the latch instant after a full-scale step (comparator load) | 0.02613 | LSB | <= 0.125 (brief: none) | +0.09887 LSB | +79.1 % | PASS | residue at the latch instant, up -0.0261 LSB, down +0.0261 LSB; -3 dB at 178 MHz |
| pre_noise | tt | sch | preamp: input-referred noise (.noise over the bandwidth the comparator sees) | 0.3006 | mV rms | <= 0.4 (brief: none) | +0.09937 mV rms | +24.8 % | PASS | output 1.594 mV rms (1000 Hz to 1e+11 Hz) / gain 5.303 |
| pre_noise | ss | sch | preamp: input-referred noise (.noise over the bandwidth the comparator sees) | 0.3626 | mV rms | <= 0.4 (brief: none) | +0.03741 mV rms | +9.4 % | PASS | output 1.674 mV rms (1000 Hz to 1e+11 Hz) / gain 4.616 |
| pre_noise | ff | sch | preamp: input-referred noise (.noise over the bandwidth the comparator sees) | 0.2357 | mV rms | <= 0.4 (brief: none) | +0.1643 mV rms | +41.1 % | PASS | output 1.406 mV rms (1000 Hz to 1e+11 Hz) / gain 5.964 |
| pre_offset | tt_mm | sch | preamp: offset sigma (mismatch Monte Carlo) | 3.874 | mV | <= 7.9 (brief: none) | +4.026 mV | +51.0 % | PASS | 30 draws, seed 11; transfer curve 3.874 mV |
| pre_offset | tt_mm | sch | preamp: largest offset magnitude (mismatch Monte Carlo) | 10.06 | mV | <= 23.7 (brief: none) | +13.64 mV | +57.6 % | PASS | transfer curve 10.060 mV; mean -0.45 mV |
| pre_dc | tt | sch | preamp: input capacitance of a reference gate (the ladder's load) | 25.23 | fF | <= 12.2 (brief: none) | -13.03 fF | -106.8 % | INFO miss | refp gate at 10 MHz, the mid tap's threshold |
| pre_dc | ss | sch | preamp: input capacitance of a reference gate (the ladder's load) | 23.57 | fF | <= 12.2 (brief: none) | -11.37 fF | -93.2 % | INFO miss | refp gate at 10 MHz, the mid tap's threshold |
| pre_dc | ff | sch | preamp: input capacitance of a reference gate (the ladder's load) | 27.12 | fF | <= 12.2 (brief: none) | -14.92 fF | -122.3 % | INFO miss | refp gate at 10 MHz, the mid tap's threshold |
| pre_dc | tt | sch | preamp: power at 200 MS/s | 80.05 | uW | <= 87.0968 (brief: none) | +7.05 uW | +8.1 % | PASS | vdd 1.2 V x 66.71 uA; tails 66.71 uA |
| pre_dc | ss | sch | preamp: power at 200 MS/s | 76.23 | uW | <= 87.0968 (brief: none) | +10.87 uW | +12.5 % | PASS | vdd 1.14 V x 66.87 uA; tails 66.87 uA |
| pre_dc | ff | sch | preamp: power at 200 MS/s | 83.32 | uW | <= 87.0968 (brief: none) | +3.778 uW | +4.3 % | PASS | vdd 1.26 V x 66.13 uA; tails 66.13 uA |
| pre_dc | ss | sch | preamp: tails and pairs out of saturation at the end taps' thresholds | 0 | count | <= 0 (brief: none) | +0 count | - | PASS | of XTA, XTB, XM1, XM2, XM4, XM5 at taps 1 and 31: all saturated |
| lad_settling | tt | sch | worst tap error at the latch instant after a full-scale step | 0.008139 | LSB | <= 0.02 (brief: none) | +0.01186 LSB | +59.3 % | PASS | lab 1's reference ladder at the preamp's measured 27.12 fF a gate (estimate 12.2 fF): C 1.682 pF |
| lad_settling | ss | sch | worst tap error at the latch instant after a full-scale step | 0.00901 | LSB | <= 0.02 (brief: none) | +0.01099 LSB | +55.0 % | PASS | lab 1's reference ladder at the preamp's measured 27.12 fF a gate (estimate 12.2 fF): C 1.682 pF |
| lad_settling | ff | sch | worst tap error at the latch instant after a full-scale step | 0.007464 | LSB | <= 0.02 (brief: none) | +0.01254 LSB | +62.7 % | PASS | lab 1's reference ladder at the preamp's measured 27.12 fF a gate (estimate 12.2 fF): C 1.682 pF |

## Notes

```
threshold error at every tap (LSB; ideal references), gain (V/V):
  tt: error +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000
  tt: gain  5.16 5.18 5.20 5.22 5.23 5.25 5.26 5.27 5.28 5.28 5.29 5.29 5.30 5.30 5.30 5.30 5.30 5.30 5.30 5.29 5.29 5.28 5.28 5.27 5.26 5.25 5.23 5.22 5.20 5.18 5.16
  ss: error +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000
  ss: gain  4.45 4.47 4.50 4.52 4.53 4.55 4.56 4.58 4.59 4.59 4.60 4.61 4.61 4.61 4.62 4.62 4.62 4.61 4.61 4.61 4.60 4.59 4.59 4.58 4.56 4.55 4.53 4.52 4.50 4.47 4.45
  ff: error +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 -0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000 +0.000
  ff: gain  5.84 5.86 5.88 5.89 5.90 5.92 5.93 5.93 5.94 5.95 5.95 5.96 5.96 5.96 5.96 5.96 5.96 5.96 5.96 5.96 5.95 5.95 5.94 5.93 5.93 5.92 5.90 5.89 5.88 5.86 5.84
```
