# Tool and device facts measured by this project

Measured on this machine (ngspice-45, xschem 3.4.7, Magic 8.3.629, netgen 1.5.321, KLayout 0.30.8,
sky130A). They add to `../shared/notes/toolchain-facts.md`; the code that leans on each says so.

## ngspice and the kit's resistors

- `sky130_fd_pr__res_high_po_5p73 ... L=0.6 mult=2 m=2` (xschem's netlist line) simulates as one
  resistor, not two in parallel, when the model library is read before the instances: ngspice
  passes `m=` into the nested `sky130_fd_pr__res_high_po` only if that subcircuit is called with
  `m=` somewhere in the deck. The ladder's benches add an instance with both ends on ground
  (`lad_common.cir.j2`), outside the block, so that `m=` works as xschem means it; tests fail
  without it.
- The model's head resistance is 72.8 ohm a resistor, where the symbol's formula
  `(70.11 + 323.29 L / 5.73) / mult` has 70.11: two 5.73 x 0.60 um in parallel are 52.0 ohm by the
  formula and 53.4 ohm in simulation (+2.7 %); 5.73 x 5.73 um is 397.3 against 393.4 ohm.
- The `tt_mm` section's resistor mismatch gives 1.09 % for such a segment, where the kit's
  documented 3.55 %·um/sqrt(WL) gives 1.44 % (the model: 2.06 %·um on the body plus a head term).
- The string's resistance moves with temperature: 1.71 kohm at tt, a little more at ss (85 C)
  and less at ff (-40 C); the ladder's power at ff (1.26 V) is 0.239 mW.

## xschem

- Only the last `--tcl` option takes effect: two of them silently comment the `.subckt` line out,
  so `set lvs_netlist 1; set undo_type memory` go into one.
- It exits 0 on a garbage file, on a missing symbol (it writes `* R2 - name IS MISSING !!!!`) and on
  a schematic without pins (`.subckt name` with no ports): `lvf/xschem.py` checks all three.
- It writes `~/.xschem` into an empty HOME and exits 1 when HOME is a file or missing; the project
  points HOME at a folder inside the run folder. A netlist takes 0.04-0.07 s.

## Devices (for the budget, docs/milestone.md)

- `nfet_01v8_lvt` W 4 L 0.35, Vds 0.4 V, 20 uA (5 uA/um): Vgs 0.63 V at tt 27 C, 0.645 V at ss
  85 C, 0.63 V at ff -40 C; gm/Id about 15-16 /V there.

## The comparator's benches

- At +-8 LSB the spine comparator decides in 0.25 ns (tt) against 0.42 ns at +-1/2 LSB: the
  decisions bench mixes both so that the slowest delay stands apart from the fastest.
- Planted sizes just past the comparator's rows (seed 11, 5 draws): XMR 0.75 um gives 61.6 uW at
  ff; XM2 +4 % gives 2.5 mV of systematic offset (+3 %: 1.9 mV); the latch pair at 0.75 um a
  finger gives a sigma of 13.8 mV; the input pair at W 0.8 um a largest offset of 39.5 mV
  (0.84 um: 38.4 mV).

## ngspice's setseed (measured with ngspice-45, `setseed N`, then `echo $rndseed` and `sgauss(0)`)

- Taken as given: 1 to 2147483647 (2**31-1); `+5` and `007` read as 5 and 7.
- Refused with `Warning: Cannot use N as seed!` / `Command 'setseed N' ignored.`: 0, -1, 2147483648
  to 4294967296 (2**31 to 2**32), `0x10`, `abc`, 99999999999999999999. The run goes on with exit 0.
- Wrapped modulo 2**32 without a word: 4294967297 runs as seed 1, 6442450943 as 2147483647,
  9999999999 as 1410065407 (same draws as that seed).
- `1e3` and `1.5` pass without a word, `$rndseed` then reads 1 (it seems to read the digits before
  the first other character). lvf only writes whole numbers.
- After a refusal a trivial deck draws as seed 1, but the comparator's `mc_source` loop drew
  another sample on each of two runs with seed -1: a refused seed is not reproducible.
- So `lvf.sim.check_seed` takes 1 .. 2147483647 only (`--seed` of `signoff` and `grade`; `budget`,
  numpy only, refuses negatives), and each Monte Carlo run reads its log for the refusal.

## The comparator's layout and extraction (issue 10)

- ngspice resolves a relative `.include` of the kit's model library against the folder of a netlist
  the deck included: with a file named `all.spice` beside the device netlist, a deck reading
  `.lib .../sky130.lib.spice tt` opened that file instead of the kit's own (`strace` shows
  `<netlist folder>/./all.spice`), warned "redefinition of .subckt comparator" and simulated the
  wrong circuit. Keep a device netlist out of folders holding other `.spice` files of kit names.
