# Datasheet: preamp

| | |
|---|---|
| command | `lvf signoff preamp --jobs 2 --build /work/main/build/tests/preamp_signoff/run --quiet` |
| source revision | `1958eb2-dirty` |
| seed | 11 |
| draws | - |
| corners | tt, ss, ff |
| layout stream | `/work/main/build/tests/preamp_signoff/run/preamp/run-0005/layout/preamp.gds` |
| layout sha256 | `b36781945913fd43924561b6a59839dda0a61f311caecf61e4021911ccba8cd7` |
| ngspice | 45 |
| magic | 8.3.629 |
| netgen | 1.5.321 |
| klayout | 0.30.8 |
| xschem | 3.4.7 |
| date | 2026-12-17 18:07:39 UTC |
| verdict | **PASS** |

## Figures

Margin: how far the value lies inside its limit (negative: outside), in the row's unit and in % of the limit.

| step | corner | view | figure | value | unit | limit | margin | margin % of limit | result | note |
|---|---|---|---|---:|---|---|---:|---:|---|---|
| layout | - | - | preamp: layout area | 744 | um2 | <= 800 (brief: none) | +56.01 um2 | +7.0 % | INFO |  |
| drc_magic | - | - | preamp: Magic drc(full) errors | 0 | count | <= 0 (brief: none) | +0 count | - | PASS |  |
| drc_klayout | - | - | preamp: KLayout sky130A_mr.drc items (FEOL BEOL off-grid) | 0 | count | <= 0 (brief: none) | +0 count | - | PASS |  |
| layout_check | - | - | preamp: poly contacts without NPC enclosure | 0 | count | <= 0 (brief: none) | +0 count | - | PASS |  |
| matching | - | - | preamp: matched pairs failing the layout check (units, centroids, orientation, neighbours, dummies) | 0 | count | <= 0 (brief: none) | +0 count | - | PASS | load (XRP1+XRP2, XRN1+XRN2): matched; pa (XM1, XM2): matched; pb (XM4, XM5): matched |
| lvs | - | - | preamp: LVS faults (devices, nets, pins, properties) | 0 | count | <= 0 (brief: none) | +0 count | - | PASS | LVS ok: 14/14 nets, 17/17 devices, 12 pins match uniquely; report build/tests/preamp_signoff/run/preamp/run-0005/lvs/preamp.lvs.out |
| dc | tt | sch | preamp: smallest differential gain at a tap's threshold | 5.159 | V/V | >= 4 (brief: none) | +1.159 V/V | +29.0 % | PASS | smallest of taps 1, 16, 31 at tap 1; mid tap 5.303, AC 5.303 at 1 MHz |
| dc | tt | pex rc | preamp: smallest differential gain at a tap's threshold | 5.158 | V/V | >= 4 (brief: none) | +1.158 V/V | +28.9 % | PASS | smallest of taps 1, 16, 31 at tap 1; mid tap 5.303, AC 5.303 at 1 MHz; sch 5.159 |
| dc | ss | sch | preamp: smallest differential gain at a tap's threshold | 4.446 | V/V | >= 4 (brief: none) | +0.4458 V/V | +11.1 % | PASS | smallest of taps 1, 16, 31 at tap 1; mid tap 4.616, AC 4.616 at 1 MHz |
| dc | ss | pex rc | preamp: smallest differential gain at a tap's threshold | 4.432 | V/V | >= 4 (brief: none) | +0.4319 V/V | +10.8 % | PASS | smallest of taps 1, 16, 31 at tap 1; mid tap 4.604, AC 4.604 at 1 MHz; sch 4.446 |
| dc | ff | sch | preamp: smallest differential gain at a tap's threshold | 5.844 | V/V | >= 4 (brief: none) | +1.844 V/V | +46.1 % | PASS | smallest of taps 1, 16, 31 at tap 1; mid tap 5.964, AC 5.964 at 1 MHz |
| dc | ff | pex rc | preamp: smallest differential gain at a tap's threshold | 5.858 | V/V | >= 4 (brief: none) | +1.858 V/V | +46.5 % | PASS | smallest of taps 1, 16, 31 at tap 1; mid tap 5.981, AC 5.981 at 1 MHz; sch 5.844 |
| dc | tt | sch | preamp: largest threshold error over the taps (ideal references) | 1.219e-07 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | taps 1: +0.0000, 16: +0.0000, 31: +0.0000 LSB (vbp 0.452 V) |
| dc | tt | pex rc | preamp: largest threshold error over the taps (ideal references) | 0.00015 | LSB | <= 0.025 (brief: none) | +0.02485 LSB | +99.4 % | PASS | taps 1: -0.0002, 16: -0.0001, 31: -0.0001 LSB (vbp 0.451 V); sch +0.0000 |
| dc | ss | sch | preamp: largest threshold error over the taps (ideal references) | 5.74e-07 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | taps 1: +0.0000, 16: +0.0000, 31: +0.0000 LSB (vbp 0.331 V) |
| dc | ss | pex rc | preamp: largest threshold error over the taps (ideal references) | 0.000477 | LSB | <= 0.025 (brief: none) | +0.02452 LSB | +98.1 % | PASS | taps 1: -0.0005, 16: -0.0005, 31: -0.0004 LSB (vbp 0.332 V); sch +0.0000 |
| dc | ff | sch | preamp: largest threshold error over the taps (ideal references) | 1.488e-12 | LSB | <= 0.025 (brief: none) | +0.025 LSB | +100.0 % | PASS | taps 1: +0.0000, 16: -0.0000, 31: +0.0000 LSB (vbp 0.562 V) |
| dc | ff | pex rc | preamp: largest threshold error over the taps (ideal references) | 0.0001 | LSB | <= 0.025 (brief: none) | +0.0249 LSB | +99.6 % | PASS | taps 1: +0.0001, 16: +0.0001, 31: +0.0001 LSB (vbp 0.558 V); sch -0.0000 |
| offset_sys | tt | sch | preamp: systematic input offset at the mid tap (no mismatch; bisection) | 1.884e-06 | mV | <= 0.5 (brief: none) | +0.5 mV | +100.0 % | PASS | +0.0000 mV; transfer curve +0.0000 mV |
| offset_sys | tt | pex rc | preamp: systematic input offset at the mid tap (no mismatch; bisection) | 0.002959 | mV | <= 0.5 (brief: none) | +0.497 mV | +99.4 % | PASS | -0.0030 mV; transfer curve -0.0030 mV; sch +0.0000 mV |
| offset_sys | ss | sch | preamp: systematic input offset at the mid tap (no mismatch; bisection) | 1.318e-05 | mV | <= 0.5 (brief: none) | +0.5 mV | +100.0 % | PASS | +0.0000 mV; transfer curve +0.0000 mV |
| offset_sys | ss | pex rc | preamp: systematic input offset at the mid tap (no mismatch; bisection) | 0.00954 | mV | <= 0.5 (brief: none) | +0.4905 mV | +98.1 % | PASS | -0.0095 mV; transfer curve -0.0095 mV; sch +0.0000 mV |
| offset_sys | ff | sch | preamp: systematic input offset at the mid tap (no mismatch; bisection) | 1.884e-06 | mV | <= 0.5 (brief: none) | +0.5 mV | +100.0 % | PASS | +0.0000 mV; transfer curve +0.0000 mV |
| offset_sys | ff | pex rc | preamp: systematic input offset at the mid tap (no mismatch; bisection) | 0.001667 | mV | <= 0.5 (brief: none) | +0.4983 mV | +99.7 % | PASS | +0.0017 mV; transfer curve +0.0017 mV; sch +0.0000 mV |

## Plots

![layout](plots/layout.png)
