# Lab 2: the differential differencing preamp

You build the first stage of each slice of the 5-bit flash: the lead paper's differential
differencing preamplifier (`../shared/reference/000_9b35ba4dbd9d14ca.txt`, section 2.2 and Fig. 2,
lines 33-58; the brief, line 15). One pair compares `inp` with `refp`, the other `inn` with `refn`,
and their currents are summed in shared loads, so that

    outp - outn = A ((inp - inn) - (refp - refn))

Slice k of the flash takes `refp` from ladder tap k and `refn` from tap 32 - k (lab 1): its
threshold is (k - 16) LSB, and both pairs are balanced right at it. The inputs sit about
`vcm_in` (0.95 V); the outputs drive lab 3's comparator, whose input common mode is `vcm_cmp`
(0.70 V). The ladder sees your reference gates: 62 of them on its taps.

## Your task

`preamp.sch` (open it with `xschem preamp.sch`) holds the whole cell already, with the kit's
`nfet_01v8_lvt`, `pfet_01v8_lvt` and `res_high_po_0p69`:

- pair A: M1 (gate `inp`, drain `outn`) and M2 (gate `refp`, drain `outp`) on the tail TA;
- pair B: M5 (gate `inn`, drain `outp`) and M4 (gate `refn`, drain `outn`) on the tail TB;
- the loads: two poly resistors in series from `vdd` to each output;
- the bleed sources PP and PN (gate `vbp`) from `vdd` to each output;
- the equaliser SWN/SWP (gates `eq`, `eqb`), a transmission gate across the outputs, and the MOS
  capacitors CP and CN on them.

The bias comes from outside the slice (the benches build it): `vbn` is the gate of a
diode-connected `nfet_01v8_lvt` W 8 L 1 nf 2 that carries 35 uA, so a tail of the same size
carries about as much; `vbp` is set by a replica of your cell (every input at `vcm_in`) so that
its output common mode is `vcm_cmp`; `eq` is high (and `eqb` low) for the first 0.3 ns of each
track phase in the settling bench, and off in the others.

The cell simulates, but its input devices and loads are far too small for the rows below. Size
them, and whatever else you change. The budget behind each row is in `docs/milestone.md` (`lvf
budget` prints it); the limits are in `lvf spec`. Things to work out by hand first:

- the gain of a resistively loaded pair, gm R, and what it drops across R: with the output held at
  `vcm_cmp` only `vdd - vcm_cmp` is left (0.44 V at ss). Why do the bleed sources help the gain?
- the gm/Id your input devices reach at ss and 85 C, and the current the power row leaves you;
- the time constant of an output with the comparator's gate on it, and what is left of a
  full-scale step half a period later;
- the offset two pairs and two loads leave (Pelgrom: sigma(dVt) = 5.46 mV um / sqrt(W L) for one
  nfet_01v8_lvt), and the capacitance one reference gate puts on the ladder;
- the noise: gm, R and C set it; what does the power row leave? What would a larger C cost the
  settling, and what does the equaliser give back?

Keep the cell name `preamp`, its pins in their order (vdd vss inp inn refp refn outp outn vbn
vbp eq eqb) and the names of the pairs and tails (M1, M2, M4, M5, TA, TB). Use `nf` for fingers (W is
the total width), never `m`; L at least 0.35 um, W per finger at least 0.42 um. No ideal element
inside the cell.

## How it is graded

```sh
lvf grade 2                          # your work/lab2/preamp.sch at tt, ss, ff, 30 draws
lvf grade 2 --corners tt --mc 5      # a quicker look
lvf grade 2 --ref                    # the reference solution, for comparison
```

Each figure is printed beside its limit:

- **gain**: the DC slope of outp - outn at each tap's threshold, the smallest over the 31 taps
  (its second method: an AC gain at 1 MHz at the mid tap);
- **common mode**: the output common mode at each tap's threshold against `vcm_cmp`;
- **threshold**: with ideal references, the input at which outp - outn crosses zero, against
  (k - 16) LSB, at every tap (the table after the grade lists all 31);
- **settling**: four copies of your cell loaded by lab 3's comparator clocked at 200 MS/s; one
  steps from full scale to half an LSB of the other sign at the start of a track phase, both ways;
  its output at the latch instant against a copy that sat at half an LSB all along, referred to
  the input;
- **noise**: `.noise` of outp - outn with the comparator's load, integrated to 100 GHz (the
  comparator samples everything the preamp's pole lets through), over the gain;
- **offset**: a mismatch Monte Carlo on `tt_mm` at the mid tap, each draw by bisection and by the
  transfer curve: the sigma and the largest magnitude;
- **input capacitance** of a reference gate (a stretch row: the milestone's estimate). When it is
  larger than the estimate, the grade re-runs lab 1's settling bench on the reference ladder with
  your measured capacitance, and that row must still pass;
- **power** (your cell's own supply current, the bias outside it) and **headroom** at ss: the tails
  and pairs saturated at the end taps.

`lvf grade` exits 0 when every binding row passes, 1 when one misses, 2 on an error. Each run
leaves its decks beside their results in `build/lab2/work/run-NNNN/` (`ngspice -b bench.cir`
reruns one).

## Laying it out (after the grade passes)

The reference is laid out and signed off by `lvf signoff preamp` (`docs/lab2-layout.md`): both
pairs as cross-coupled quads over two rows with dummies, the loads in common centroid in one row of
poly-resistor bars between dummy bars. To sign off a layout of your own, draw cell `preamp` with
the schematic's pins and run

```sh
lvf signoff preamp --gds mine.gds
```

It runs Magic's and KLayout's DRC, the NPC check, LVS against the reference schematic, and the
project's matched-pair check: the schematic marks the pairs (`match=pa` on M1 and M2, `match=pb` on
M4 and M5, `match=load:a` / `match=load:b` on the two sides of the loads; `dummy=` on their
dummies), and the check finds their fingers and bars in your stream alone. A pair drawn as a plain
AABB pair is DRC- and LVS-clean and fails this check. Then gain, threshold accuracy (taps 1, 16,
31) and systematic offset are re-run on your layout extracted at each corner, beside the
schematic's.