- Magic R+C extraction of the comparator: 3177 resistors, 2478 of them on vss and vdd (rails, vias,
  drops); the decisions bench ran 290 s on it against 27 s on the C-only netlist. `extresist
  ignore vss` and `extresist ignore vdd` before `extresist all` keep the rails' capacitance and
  drop their resistance: 699 resistors, 52 s, power within 1 % and the same decisions.
- KLayout's mr deck flags two via1 cuts that overlap (their union is longer than 0.15 um: via.1a_b);
  Magic does not. The router draws one via where two stubs of a net land closer than a via pitch.
- Two p islands in one row closer than 1.27 um must share one n-well (nwell.2a, and hvi.5 fires with
  it); the router merges them.
- C-only extraction of the generated comparator at tt: the extracted/estimate capacitance ratios of
  its nets lie between 1.4 and 2.2 with met3 columns 0.93 um apart; at 0.63 um (the met3 rule plus
  a via pad) ck3 reached 2.53, over pexcheck's 2.5 bound: lateral met3 coupling dominates a long column.

## ngspice's solver (measured 2026-12-17)

- ngspice 45 as installed prints "Using SPARSE 1.3 as Direct Linear Solver" unless the deck says
  `.options klu`. With KLU, one level of the static noise case (201 periods, 50 ps max step) ran
  in 49 s against 70 s with SPARSE on the extracted comparator (R and C, 699 resistors), and in
  15.8 s against 16.4 s on the schematic; both solvers took the same 23578 time points, and the
  outputs differed by at most 0.24 mV (clock 3 nV). But on another extraction of the same layout
  (Magic wrote the parasitics in another order) KLU stalled in the systematic-offset transient at
  ff: one tiny time step after another, over 35 min of CPU for 6 of 11 transients, where SPARSE
  ran two bisection steps and the ramp in 69 s. KLU also refuses `noise` ("Noise simulation is not
  (yet) supported with 'option KLU'"). The benches keep SPARSE; `lvf.sim.run` writes a deck as it is.
- The sign-off's steps share the cores through `lvf.procs.limit(jobs)`: a thread per step, at
  most `jobs` tools at once. On 2 cores the three-corner sign-off (5 draws) went from 1159 s
  (a pool of 2 workers, each corner's benches in series, another job on the other cores) to
  662 s, with the static noise case left out where the extracted view already decides wrong.

## ngspice and xschem, measured while building lab 2 (2026-12-17)

- A DC sweep of a deck that also holds lab 3's comparator (an RS latch: two stable states) ran
  dynamic gmin stepping at every point: 31 sweeps of 400 points took 274 s, 9.8 s without the
  comparator. The preamp's DC bench has no load (DC does not see the comparator's gates); the
  noise and settling benches, which need it, solve one operating point.
- An ideal loop (a B source with max/min clamps, gain 30-1000) inside a DC sweep or a transient
  made ngspice crawl; the preamp's replica bias is solved once per corner (pre_bias.cir.j2, a
  linear E source) and held by a source in the other benches.
