# Datasheet: comparator

The spine comparator signed off with 30 offset draws (`lvf signoff comparator --mc 30 --seed 11`),
as the run wrote it into its run folder; only the paths are made relative. It misses its offset rows
(sigma 16.54 mV against 13, largest 40.4 mV against 39): they stand in the unmet list until lab 3's
comparator meets them.

| | |
|---|---|
| command | `lvf signoff comparator --mc 30 --seed 11 --build build/report30b --quiet` |
| source revision | `56f30b5-dirty` |
| seed | 11 |
| draws | 30 |
| corners | tt, ss, ff |
| layout stream | `build/comparator/run-NNNN/layout/comparator.gds` |
| layout sha256 | `63cab62f184861dae76c74bc026c1b96782a96f5391bba32f9b501b424c71d4a` |
| ngspice | 45 |
| magic | 8.3.629 |
| netgen | 1.5.321 |
| klayout | 0.30.8 |
| xschem | 3.4.7 |
| date | 2026-12-17 00:37:04 UTC |
| verdict | **FAIL** |

## Figures

Margin: how far the value lies inside its limit (negative: outside), in the row's unit and in % of the limit.

| step | corner | view | figure | value | unit | limit | margin | margin % of limit | result | note |
|---|---|---|---|---:|---|---|---:|---:|---|---|
| layout | - | - | layout area of the comparator | 227.1 | um2 | <= 600 (brief: none) | +372.9 um2 | +62.1 % | INFO |  |
| drc_magic | - | - | Magic drc(full) errors | 0 | count | <= 0 | +0 count | - | PASS |  |
| drc_klayout | - | - | KLayout sky130A_mr.drc items (FEOL BEOL off-grid) | 0 | count | <= 0 | +0 count | - | PASS |  |
| layout_check | - | - | poly contacts without NPC enclosure | 0 | count | <= 0 | +0 count | - | PASS |  |
| lvs | - | - | LVS faults (devices, nets, pins, properties) | 0 | count | <= 0 | +0 count | - | PASS | LVS ok: 15/15 nets, 18/18 devices, 8 pins match uniquely; report build/comparator/run-NNNN/lvs/comparator.lvs.out |
| cmp_sense | tt | sch | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| cmp_decisions | tt | sch | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | 12 +, 12 -: +-0.5 LSB, some after +-8 LSB |
| cmp_decisions | tt | sch | clock-to-output delay of the slowest decision | 0.4183 | ns | <= 1.25 (brief: none) | +0.8317 ns | +66.5 % | PASS | 8.4 % of the period |
| cmp_decisions | tt | sch | comparator power at 200 MS/s | 34.54 | uW | <= 60 (brief: none) | +25.46 uW | +42.4 % | PASS |  |
| cmp_offset_sys | tt | sch | systematic offset (no mismatch) | 0.003906 | mV | <= 2 (brief: none) | +1.996 mV | +99.8 % | PASS | ramp check +0.00 mV |
| cmp_sense | ss | sch | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| cmp_decisions | ss | sch | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | 12 +, 12 -: +-0.5 LSB, some after +-8 LSB |
| cmp_decisions | ss | sch | clock-to-output delay of the slowest decision | 0.6212 | ns | <= 1.25 (brief: none) | +0.6288 ns | +50.3 % | PASS | 12.4 % of the period |
| cmp_decisions | ss | sch | comparator power at 200 MS/s | 23.77 | uW | <= 60 (brief: none) | +36.23 uW | +60.4 % | PASS |  |
| cmp_offset_sys | ss | sch | systematic offset (no mismatch) | 0.003906 | mV | <= 2 (brief: none) | +1.996 mV | +99.8 % | PASS | ramp check +0.00 mV |
| cmp_sense | ff | sch | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| cmp_decisions | ff | sch | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | 12 +, 12 -: +-0.5 LSB, some after +-8 LSB |
| cmp_decisions | ff | sch | clock-to-output delay of the slowest decision | 0.2767 | ns | <= 1.25 (brief: none) | +0.9733 ns | +77.9 % | PASS | 5.5 % of the period |
| cmp_decisions | ff | sch | comparator power at 200 MS/s | 50.46 | uW | <= 60 (brief: none) | +9.543 uW | +15.9 % | PASS |  |
| cmp_offset_sys | ff | sch | systematic offset (no mismatch) | 0.003906 | mV | <= 2 (brief: none) | +1.996 mV | +99.8 % | PASS | ramp check +0.00 mV |
| cmp_offset | tt_mm | sch | offset sigma (mismatch Monte Carlo) | 16.54 | mV | <= 13 (brief: none) | -3.543 mV | -27.3 % | FAIL | 30 draws, seed 11, ramp check 16.56 mV |
| cmp_offset | tt_mm | sch | largest offset magnitude (mismatch Monte Carlo) | 40.43 | mV | <= 39 (brief: none) | -1.435 mV | -3.7 % | FAIL | mean +0.87 mV |
| cmp_sense | tt | pex rc | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| cmp_decisions | tt | pex rc | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | 12 +, 12 -: +-0.5 LSB, some after +-8 LSB; sch 0 |
| cmp_decisions | tt | pex rc | clock-to-output delay of the slowest decision | 0.5453 | ns | <= 1.25 (brief: none) | +0.7047 ns | +56.4 % | PASS | 10.9 % of the period; sch 0.418 ns |
| cmp_decisions | tt | pex rc | comparator power at 200 MS/s | 34.77 | uW | <= 60 (brief: none) | +25.23 uW | +42.1 % | PASS | sch 34.54 uW |
| cmp_offset_sys | tt | pex rc | systematic offset (no mismatch) | 0.02734 | mV | <= 2 (brief: none) | +1.973 mV | +98.6 % | PASS | ramp check +0.00 mV; sch +0.00 mV |
| cmp_sense | ss | pex rc | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| cmp_decisions | ss | pex rc | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | 12 +, 12 -: +-0.5 LSB, some after +-8 LSB; sch 0 |
| cmp_decisions | ss | pex rc | clock-to-output delay of the slowest decision | 0.9222 | ns | <= 1.25 (brief: none) | +0.3278 ns | +26.2 % | PASS | 18.4 % of the period; sch 0.621 ns |
| cmp_decisions | ss | pex rc | comparator power at 200 MS/s | 24.04 | uW | <= 60 (brief: none) | +35.96 uW | +59.9 % | PASS | sch 23.77 uW |
| cmp_offset_sys | ss | pex rc | systematic offset (no mismatch) | 0.05859 | mV | <= 2 (brief: none) | +1.941 mV | +97.1 % | PASS | ramp check +1.50 mV; sch -0.00 mV |
| cmp_sense | ff | pex rc | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| cmp_decisions | ff | pex rc | wrong decisions at 200 MS/s (+-half LSB; also right after +-8 LSB) | 0 | count | <= 0 | +0 count | - | PASS | 12 +, 12 -: +-0.5 LSB, some after +-8 LSB; sch 0 |
| cmp_decisions | ff | pex rc | clock-to-output delay of the slowest decision | 0.3447 | ns | <= 1.25 (brief: none) | +0.9053 ns | +72.4 % | PASS | 6.9 % of the period; sch 0.277 ns |
| cmp_decisions | ff | pex rc | comparator power at 200 MS/s | 50.6 | uW | <= 60 (brief: none) | +9.398 uW | +15.7 % | PASS | sch 50.46 uW |
| cmp_offset_sys | ff | pex rc | systematic offset (no mismatch) | 0.003906 | mV | <= 2 (brief: none) | +1.996 mV | +99.8 % | PASS | ramp check +0.00 mV; sch -0.00 mV |

## Plots

![decisions at ss (the slowest corner)](plots/decisions_ss.png)

![offset Monte Carlo](plots/offset_histogram.png)

![layout](plots/layout.png)
