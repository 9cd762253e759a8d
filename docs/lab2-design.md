# Lab 2: the differential differencing preamp, its design

The reference solution of lab 2 (`lvf/blocks/preamp/preamp.sch`, subckt `preamp`, pins
`vdd vss inp inn refp refn outp outn vbn vbp`): the lead paper's differential differencing
preamplifier (`../shared/reference/000_9b35ba4dbd9d14ca.txt`, section 2.2 and Fig. 2, lines 33-58;
the brief, line 15). Its rows are read from `lvf spec` (`pre_gain`, `pre_vcm`, `pre_thr`,
`pre_settle`, `pre_noise`, `pre_offset_sigma`, `pre_offset_worst`, `pre_cin` (stretch),
`pre_power`, `pre_sat`); their limits come from `lvf/budget.py` (`derived()`); the benches are
`lvf/blocks/preamp/benches.py`, the tests `tests/test_preamp.py`. Figures below are from
`lvf grade 2 --ref --mc 30 --seed 11` unless marked *hand*.

## Topology

Pair A, M1 (gate `inp`) and M2 (gate `refp`), on the tail TA; pair B, M5 (gate `inn`) and M4
(gate `refn`), on the tail TB. `outn` collects M1 and M4, `outp` collects M2 and M5, so

    outp - outn = gm R ((inp - inn) - (refp - refn))

At slice k's threshold `inp = refp` and `inn = refn`: both pairs are balanced, each on its own
common mode (0.80 V and 1.10 V at the end taps), and the outputs are equal whatever the two tails
carry. The threshold is exact by symmetry with nominal devices: the threshold row (at most
0.025 LSB) measures 1e-12 LSB at all 31 taps and fails, by 2 LSB and more, a cell with its
reference pairs crossed (`tests/test_preamp.py`). Only mismatch moves it: the offset rows.

**Loads and the bleed sources.** A resistively loaded pair has a gain gm R = (gm/Id) x (drop
across R) / 2. Held at `vcm_cmp` (0.70 V, the comparator's input common mode) the outputs leave
`vdd - vcm_cmp` for the drop: 0.5 V at tt, 0.44 V at ss. The input devices reach gm/Id 17 at ss
and 85 C at most at the current the power row leaves (*hand*, measured per width at 15 uA: W 4 L
0.35 14.2, W 8 16.9, W 12 18.1, W 20 19.3), and the devices' and the bleed sources' output
conductance take another 15-20 % (*measured*: at W 8 L 0.35, 2 gds + gds,p = 13.6 uS beside
1/R = 55 uS). A plain resistive load would give 0.22 x 17 x 0.85 = 3.2 at ss, below the gain
row's 4. The PMOS bleed sources PP and PN (W 4 L 1, gate `vbp`) carry part of the pairs' current,
so R is larger than the drop alone allows: the gain is gm R and no longer tied to the supply left
above `vcm_cmp`. `vbp` comes from the replica bias (a copy of the cell with every input at
`vcm_in`, its output common mode at `vcm_cmp`, found by a sweep of `vbp`: the converter's shared bias,
outside the slice, built by the benches); the bleed carries 5 uA a side at ff and 14 uA at ss.

The loads are two `res_high_po_0p69` L 21 in series a side (21.4 kohm, 390 ohm of head in each),
which the ladder's and the layout's poly-resistor primitive will share; a resistor matches to
0.0317 / sqrt(W L) = 0.83 % (the kit's model), under the budget's 1.5 %.

**The equaliser and the output capacitors.** A transmission gate SWN/SWP (W 4 / W 8, L 0.35)
shorts `outp` to `outn` for the first 0.3 ns of each track phase (`eq` high, `eqb` low: a pulse of
the converter's clock generator, outside the slice like the bias; the benches without a clock
hold it off), and two MOS capacitors CP/CN (nfet_01v8_lvt W 4 L 0.6, about 20 fF) load the
outputs. The noise the comparator samples falls as the outputs slow down (below); without the
equaliser a slower output could not settle from a full-scale input in the track phase, with it the
last sample (and the comparator's kickback at the start of the track phase, which differs with its
last decision) is erased, and what is left to settle is the small new input. This is the
topology change the sizing attempts below called for; the paper's Fig. 2 has no clock.

**Sizes**: M1, M2, M4, M5 W 12 L 0.35 nf 2; TA, TB W 8 L 1 nf 2 (the bias diode's size, 35 uA
in it); PP, PN W 4 L 1; loads 2 x `res_high_po_0p69` L 21 a side; SWN W 4, SWP W 8 (L 0.35);
CP, CN W 4 L 0.6.

## Figures (30 draws, seed 11)

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| pre_gain (smallest over 31 taps) | >= 4 | 5.16 | 4.44 | 5.87 |
| pre_vcm (largest, tap 1) | <= 25 mV | 6.2 | 8.6 | 4.6 |
| pre_thr | <= 0.025 LSB | 1e-8 | 1e-12 | 1e-9 |
| pre_settle | <= 0.125 LSB | 0.061 | 0.109 | 0.026 |
| pre_noise | <= 0.4 mV | 0.299 | 0.362 | 0.233 |
| pre_offset_sigma (tt_mm) | <= 7.9 mV | 5.99 | | |
| pre_offset_worst (tt_mm) | <= 23.7 mV | 11.8 | | |
| pre_cin (stretch) | <= 12.2 fF | 25.5 | 23.8 | 27.4 |
| pre_power | <= 87.1 uW | 80.2 | 76.4 | 83.4 |
| pre_sat | 0 at ss | | 0 | |

The bandwidth with the comparator's load and CP/CN is 174-178 MHz (295-301 MHz without CP/CN;
755 MHz with no load at all: the comparator's input pair, W 8 L 0.35, is about two thirds of the
35 fF each output had before CP/CN).

**The input capacitance** of a reference gate is 24-27 fF, twice the milestone's 12.2 fF (W 12 L
0.35 against W 4 L 0.5). As the issue asks, the grade then re-runs lab 1's settling bench on the
reference ladder with 62 of the measured gates (1.70 pF): 0.0088 / 0.0098 / 0.0081 LSB at tt /
ss / ff against 0.02. The kickback, which gates nothing, scales with it (eq. 1's alpha 0.36 ->
0.82 at 90 MHz).

