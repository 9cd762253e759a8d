# Lab 3: the full comparator, its design

The reference solution of lab 3 (`lvf/blocks/comparator/comparator.sch`, subckt `comparator`,
pins `vdd vss clk clkb inp inn outp outn`): the lead paper's two regenerative
stages with their reset switches and an RS latch (`../shared/reference/000_9b35ba4dbd9d14ca.txt`,
lines 89-97; the brief, line 17). Its rows are read from `lvf spec` (`decisions`, `cmp_noise`,
`fcmp_tcq`, `fcmp_power`, `fcmp_offset_sigma`, `fcmp_offset_worst`, `fcmp_sat`); its benches are
`lvf/blocks/comparator/benches.py`, its tests `tests/test_comparator_block.py`. Figures below are
from those benches (run folders under `build/tests/comparator_block/`) unless marked *hand*.

## Revision for the layout (issue 10)

Laying the cell out (`docs/lab3-layout.md`) changed it in five ways; the rest of this page
describes the first drawing, and its figures are that drawing's unless marked *revised*.

1. **Finger counts for the layout's matched rows** (W and L unchanged): the latch pair XM4/XM5
   nf 1 -> 4 (0.5 um fingers: two units of two fingers per device, a cross-coupled quad over two
   rows), the tail XM0 nf 7 -> 8 (a symmetric strip order), the bias diode XMB nf 1 -> 2 (one
   finger each side of the tail), the loads XL1/XL2 nf 6 -> 4 (3 um fingers, a narrower row).
2. **Dummies in the schematic**: XDI (W 8 / L 0.35 / nf 4, drain = source = ta, gate and bulk at
   vss) and XDL (W 2 / L 0.35 / nf 4, on tb): the layout's common-centroid rows end in dummy
   fingers, and LVS compares them with the schematic like every other device (41 devices).
3. **D2N at L 0.5** (was 0.35), as D1N: D2N only pulls ck2 down at the start of the track phase.
4. **The RS latch drives the outputs** (outn = NOR(ya, outp), outp = NOR(yb, outn)); the output
   inverters XI1P/XI1N/XI2P/XI2N are gone. The decisions bench now takes a decision's delay as
   the later of the rising output's and the falling output's half-supply crossing (the latch has
   turned over only when both switched): measured that way the first drawing settled at
   **2.395 ns at ss** against a read 2.4 ns after the clock edge, 5 ps of margin, of which the
   output inverters' slow fall was the last 0.3 ns. Without them: 2.105 ns (*revised*).