- After `op` and two `ac` analyses, `noise` names its plots noise2 (densities) and noise3
  (integrated), not noise1/noise2: read the integrated plot right after `noise` (it is current)
  and `setplot previous` for the densities.
- A one-point `ac lin 1 f f` makes each vector a scalar: `$&g` echoes it; `g[0]` is an error
  ("indexing a scalar").
- `noise v(outp, outn) ...` (a space after the comma) runs no noise analysis; `v(outp,outn)` does.
- xschem exits 10 (netlist written, but an error) when an input pin's net drives nothing but
  gates and the pin is renamed or removed; `lvf grade` reports it in one line.
- gm/Id of nfet_01v8_lvt at 15-20 uA, gate at 0.95 V, drain at 0.7 V (ngspice, the kit's models):
  W 4/8/12/20 at L 0.35: 15.4/18.6/20.1/21.7 at tt 27 C, 14.2/16.9/18.1/19.3 at ss 85 C,
  17.5/21.2/23.0/24.8 at ff -40 C; at L 0.5 about 1.5 lower.

## KLayout's netlist extraction for the matched-pair check (measured 2026-12-17, KLayout 0.30.8)

- `klayout.db.LayoutToNetlist` with `DeviceExtractorMOS4Transistor` on the sky130 layers (gate =
  diff & poly & nsdm/psdm, S/D = diff & nsdm/psdm - poly) and no `combine_devices` gives one
  device per finger: 82 on the comparator (its 41 devices' fingers). `Device.trans.disp` is the
  gate's centre in um; the MOS4 extractor's W and L parameters are in um.
- The bulk terminal must be on a layer that is part of the connectivity (`connect(layer)`), even
  an empty one, or `extract_netlist` stops: "Terminal 'B' ... isn't connected".
- `probe_net(layer, DPoint)` on the S/D layer 50 nm beside a gate gives the strip's net, named by
  the labels (text layers connected to their metal); removing one gate strip merges its two S/D
  strips into one net.

## The precision poly resistor and the preamp's layout (measured 2026-12-17)

- Magic 8.3 (sky130A.tech) reads a res_high_po from GDS as `xhrpoly` = rpm & poly-resistor marker
  (66/13) & poly & psdm & npc, less its terminals: the terminal `xpc` is (rpm & poly) outside the
  marker, grown 0.08 um back into it. It extracts `sky130_fd_pr__res_high_po_0p69 l=21` (the model by
  the width, `l=l+0.16`) for a bar whose marker is 21 um long: the marker's length is the schematic's
  L. Its drc(full) wants each terminal 2.16 um long past the body (`licon.1c + li.5`), the li1 over
  the slot 0.35 um wide (`licon.1b + 2 * li.5`).
- Two bars 0.42 um apart, each with its own npc and psdm (poly + 0.1 / + 0.125 um), fail the KLayout
  deck's `npc.2` and `psdm.1` (spacings 0.27 / 0.38 um) and pass Magic (which derives its implants):
  one npc and one psdm over the whole row pass both.
- netgen (the kit's setup) merges resistors in series and in parallel before comparing: the preamp's
  20 devices compare as 17 (RP1 + RP2, RN1 + RN2, the four dummies across vss), so LVS alone would
  not see one bar of a series pair drawn at another length; the test reads the extracted bars.
- KLayout `LayoutToNetlist` on a hierarchical stream puts a subcell's devices in the subcell's
  circuit, not the top's: the matched-pair check flattens the top cell first (`Cell.flatten(True)`).
- ngspice's `op` on the replica bias with an ideal loop (E source, gain 1000) on the preamp's
  extracted netlist at ss converged to vbp = -25.5 V with the common mode 26 mV low: a false solution
  of the loop's equations. A DC sweep of vbp (0 to vdd in 5 mV steps, 228 points) and `meas ... when`
  the common mode crosses vcm_cmp give the schematic's vbp within 0.2 mV and the extracted one
  without trouble.