**Settling** is read with lab 3's comparator as the load and clocked. Before the equaliser
(attempt 4 below), without the comparator (15 fF caps in its place) the residue at tt was 5.1 mV
at the output, with it 12.9 mV: the rest was the comparator's kickback at the start of the track
phase, which differs with its last decision. With the equaliser the residue is what the outputs
have not recovered of the new half-LSB input since the switch opened (the steady copy too is 5-8 %
short of the DC gain at the latch instant), and what the switch leaves of the old one.

## The noise row: how it was met

The first four sizings had no equaliser and no output capacitors, and missed `pre_noise` (0.4 mV,
the budget's `PREAMP_NOISE_MV`) at ss while passing at tt and ff.

*Analysis.* The preamp's thermal noise referred to its input is about 4 kT gamma / (gm tau) from
the pairs (plus the loads' and the bleed sources' share), with tau the output time constant: the
comparator samples everything the preamp's pole lets through. At ss and 85 C, gm = 0.33 mS a
device at the current the power row allows (83.4 of 87.1 uW at ff, where the supply is highest),
and tau = 0.53 ns, which the settling row (0.122 of 0.125 LSB in attempt 4) did not let grow.
Getting 0.478 -> 0.4 mV needed gm tau 1.43 times larger: 1.43 times the current (about 120 uW,
over the row), or a larger gm/Id, which saturates at about 19 at 85 C (W 20 L 0.35: +6 % gm,
-3 % noise), or a slower output, which fails the settling row unless the history is erased.
Flicker noise is not the cause: from 1 kHz or from 10 MHz the integral differs by 1 %.

*Attempts* (each at ss, with the comparator's load):

| attempt | inputs | loads | bias | equaliser, CP/CN | noise | settle | gain | power at ff |
|---|---|---|---|---|---|---|---|---|
| 1 | W 8 L 0.35 | 2 x L 25 | 33 uA | none | 0.520 mV | 0.132 LSB | 4.49 | 78.4 uW |
| 2 | W 8 L 0.35 | 2 x L 23 | 36 uA | none | 0.529 mV | 0.096 LSB | 4.39 | 85.5 uW |
| 3 | W 12 L 0.35 | 2 x L 25 | 33 uA | none | 0.469 mV | 0.152 LSB | 4.73 | 78.7 uW |
| 4 | W 12 L 0.35 | 2 x L 21 | 35 uA | none | 0.478 mV | 0.122 LSB | 4.44 | 83.4 uW |
| 5 (the reference) | W 12 L 0.35 | 2 x L 21 | 35 uA | 0.3 ns, 20 fF | 0.362 mV | 0.109 LSB | 4.44 | 83.4 uW |

(Attempts 1-3 were run with the drain areas of W 8. Before attempt 5, an ideal switch and ideal
capacitors of 0, 10 and 20 fF on attempt 4 gave 0.478, 0.418 and 0.377 mV with residues of 0.010,
0.013 and 0.016 LSB; the real transmission gate equalises less in 0.3 ns, hence 0.109 LSB.)