5. **XRN2/XRN4** (the NOR gates' cross-coupled nMOS) 0.84 -> 0.42 um: less load on the latch's
   nodes, 50 ps at ss (*revised*).

*Revised* figures, `lvf grade 3 --ref --mc 5` (2 min 54 s): noise 0.94 / 1.13 / 0.70 mV, delay
(both outputs switched) 1.42 / 2.09 / 1.08 ns, power 42.6 / 34.9 / 51.0 uW at tt / ss / ff, offset
sigma 5.8 mV and largest 9.9 mV (5 draws, seed 11), every tail, input and load saturated at ss.

## Topology

clk low is the track phase, clk high the latch phase. Three inverters make the internal clocks
from clk: ck1 = not clk (D1, whose slow falling edge sets the window below), ck2 = clk delayed
(D2), ck3 = not ck2 (D3).

**Stage 1 (the paper's Fig. 5).** Input pair M1/M2 on the tail source M0, loads L1/L2, latch
pair M4/M5 with its switch M6, reset switch M7/M7N between the outputs x1 and x2.

- *Track* (clk low): M7/M7N (a transmission gate: x sits at 0.5-0.66 V, near both devices'
  threshold) short x1 and x2, which erases the last decision. L3/L4 tie the loads' common gate pg
  to x1 and x2, so L1/L2 are diodes for the common mode (saturated by construction, and they set
  x's common mode to vdd - Vsg) while the differential output sees only the reset switch: the
  pair amplifies onto x1/x2 with a gain A0 of about 2. The drain switches M3A/M3B (gate ck3) are on.
- *Window* (clk rises until ck2 rises, 0.21-0.41 ns): the reset switch and L3/L4 open; pg holds
  its voltage, so L1/L2 now give fixed currents (half of M0's each) and the pair's differential
  current integrates on x1/x2. This is the gain before regeneration, 4.5 to 5.9 with A0.
- *Latch* (ck2 rises): M6 lets M4/M5 regenerate x1/x2; the loads then let the high side rise
  toward vdd and M4/M5 pull the low side to vss. When ck3 falls, M3A/M3B cut the pair off x1/x2:
  without them the pair, its tail node floating, conducts from the high output to the low one
  and held the high side near 0.6 V (a slow stage 2 and a static current), and they keep the
  latch's kickback off the inputs.

The spine's track tail switch XM3 became the two drain switches (out of M0's headroom: M0 has
the whole 0.12-0.17 V left under the pair's sources); its latch tail source XM8 and latch
pre-bias XM9 are gone (the latch current is limited by the loads, and a pre-bias is a memory
path). The other spine devices keep their names: XMR, XMB, XM0, XM1, XM2, XM4, XM5, XM6, XM7,
XL1, XL2, and the output inverters XI1N/XI1P/XI2N/XI2P.

**Stage 2 (Fig. 6).** Two cross-coupled CMOS inverters (S3/S5, S4/S6) fed from the tail S9
through S1/S2, whose gates are x1/x2, StrongARM-like in series, and the reset switches S7/S8
that hold ya and yb at vss while ck3 is high. S9 turns on when ck3 falls (0.37-0.73 ns after
clk). The inputs are pMOS because the low output of stage 1 falls fast (M4/M5 pull it down)
while the high one rises slowly (the loads' few uA): a pMOS input is turned fully on by the fast
edge. In series, the stage draws no current once decided. Without S7/S8 nothing erases ya/yb: the
stage keeps its first decision (tested: every decision of one sign wrong, recovery wrong).

**RS latch.** qa = NOR(ya, qb), qb = NOR(yb, qa); outp = not qa, outn = not qb. ya rises for
inp > inn and pulls qa down with one nMOS, so the rising output (the one the delay is measured to)
comes from the fast edge; the latch holds qa/qb while ya = yb = 0, through the whole next track
phase. outp is high for inp > inn (the sense bench checks it with the cell wired by port name).

**Bias.** XMR (pMOS, gate at vss) sets the current of the diode XMB; M0 mirrors it seven times.
It tracks nothing in particular: 1.06 / 1.60 / 2.51 uA at ss / tt / ff (x2.4 from ss to ff),
which is why ss sets the delay and ff the power.

## Sizes and their reasons

W and L in um; all L >= 0.35, W per finger >= 0.42, nf for fingers (the schematic's
`lvs_format` writes W, L, nf and the kit's ad/as/pd/ps, no `m=`).

| device | type | W / L / nf | role, reason |
|---|---|---|---|
| XMR | p | 0.42 / 4 / 1 | reference: gate at vss; L 4 for 1.6 uA at tt with the least area |
| XMB | n | 2 / 1 / 1 | bias diode at 0.8 uA/um: vdsat 0.086 V for the mirror |
| XM0 | n | 14 / 1 / 7 | tail source, 7 x XMB: 10.0 uA (tt); same density, vdsat 0.078-0.090 V under the 0.12-0.17 V the pair leaves |
| XM1, XM2 | n | 8 / 0.35 / 4 | input pair in weak inversion: gm 109 uS at 5 uA (gm/Id 22, tt), Vgs 0.55 V; 3.3 mV of Pelgrom a device |
| XM3A, XM3B | n | 2 / 0.35 / 2 | drain switches (ck3): cut the pair off x1/x2 for regeneration, no kickback |
| XL1, XL2 | p | 12 / 1 / 6 | loads: Vsg 0.49-0.60 V puts x at 0.65-0.66 V so the latch pair starts even at ss; long L for a low gm/Id (gm 59 uS, half the pair's) so their mismatch counts half |
| XL3, XL4 | p | 0.84 / 0.35 / 1 | tie pg to x1/x2 in track (clk low): 26 uS each, fast enough for pg (two 67 fF gates) to settle every track phase |
| XM7 / XM7N | p / n | 0.84 / 0.35 / 1 | reset switch as a transmission gate (clk / clkb). First drawn at minimum (0.42): at ss that kept a memory of the last decision (below, "Memory at ss"); 0.84 erases it while keeping the track gain high enough for the noise row (1.26 erased it too but put ss at 1.48 mV) |
| XM4, XM5 | n | 2 / 0.35 / 1 | latch pair: small for little capacitance on x1/x2 (14 fF a side); its 9.2 mV pair mismatch counts 1/5 behind the gain before regeneration |
| XM6 | n | 2 / 0.35 / 2 | latch switch (ck2); the loads limit the latch current |
| XD1P / XD1N | p / n | 0.84 / 0.35, 0.42 / 0.5 | ck1 = not clk; the long nMOS slows the falling edge: the window |
| XD2P / XD2N | p / n | 0.84 / 0.35, 0.42 / 0.35 | ck2 = not ck1 (latch) |
| XD3P / XD3N | p / n | 1.68 / 0.35 / 2, 0.84 / 0.35 | ck3 = not ck2, drives M3A/M3B, S9, S7/S8 |
| XS9 | p | 4 / 0.35 / 2 | stage 2 tail (ck3 low) |
| XS1, XS2 | p | 2 / 0.35 / 2 | stage 2 inputs (gates x1/x2) |
| XS3, XS4 | p | 2 / 0.35 / 2 | cross-coupled pMOS of the two inverters, in series with the inputs |
| XS5, XS6 | n | 0.42 / 0.35 / 1 | cross-coupled nMOS of the two inverters |
| XS7, XS8 | n | 0.42 / 0.35 / 1 | stage 2 reset switches: ya, yb to vss while ck3 is high |
| XRP1-4 / XRN1-4 | p / n | 1.26 / 0.35, 0.84 / 0.35 | RS latch (two NOR gates) |
| XI1P, XI2P / XI1N, XI2N | p / n | 0.84 / 0.35, 0.42 / 0.35 | output inverters into the 5 fF load (`c_out`) |

43 devices. The template (`lvf/labs/lab3/template/comparator.sch`) is this cell with M1/M2 and
M4/M5 at W 0.42 L 0.35.

## Memory at ss (the reset switch, revised)

With the reset switch at minimum size, every bench above passed, yet the static case of the noise
machinery (the input held near zero, 200 decisions a level) measured at ss a sigma of 0.49 mV
against the 0.94 mV injected: near zero input a decision was one 85 % of the time after a one and
21 % after a zero. The reset did not erase the last decision at ss: about 1 mV of hysteresis,
which the ±10 mV decisions never see and which narrows the static case's curve. Widening XM7/XM7N
to 0.84 um removes it (the probabilities agree within sampling error, and the static case holds
the injected sigma); `tests/test_comparator_block.py::test_no_memory_of_the_last_decision_at_ss`
keeps both cases (*revised*: its weak case is now XM7/XM7N at 0.42 / 0.6 um, which the revised cell needs for the memory to show: measured memory -0.05 for the cell and 0.85 for the weak case, sigma 1.05 and 0.43 of the injected, each with its own .noise sigma). The wider switch lowers the track gain, so the noise rises: the hand figures
below are for the first drawing (0.42 um); the measured ones in "Benches and what they show" are
for the cell as it is.

## Hand estimates beside the benches

kT = 4.14e-21 J (27 C); operating point at tt unless a corner is named (`.op` in the track phase).

**gm.** The pair at 5 uA a side in weak inversion: gm/Id = 1/(n kT/q) = 1/(1.45 x 25.9 mV) =
27 /V, 133 uS (*hand*); the model gives 109 uS (22 /V) at tt, 68 uS at ss (3.5 uA), 180 uS at ff
(7.3 uA). Loads: 59 / 42 / 88 uS.

**Gain before regeneration.** Track: A0 = gm1 / (2 G_diff + g_o), G_diff = reset switch (XM7
13.3 uS, XM7N 1.1 uS) + L3/L4 in series (26.5/2 uS) = 27.6 uS: 109 / (55.2 + 1.0) = **1.95**
(*hand*); AC 1.93 (tt), 1.73 (ss), 2.35 (ff). Window: the pair's current integrates on C_x =
(2 G_diff + g_o) / (2 pi f_p) = 14.2 fF a side (f_p 631 MHz): gm1 t_w / C_x = 109 uS x 0.29 ns /
14.2 fF = 2.2, so about **4.2** in all (*hand*). Measured (x1 - x2 when ck2 crosses half the
supply, over a 10 mV input): **5.1** (tt), **4.5** (ss), **5.9** (ff); M6 starts to conduct
before ck2 reaches half the supply, so a little regeneration is already in the measured figure.

**Noise.** Input-referred density (white): the pair 2 x 4kT(2/3)/gm1 = 2.02e-16 V^2/Hz, the loads
2 x 4kT(2/3) gm_L/gm1^2 = 1.09e-16, the switches 4 x 4kT G_diff/gm1^2 = 1.53e-16: **21.5
nV/rtHz** (*hand*), integrated over the single pole's noise bandwidth B = (pi/2) f_p = 0.99 GHz:
**0.68 mV** (*hand*). My quick `.noise` (track-phase operating point, output x1 - x2, 1 kHz to
100 GHz): 25.8 / 36.5 / 17.1 nV/rtHz at 100 MHz and, output noise integrated over the sweep
divided by A0, **0.84 / 0.98 / 0.64 mV** at tt / ss / ff. The noise machinery of
`lvf/blocks/comparator/noise.py` (density(), its sigma_v = input density integrated to B) gives
**0.81 / 0.94 / 0.63 mV** on this cell: under the 1.5 mV row at every corner. What the latch
sees (*hand*, tt): the noise held at the clock edge, referred through the whole gain before
regeneration (0.84 mV x 1.93 / 5.1 = 0.32 mV), and the pair's and loads' noise integrated over
the window, 4kT(2/3)(gm1 + gm_L)/(gm1^2 t_w) = (0.73 mV)^2: **0.80 mV**, the same as the
track-phase figure.

**Offset (Pelgrom, A_Vt 5.46 mV um for nfet_01v8_lvt; 9.8-13.9 mV um for pfet_01v8_lvt, 12 taken).**
Pair: 5.46/sqrt(8 x 0.35) = 3.26 mV a device, 4.6 mV the pair. Loads: 12/sqrt(12 x 1) = 3.5 mV a
device, 4.9 mV the pair, times gm_L/gm1 = 0.54: 2.6 mV. Latch pair: 5.46/sqrt(2 x 0.35) = 6.5 mV
a device, 9.2 mV the pair, over the gain before regeneration 5: 1.8 mV. Stage 2 and the RS latch:
behind stage 1's regeneration, negligible. In all **5.6 mV** (*hand*). Monte Carlo on `tt_mm`
(seed 11), each draw by bisection and by a 64-period ramp (they agree within the ramp's step):

| draws | sigma (mV) | largest (mV) | limits (mV) |
|---|---|---|---|
| 5 (the tests) | 4.07 | 9.20 | 13 / 39 |
| 10 (a design run) | 5.01 | 10.50 | |
| 30 (6 min 48 s, one ngspice) | 6.40 (ramp 6.41) | 14.51 (ramp 14.62) | 13 / 39 |

**Delay.** The window (0.29 ns), then stage 1 regenerates from 51 mV with tau = C_x/gm4 (about
14 fF over 90 uS at the loads' current, 0.16 ns): to 0.5 V in ln(10) tau = 0.36 ns; stage 2 fires
at ck3 (0.52 ns) and its output rises within about 0.4 ns; the NOR and the output inverter about
0.3 ns: **1.3 ns** at tt (*hand*). Measured, clock edge to the RS latch's output, slowest of 76
decisions (the pattern below): 1.27 ns (tt), 1.77 ns (ss), 0.96 ns (ff) against 2.5 ns; the
full-scale decisions take 1.16 / 1.62 / 0.82 ns. With the 1.5 mV noise source on: 1.29 / 1.77 /
0.98 ns.

**Power.** Static: the reference 1.6 uA and the tail 10 uA over the track phase and the window
(0.56 of the period), the loads' 5 uA on the low side over the rest of the latch phase: 9.4 uA,
11 uW at 1.2 V (*hand*); dynamic: x1/x2 swing to the rails every period (2 x 14 fF), the clock
chain (about 25 fF), stage 2, the RS latch and the 5 fF loads, each about C V^2 f = 0.29 uW a fF:
about 25 uW; **36 uW** at tt (*hand*). Measured (.meas AVG, checked by INTEG and by Python's
integral of the supply current): **42.8 / 35.6 / 50.8 uW** at tt / ss / ff, against 60 uW. Split
by supply branch at tt: stage 1 20.2, clock chain 9.5, stage 2 5.6, RS latch and outputs 5.4,
reference 1.9 uW.

**Headroom.** The pair's sources sit at 0.70 V - Vgs1: 0.146 / 0.169 / 0.118 V at tt / ss / ff,
all of it M0's vds (no switch in series). M0's vdsat 0.086 / 0.090 / 0.078 V: saturated with
0.060 / 0.079 / 0.040 V to spare; the tightest corner is ff (cold: the pair's Vgs is largest).
The pair's vds 0.36 / 0.30 / 0.42 V (drain switches between it and x) against vdsat 0.06; the
loads are diodes in track (vds = vgs > vdsat). The spine's tail (XM0 W 2 under a series switch)
is in triode at ss (vds 0.115 V, vdsat 0.206 V), and so are its gate-grounded loads.

## Benches and what they show

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| wrong decisions (76: 64 half-LSB alternating, 4 full-scale recovery pairs, 2 each way; not held counts as wrong), noise off | 0 | 0 | 0 | 0 |
| the same with a 1.5 mV rms source in series with inp (seed 11) | 0 | 0 | 0 | 0 |
| recovery: half LSB right after +-0.32 V of the other sign | 4 of 4 | 4 of 4 | 4 of 4 | all |
| delay, slowest (ns), noise on | 1.31 | 1.80 | 0.99 | 2.5 |
| power (uW) | 42.6 | 35.3 | 50.8 | 60 |
| devices of XM0, XM1, XM2, XL1, XL2, XMB out of saturation | 0 | 0 | 0 | 0 (at ss) |
| noise (mV rms): the static case's sigma (95 % interval) | 1.02 (0.93-1.14) | 1.24 (1.12-1.37) | 0.75 (0.68-0.83) | 1.5 |
| noise (mV rms): noise.py's density(), .noise to (pi/2) f_p | 1.00 | 1.21 | 0.73 | |
| offset sigma / largest (mV), 30 draws seed 11 (tt_mm) | 6.58 / 15.2 | | | 13 / 39 |

(`lvf grade 3 --ref`, 6 min 45 s with two ngspice at once; the reset switch at 0.84 um. With it
at 0.42 um the delay, power and offset were within 5 % of these and the noise 0.81 / 0.94 / 0.63 mV.)

Planted cases the benches catch: a second stage without S7/S8 (stuck on one answer: 38 of 76
wrong at the end of the latch phase, the recovery pairs of one sign wrong); the template's minimum
pairs (M0 in triode at ss, vds 0.041 V; at ss the decisions come after the sampling instant); the
spine cell's tail and loads in triode at ss; the tail mirror four times narrower with its diode
(XMB 0.42, XM0 2.94: M0 in triode at tt and ff, at ss it sits at the edge, 0.166 against 0.163 V).

## Notes

- The noise source (TRRANDOM type 2, `.options seed`) steps four edge times after each period
  starts, just after the inputs' own edge (two to three edge times). A step at or just before the
  inputs' breakpoint stopped ngspice with "timestep too small" at that breakpoint (seed 11, at tt
  with 2 edge times and at ff with 1.5); at 4 edge times 20 runs over the three corners and seeds
  1-4, 11, 12 ran through. A source made by `noise.source()` with its default delay (2 edge times)
  put into the decisions bench meets the same failure.
- The RS latch's operating point is metastable (qa = qb = 0.65 V, both outputs at 0.96 V at tt
  and ff): the latch settles one way or the other in the first period. The decisions bench does
  not count that period; the offset bench's ramp looks for its first positive decision after it
  (`fcmp_offset.cir.j2`, the spine's deck with `td` on that measurement). Before, one draw of 30
  settled upward in the first latch phase and its ramp read -inf while its bisection read -9.7 mV.
  A stronger output inverter that puts both outputs high at the operating point was tried and
  dropped: its slow falling output made the first decision at ss invalid at the sampling instant.
- noise.py's hand density reads devices by the spine's names and returns nan on this cell; its
  `.noise` figures (above) do not depend on it.
