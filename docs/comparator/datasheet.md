# Datasheet: comparator

| | |
|---|---|
| command | `lvf signoff comparator --mc 30 --seed 11 --jobs 2 --build /tmp/ci/p/build/tests/signoff/run --quiet` |
| source revision | `8990435` |
| seed | 11 |
| draws | 30 |
| corners | tt, ss, ff |
| layout stream | `/tmp/ci/p/build/tests/signoff/run/comparator/run-0002/layout/comparator.gds` |
| layout sha256 | `cb8bc6dfb4803114278a6ae863fa36466062271e344d97fe64eb429d7ec91a42` |
| ngspice | 45 |
| magic | 8.3.629 |
| netgen | 1.5.321 |
| klayout | 0.30.8 |
| xschem | 3.4.7 |
| date | 2026-12-17 15:18:48 UTC |
| verdict | **FAIL** |

## Figures

Margin: how far the value lies inside its limit (negative: outside), in the row's unit and in % of the limit.

| step | corner | view | figure | value | unit | limit | margin | margin % of limit | result | note |
|---|---|---|---|---:|---|---|---:|---:|---|---|
| layout | - | - | layout area of the comparator | 951.7 | um2 | <= 600 (brief: none) | -351.7 um2 | -58.6 % | INFO miss |  |
| drc_magic | - | - | Magic drc(full) errors | 0 | count | <= 0 | +0 count | - | PASS |  |
| drc_klayout | - | - | KLayout sky130A_mr.drc items (FEOL BEOL off-grid) | 0 | count | <= 0 | +0 count | - | PASS |  |
| layout_check | - | - | poly contacts without NPC enclosure | 0 | count | <= 0 | +0 count | - | PASS |  |
| matching | - | - | matched pairs failing the layout check (units, centroids, orientation, neighbours, dummies) | 0 | count | <= 0 (brief: none) | +0 count | - | PASS | in (XM1, XM2): matched |
| lvs | - | - | LVS faults (devices, nets, pins, properties) | 0 | count | <= 0 | +0 count | - | PASS | LVS ok: 26/26 nets, 41/41 devices, 8 pins match uniquely; report build/tests/signoff/run/comparator/run-0002/lvs/comparator.lvs.out |
| noise | tt | sch | comparator input-referred noise | 0.9378 | mV rms | <= 1.5 | +0.5622 mV rms | +37.5 % | PASS | static case: 5 levels x 200 decisions, 95 % interval 0.85 to 1.04 mV; .noise estimate 0.906 mV over 1.24 GHz |
| noise | tt | pex rc | comparator input-referred noise | - | mV rms | <= 1.5 | - | - | FAIL | not measured: the comparator makes 72 wrong decisions of 76 at half an LSB on this view, so the static case would count its errors, not its noise; sch 0.938 mV |
| noise | ss | sch | comparator input-referred noise | 1.13 | mV rms | <= 1.5 | +0.3698 mV rms | +24.7 % | PASS | static case: 5 levels x 200 decisions, 95 % interval 1.02 to 1.25 mV; .noise estimate 1.07 mV over 0.856 GHz |
| noise | ss | pex rc | comparator input-referred noise | - | mV rms | <= 1.5 | - | - | FAIL | not measured: the comparator makes 76 wrong decisions of 76 at half an LSB on this view, so the static case would count its errors, not its noise; sch 1.13 mV |
| noise | ff | sch | comparator input-referred noise | 0.704 | mV rms | <= 1.5 | +0.796 mV rms | +53.1 % | PASS | static case: 5 levels x 200 decisions, 95 % interval 0.638 to 0.78 mV; .noise estimate 0.68 mV over 1.64 GHz |
| noise | ff | pex rc | comparator input-referred noise | 0.4517 | mV rms | <= 1.5 | +1.048 mV rms | +69.9 % | PASS | static case: 5 levels x 200 decisions, 95 % interval 0.342 to 0.616 mV; .noise estimate 0.492 mV over 0.847 GHz; sch 0.704 mV |
| decisions | tt | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | 76 decisions, 0 wrong at the end of the latch phase, 0 not held; recovery from full scale 0 wrong of 4; noise 0.906 mV rms, seed 11 |
| recovery | tt | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | half LSB right after full scale of the other sign: 4 decisions, both ways |
| sense | tt | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| decisions | tt | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 72 | count | <= 0 | -72 count | - | FAIL | 76 decisions, 72 wrong at the end of the latch phase, 0 not held; recovery from full scale 4 wrong of 4; noise 0.634 mV rms, seed 11; sch 0 wrong |
| recovery | tt | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 4 | count | <= 0 | -4 count | - | FAIL | half LSB right after full scale of the other sign: 4 decisions, both ways |
| sense | tt | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | outp high for inp > inn: 2 static decisions at +-4 LSB, ports wired by name |
| decisions | ss | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | 76 decisions, 0 wrong at the end of the latch phase, 0 not held; recovery from full scale 0 wrong of 4; noise 1.07 mV rms, seed 11 |
| recovery | ss | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | half LSB right after full scale of the other sign: 4 decisions, both ways |
| decisions | ss | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 76 | count | <= 0 | -76 count | - | FAIL | 76 decisions, 40 wrong at the end of the latch phase, 36 not held; recovery from full scale 4 wrong of 4; noise 0.708 mV rms, seed 11; sch 0 wrong |
| recovery | ss | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 4 | count | <= 0 | -4 count | - | FAIL | half LSB right after full scale of the other sign: 4 decisions, both ways |
| decisions | ff | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | 76 decisions, 0 wrong at the end of the latch phase, 0 not held; recovery from full scale 0 wrong of 4; noise 0.68 mV rms, seed 11 |
| recovery | ff | sch | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | half LSB right after full scale of the other sign: 4 decisions, both ways |
| decisions | ff | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | 76 decisions, 0 wrong at the end of the latch phase, 0 not held; recovery from full scale 0 wrong of 4; noise 0.492 mV rms, seed 11; sch 0 wrong |
| recovery | ff | pex rc | wrong decisions at 200 MS/s with half-LSB overdrive (full two-stage comparator with RS latch) | 0 | count | <= 0 | +0 count | - | PASS | half LSB right after full scale of the other sign: 4 decisions, both ways |
| delay | tt | sch | full comparator: clock-to-output delay of the slowest decision (RS latch output) | 1.423 | ns | <= 2.5 (brief: none) | +1.077 ns | +43.1 % | PASS | both outputs switched, slowest of 76; 28.5 % of the period |
| delay | tt | pex rc | full comparator: clock-to-output delay of the slowest decision (RS latch output) | no output edge | ns | <= 2.5 (brief: none) | - | - | FAIL | both outputs switched, slowest of 76; no output edge; sch 1.423 ns |
| delay | ss | sch | full comparator: clock-to-output delay of the slowest decision (RS latch output) | 2.085 | ns | <= 2.5 (brief: none) | +0.4148 ns | +16.6 % | PASS | both outputs switched, slowest of 76; 41.7 % of the period |
| delay | ss | pex rc | full comparator: clock-to-output delay of the slowest decision (RS latch output) | no output edge | ns | <= 2.5 (brief: none) | - | - | FAIL | both outputs switched, slowest of 76; no output edge; sch 2.085 ns |
| delay | ff | sch | full comparator: clock-to-output delay of the slowest decision (RS latch output) | 1.078 | ns | <= 2.5 (brief: none) | +1.422 ns | +56.9 % | PASS | both outputs switched, slowest of 76; 21.6 % of the period |
| delay | ff | pex rc | full comparator: clock-to-output delay of the slowest decision (RS latch output) | 1.599 | ns | <= 2.5 (brief: none) | +0.9005 ns | +36.0 % | PASS | both outputs switched, slowest of 76; 32.0 % of the period; sch 1.078 ns |
| power | tt | sch | full comparator: power at 200 MS/s | 42.62 | uW | <= 60 (brief: none) | +17.38 uW | +29.0 % | PASS | INTEG 42.63 uW |
| power | tt | pex rc | full comparator: power at 200 MS/s | 60.48 | uW | <= 60 (brief: none) | -0.4829 uW | -0.8 % | FAIL | INTEG 60.48 uW; sch 42.62 uW |
| power | ss | sch | full comparator: power at 200 MS/s | 34.87 | uW | <= 60 (brief: none) | +25.13 uW | +41.9 % | PASS | INTEG 34.87 uW |
| power | ss | pex rc | full comparator: power at 200 MS/s | 40.57 | uW | <= 60 (brief: none) | +19.43 uW | +32.4 % | PASS | INTEG 40.56 uW; sch 34.87 uW |
| power | ff | sch | full comparator: power at 200 MS/s | 51.02 | uW | <= 60 (brief: none) | +8.977 uW | +15.0 % | PASS | INTEG 51.03 uW |
| power | ff | pex rc | full comparator: power at 200 MS/s | 71.04 | uW | <= 60 (brief: none) | -11.04 uW | -18.4 % | FAIL | INTEG 71.04 uW; sch 51.02 uW |
| offset_sys | tt | sch | systematic offset (no mismatch) | 0.003906 | mV | <= 2 (brief: none) | +1.996 mV | +99.8 % | PASS | ramp check +0.00 mV |
| offset_sys | tt | pex rc | systematic offset (no mismatch) | 1.254 | mV | <= 2 (brief: none) | +0.7461 mV | +37.3 % | PASS | ramp check -1.50 mV; sch -0.00 mV |
| offset_sys | ss | sch | systematic offset (no mismatch) | 0.01953 | mV | <= 2 (brief: none) | +1.98 mV | +99.0 % | PASS | ramp check +0.00 mV |
| offset_sys | ss | pex rc | systematic offset (no mismatch) | 1.965 | mV | <= 2 (brief: none) | +0.03516 mV | +1.8 % | PASS | ramp check +inf mV; sch -0.02 mV |
| offset_sys | ff | sch | systematic offset (no mismatch) | 0.003906 | mV | <= 2 (brief: none) | +1.996 mV | +99.8 % | PASS | ramp check +0.00 mV |
| offset_sys | ff | pex rc | systematic offset (no mismatch) | 1.426 | mV | <= 2 (brief: none) | +0.5742 mV | +28.7 % | PASS | ramp check -1.50 mV; sch -0.00 mV |
| fcmp_offset | tt_mm | sch | full comparator: offset sigma (mismatch Monte Carlo) | 8.151 | mV | <= 13 (brief: none) | +4.849 mV | +37.3 % | PASS | 30 draws, seed 11, ramp check 7.91 mV |
| fcmp_offset | tt_mm | sch | full comparator: largest offset magnitude (mismatch Monte Carlo) | 18.01 | mV | <= 39 (brief: none) | +20.99 mV | +53.8 % | PASS | ramp check 16.2 mV; mean +0.95 mV |
| headroom | ss | sch | full comparator: tail, input and load devices out of saturation in the track phase | 0 | count | <= 0 (brief: none) | +0 count | - | PASS | of XM0, XM1, XM2, XL1, XL2, XMB: all saturated |

## Plots

![decisions at ss (the slowest corner)](plots/decisions_ss.png)

![offset Monte Carlo](plots/offset_histogram.png)

![layout](plots/layout.png)
