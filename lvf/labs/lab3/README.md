# Lab 3: the two-stage regenerative comparator with reset switches and an RS latch

You build the comparator of each slice of the 5-bit flash: the lead paper's two regenerative stages
with their reset switches and an RS latch (`../shared/reference/000_9b35ba4dbd9d14ca.txt`,
section 2.4, lines 89-97). Its input is the preamp's output (lab 2): a differential signal about
the common mode `vcm_cmp` (0.70 V). The clock is 200 MHz: clk low is the track phase, clk high
the latch phase. `outp` must be high for inp > inn, and it must hold each decision, through the
next track phase, until the next latch phase decides again (the encoder reads it there).

## Your task

`comparator.sch` (open it with `xschem comparator.sch`) holds the whole cell already, flat, with
the kit's `nfet_01v8_lvt` and `pfet_01v8_lvt`:

- a bias (MR, MB) and a delayed clock made from clk (D1 to D3: ck1, ck2, ck3);
- stage 1, the paper's Fig. 5: the input pair M1/M2 on the tail source M0, the loads L1/L2, the
  reset switch M7/M7N that shorts x1 and x2 in track, and the latch M4/M5 with its switch M6;
- stage 2, Fig. 6: two cross-coupled CMOS inverters (S3/S5, S4/S6) driven by S1/S2 from x1/x2,
  with the reset switches S7/S8;
- the RS latch (two NOR gates) and the output inverters.

The cell simulates and, at tt, decides; but the input pair M1/M2 and the latch pair M4/M5 are at
the kit's minimum size (W 0.42 um, L 0.35 um). Size them, and whatever else you change, for the
rows below. The budget behind each row is in `docs/milestone.md` (`lvf budget` prints it); the
limits are in `lvf spec`. Things to work out by hand before you simulate:

- the input pair's gm and the gain that stage 1 gives before it regenerates: the noise and the
  latch pair's offset are divided by it;
- the offset the pair leaves (Pelgrom: sigma(dVt) = 5.46 mV um / sqrt(W L) for one nfet_01v8_lvt);
- the pair's Vgs at `vcm_cmp`: what is left for the tail M0 must keep it saturated at ss (and tt
  and ff); a minimum pair needs a larger Vgs.

Keep the cell name `comparator`, its pins in their order (vdd vss clk clkb inp inn outp outn) and
the device names. Use `nf` for fingers (W is the total width), never `m` or `mult`; L at least
0.35 um, W per finger at least 0.42 um, sizes on the 5 nm grid. No ideal element inside the cell.

## How it is graded

```sh
lvf grade 3                          # your work/lab3/comparator.sch at tt, ss, ff, 30 draws
lvf grade 3 --corners tt --mc 5      # a quicker look
lvf grade 3 --ref                    # the reference solution, for comparison
```

Each figure is printed beside its limit:

- **decisions**: at each corner, 64 half-LSB decisions alternating in sign, then full-scale inputs
  (+-0.32 V) each followed by half an LSB of the other sign (overdrive recovery, both ways), with
  your comparator's own noise (from `.noise`, below) in series with inp; a decision counts as wrong when the
  outputs are wrong at the end of the latch phase or do not hold it through the next track phase;
- **delay**: clock edge to the RS latch's output, the slowest decision, at most half the period;
- **power** at each corner;
- **offset**: a mismatch Monte Carlo on the kit's `tt_mm` models, each draw by bisection and by
  a slow ramp: the sigma and the largest magnitude;
- **headroom**: the operating point in the track phase at ss, every device's vgs, vds and vdsat;
  the tail, input and load devices must be saturated (vds > vdsat);
- **noise**: the input-referred density from `.noise` at the track-phase operating point,
  integrated over the first stage's noise bandwidth, sizes a seeded noise source in series with
  inp (a new sample each period); the static case holds the input at five levels around zero for
  200 decisions each and fits the fraction of ones by a Gaussian: that sigma, with its 95 %
  interval, is the figure. `lvf grade 3 --no-noise` runs the benches with the source off: at zero
  input every decision then comes out the same, the static case sees no noise, and the row fails
  and says why. A comparator that remembers its last decision (a reset too weak at ss, say)
  narrows the static case's curve away from the injected noise: the row fails at that corner and
  says so.

A second stage without its reset switches keeps its last decision (hysteresis): the recovery
pattern catches it. Every run leaves its netlist, its decks and its results under
`build/lab3/work/run-NNNN/` (`latest` is the newest), so you can rerun any bench with `ngspice -b bench.cir` in its folder.
