# Lab 1: the differential reference ladder and tap kickback

You build the reference ladder of the 5-bit flash: one string of 32 equal segments of the kit's
`res_high_po` between `refp` and `refn`, with taps `t1`..`t31`. Slice k of the converter compares
its input against the pair of taps (t_k, t_32-k): the lead paper reads one ladder differentially
(`../shared/reference/000_9b35ba4dbd9d14ca.txt`, section 2.2, lines 33-58). With `refp - refn`
= 0.32 V, the 31 differential thresholds step by one LSB, 20 mV.

## Your task

`ladder.sch` (open it with `xschem ladder.sch`) holds the string already: 32 segments, the pins,
the taps. Every segment is still at the symbol's default size, so the string is 12.6 kohm. Size
the segments for the ladder resistance of the milestone's budget (`docs/milestone.md`, section
"Ladder and kickback"; `lvf budget` prints it): small enough that the kickback of the 62 preamp
gates on the taps settles within the track phase and that the paper's eq. 1 stays small, large
enough that the references' current fits the ladder's share of the 6 mW. The symbol shows each
segment's resistance, head resistance included; `mult` puts segments in parallel. Keep the cell
name `ladder`, its pins and their names.

## How it is graded

```sh
lvf grade 1                      # your work/lab1/ladder.sch at tt, ss, ff with 30 mismatch draws
lvf grade 1 --corners tt --mc 5  # a quicker look
lvf grade 1 --ref                # the reference solution, for comparison
```

Each figure is printed beside its limit (`lvf spec` lists them with their sources):
the ladder's total resistance; the thresholds' DNL and INL at each corner; the largest DNL and
INL over the kit's resistor mismatch (the `tt_mm` models); the worst tap's error at the latch
instant after a full-scale input step kicks charge into the taps; the power the references
draw. The kickback is also simulated beside the paper's eq. 1 (single-ended drive) and eq. 2
(differential drive) for alpha = pi f R C from 0.01 to 100, as a table and a plot in the run
folder; that comparison is printed and gates nothing.

Every run leaves its netlist, its decks and its results under `build/lab1/work/`, so you can
rerun any bench with `ngspice -b bench.cir` in its folder.
