# lvf — a teaching and sign-off kit for a foreground-calibrated flash ADC on SKY130

lvf rebuilds the lead paper's self-calibrated flash converter (Zhang et al., *A 2-GS/s 6-bit
self-calibrated flash ADC*) at 1.2 V on the SKY130 open PDK with `nfet_01v8_lvt` /
`pfet_01v8_lvt` (L ≥ 0.35 µm), as labs that students build, grade and sign off. Built so far:
labs 1 (the reference ladder) and 3 (the full two-stage comparator with RS latch), and the
comparator carried through the whole chain: xschem schematic, benches over corners and
mismatch, a `klayout.db` layout generated from the project's own device primitives, Magic and
KLayout DRC, netgen LVS, Magic parasitic extraction at each corner's RC style and the benches
again on the extracted netlist, each step failing on a miss. Later labs add blocks to the same
chain; `lvf unmet` lists what is not built or not met yet.

## The two commands

```sh
make demo     # sets up .venv and signs off the comparator: lvf signoff comparator
make test     # sets up, prints the budget, grades lab 1, runs the tests (pytest: they grade labs 2
              # and 3, reference and template, and sign off the comparator at tt, ss and ff, and
              # print those tables at the end), then prints the unmet list those runs leave; CI runs this
```

Both need the SKY130 kit and magic 8.3, netgen, ngspice 45, xschem and klayout on `PATH`;
`.ci/run` installs the tools from Debian if they are missing. A test that cannot find the kit
fails with `nokit`.

## Running lvf

- **On your PATH.** `make demo` (or `make setup`) installs `lvf` into `.venv/bin`; run
  `source .venv/bin/activate`, or `export PATH="$PWD/.venv/bin:$PATH"`, and `lvf` works from
  any folder (it writes its runs under `build/` of the folder you are in, and `lvf open` into
  `work/`).
- **The kit.** One rule, with and without make: `PDK_ROOT` names the folder holding the kit
  (default `/opt/pdk` when unset), `PDK` the kit (default `sky130A`).
- **Run folders.** Every run gets a folder of its own: `build/<cell>/run-NNNN/` for a sign-off,
  `build/labN/ref/run-NNNN/` or `build/labN/work/run-NNNN/` for a grade, with `latest` pointing
  at the newest. Two runs started together never share one, and no run overwrites an earlier
  run's files, so a deck you edited by hand stays as you left it. Each run folder holds every
  bench's deck, `.spiceinit`, log and raw file (`cd build/comparator/latest/decisions_pex_ss &&
  ngspice -b bench.cir` reruns one), `report.txt` (the table), `results.json` (the evidence `lvf unmet`
  reads), `datasheet.md` (command, source revision, seed, draws, corners, layout stream and its
  sha256, tool versions, date, verdict, each figure with its limit and margin) and, for a
  sign-off, `plots/` (the decisions waveform at the slowest corner, the offset histogram with its
  Gaussian fit, the layout). `make clean` removes `build/`. The comparator's datasheet from a
  30-draw run is committed as `docs/comparator/datasheet.md` with its plots.
- **Progress** goes to stderr, a line per finished step with the time and what remains;
  `--quiet` stops it. The table fits 120 columns; long figures and notes wrap.
- **Stopping.** Ctrl-C (SIGINT) or SIGTERM stops every ngspice, magic, netgen and klayout of
  the run, prints one line and exits 2.
- **Options.** `lvf signoff comparator|preamp [--gds FILE] [--corners tt,ss,ff] [--mc N] [--seed S]
  [--jobs N] [--build DIR] [--pex rc|c] [--fault NAME] [--quiet] [--json FILE]`;
  `lvf grade N [--ref] [--corners ...] [--mc M] [--seed S] [--work DIR] [--build DIR] [--quiet]
  [--json FILE]`; `lvf open N [--work DIR]`; `lvf budget [--seed S] [--seeds N] [--markdown]`;
  `lvf unmet [--build DIR]`; `lvf labs`; `lvf spec`. `lvf COMMAND --help` says what each does,
  with the bounds (for example the largest `--mc`) and the seeds ngspice accepts.
- **Exit codes.** 0 every binding figure met; 1 a figure missed its limit (a broken or empty
  layout is a miss too: its DRC and LVS fail, and they run before the long benches); 2 an error:
  bad input, a folder that cannot be written, a missing kit or tool, a simulation that failed
  (with its cause: a missing include, no model bin for a device's W/L, a timestep too small, ...),
  an interrupt.

## Labs

```sh
lvf labs                                    # the six labs, what each grades, ready or not yet
lvf open 1                                  # copies lab 1's task sheet and template into work/lab1
lvf grade 1                                 # grades work/lab1/ladder.sch at tt, ss, ff, 30 draws
lvf grade 1 --ref --corners tt --mc 5       # the reference solution, quickly
lvf open 2; lvf grade 2 --corners tt,ss,ff --mc 30 --seed 11   # lab 2, the preamp
lvf grade 3 --no-noise                      # lab 3 with its noise sources off: see why it fails
```

A lab is a folder `lvf/labs/labN/` with the student's task sheet (`README.md`) and xschem
template (`template/`); its block is a folder `lvf/blocks/<block>/` with the reference xschem
schematic, the benches (`benches.py` and `templates/`) and, later, the layout generator; the
block's rows are in the one spec table. `lvf open N` never overwrites an existing `work/labN`.
`lvf grade N` netlists the schematic with xschem (headless, the kit's symbols), refuses a
schematic that does not netlist or lacks a pin the benches need (one line, exit 2), runs the
benches at each corner and prints every figure beside its limit; exit 0 all met, 1 a miss (the
figures still to fix are named), 2 an error. Its run folder, `build/labN/work/run-NNNN/` (or
`ref/`), keeps the netlist, every deck, `results.json` and `datasheet.md`.

Lab 1 (`lvf/blocks/ladder/`) grades the ladder's total resistance, the thresholds' DNL and INL
at each corner and over the kit's resistor mismatch (the `tt_mm` models), the worst tap's error
at the latch instant after a full-scale step's kickback, and the references' power; it also
simulates the kickback beside the paper's eq. 1 and 2 for alpha from 0.01 to 100 (a table and
a PNG in the run folder; gates nothing). The template is the whole string at the symbol's
default size (12.6 kΩ); it fails until the student sizes it.

Lab 2 (`lvf/blocks/preamp/`, `docs/lab2-design.md`) is the paper's differential differencing
preamp (Fig. 2): two pairs (inp against refp, inn against refn) summed in shared poly-resistor
loads, with PMOS bleed sources that untie the gain from the 0.44-0.5 V left above the
comparator's input common mode, and an equaliser (a transmission gate across the outputs, pulsed
for the first 0.3 ns of each track phase) that lets MOS capacitors slow the outputs for less noise
and still settle. Its bias and clock come from outside the slice, built by the benches: a bias
diode for the tails (`vbn`), a replica of the cell whose output common mode a sweep of `vbp` puts
at `vcm_cmp` (`vbp`), and the equalise pulse (`eq`, `eqb`). The grade measures, at tt, ss and ff:
the gain at all 31 taps' thresholds (DC slope; an AC gain as its second method), the output
common mode there, every threshold against the ideal tap (the short form is the long form: 31 DC
sweeps take seconds), the residue at the latch instant after a full-scale step with lab 3's
comparator as the clocked load, the `.noise` of the output integrated past the preamp's pole over
the gain, the offset Monte Carlo (bisection and transfer curve), the input capacitance of a
reference gate (a stretch row at the milestone's estimate; when larger, lab 1's settling bench
re-runs on the reference ladder at the measured value and must pass), the power, and the
headroom of tails and pairs at the end taps at ss. The template has minimum pairs and short
loads: it misses gain, common mode, noise and offset.

Lab 3 (`lvf/blocks/comparator/`, `docs/lab3-design.md`, `docs/lab3-noise.md`) is the paper's
two-stage regenerative comparator with reset switches and an RS latch that drives the outputs,
drawn flat in xschem (41 lvt devices, two of them the dummies of the layout's common-centroid
rows). Its noise is the brief's way: `.noise` at the first stage's track-phase operating
point gives the input-referred density, integrated over the first stage's noise bandwidth
(pi/2 times its output pole); a seeded TRRANDOM source of that sigma, a new sample each period, is
on in every decision bench; the static case holds the input at five levels around zero for 200
decisions each and fits the fraction of ones by a Gaussian CDF: its sigma (with its 95 %
interval, beside the `.noise` estimate) is the `cmp_noise` row. With the noise off
(`lvf grade 3 --no-noise`) the static case sees no noise at the input and the row fails with
that reason. The grade also runs 76 decisions per corner (64 at ±½ LSB alternating and four
recoveries from full scale to ½ LSB of the other sign, both ways) with the noise on, the delay
(from the clock's rise until both outputs have switched: the later of the rising output's and the
falling output's half-supply crossing), the power, the offset Monte Carlo, and the headroom of every device in the
track phase (a table; the tails, input pairs and loads must be saturated at ss). The template has
both pairs at minimum size: it misses the noise row. The `decisions` and `cmp_noise` rows leave
the unmet list only once the extracted layout meets them too.

## The unmet list

`lvf unmet` computes the one unmet list; nothing in it is typed by hand. It holds every binding
row that no reference run of the current sources shows met at every corner and view the row
names (and, for a Monte Carlo row, with the draws it asks for), and every lab, block, view,
planted fault, command and option of the brief not built yet (`lvf/data/deliverables.csv`
names them with the brief's line). Evidence is the `results.json` a sign-off or grade of the
project's own sources leaves in its run folder; one from other sources (any change under
`lvf/`) is stale and does not count. CI prints the list after its runs.

## What `lvf` does

```sh
lvf --help
lvf signoff comparator                      # generated layout, corners tt,ss,ff, 5 Monte Carlo draws
lvf signoff comparator --gds mine.gds       # sign off your own layout of cell 'comparator'
lvf signoff comparator --mc 30 --seed 11    # a longer offset Monte Carlo
lvf signoff comparator --fault reset_open   # plant a layout fault and watch its gate fail
lvf signoff preamp                          # lab 2's preamp: layout, DRC, LVS, matched pairs, sch vs pex
lvf signoff preamp --fault cc_broken        # its input pairs broken into plain pairs: the matched-pair check fails
lvf spec                                    # the specification table, corners and conditions
lvf budget [--seed S] [--seeds N]           # the milestone's budget and its behavioural Monte Carlo
lvf unmet                                   # binding rows not met, deliverables not built
```

`lvf signoff comparator` prints one line per figure: step, corner, view (`sch` schematic,
`pex rc` extracted with R and C), value, limit (with the brief's figure beside a limit that
the brief does not give or that was revised) and PASS/FAIL/ERROR. Exit code 0: every binding
figure met; 1: a figure missed its limit; 2: an error (bad input, a missing kit or tool, a
simulation that failed or did not converge). Stretch rows print `INFO` and gate nothing.

Before the first release a binding row that is not met yet stands in the unmet list, which CI
prints; the sign-off test (`tests/test_signoff.py`) therefore takes the sign-off's exit 1 (a miss)
and fails on its exit 2 (an error). From the first release on a miss fails CI.

The sign-off gives every independent step (each corner's schematic and extracted benches, each
level of the static noise case, the Monte Carlo) a thread of its own, and lets `--jobs` tools run
at once (default: the cores the process may use, at most 4), so a corner waiting on its slow
extracted benches holds no core idle. The static noise case runs on a view only where that view
decides right: a comparator that already gets half-LSB decisions wrong would be counted for its
errors, not its noise, and its noise row says so ("not measured").

Each run leaves its deck beside its results under `build/comparator/run-NNNN/<step>_<view>_<corner>/`
(`bench.cir`, `.spiceinit`, log, raw file), so a bench can be rerun by hand with
`cd build/comparator/latest/decisions_pex_ss && ngspice -b bench.cir`.

## The comparator's sign-off

One comparator: lab 3's (`lvf/blocks/comparator/comparator.sch`). `lvf signoff comparator`
netlists it with xschem, generates its layout (or takes `--gds`), and runs in this order:

- **layout checks** — Magic `drc(full)`, KLayout's `sky130A_mr.drc` (FEOL, BEOL, off-grid), the
  project's NPC check, Magic extraction and netgen LVS against the schematic the benches simulate
  (device sizes and pins); a broken layout shows in seconds;
- **at each corner, the schematic and the netlist extracted at that corner's RC style**
  (`corners.csv`; R+C by default, the supply rails keeping their capacitance but not their wiring
  resistance), each with: the noise (`.noise` of that netlist sizes its seeded source; the static
  case's sigma is the `cmp_noise` row), the decisions with that noise on (64 at ±½ LSB alternating,
  four recoveries from full scale both ways, each decision held through the next track phase: the
  `decisions` row, with its recovery and sense lines), the delay until both outputs have switched
  (`fcmp_tcq`), the power (`fcmp_power`) and the systematic offset (`cmp_offset_sys`, no
  mismatch); the extracted line names the schematic's figure beside its own;
- **on the schematic** — the offset Monte Carlo on `tt_mm` (`fcmp_offset_sigma`,
  `fcmp_offset_worst`) and the headroom at ss (`fcmp_sat`).

Benches (`lvf/blocks/comparator/templates/*.cir.j2`, ngspice control scripts with placeholders
only; the machinery in `lvf/blocks/comparator/core.py`, lab 3's layer in `benches.py`, the noise
in `noise.py`): every figure is measured twice — `.meas` in ngspice and the raw waveform read in
Python (or a second method), and the tests hold the two together. The tests also read every
rendered deck back (`tests/deckcheck.py`, independent of the templates) and hold its models,
supply, temperature, clock, stimuli and load against the corner and conditions tables, and the
included netlist against the step: the schematic, or this run's extraction at the corner's RC
style.

## The preamp's sign-off

Lab 2's preamp (`lvf/blocks/preamp/preamp.sch`, `docs/lab2-layout.md`). `lvf signoff preamp`
netlists it, generates its layout (or takes `--gds`) and runs the same chain as the comparator's:
Magic `drc(full)`, the KLayout deck, the NPC check, the matched-pair check of the schematic's three
marked groups (the input pairs `pa` and `pb`, the loads `load` by sides), LVS with sizes and pins;
then at tt, ss and ff, on the schematic and on the netlist extracted at the corner's RC style: the
replica bias, the DC bench in its short form (taps 1, 16 and 31: `pre_gain` and `pre_thr`) and the
systematic offset at the mid tap (`pre_offset_sys`, bisection with the transfer curve beside it).
No Monte Carlo: the offset's is lab 2's grade. About 2 minutes on two cores. Its datasheet is
committed as `docs/preamp/signoff.md`.

## Specification as data

`lvf/data/spec.csv` holds every row: the brief's six binding rows and three stretch rows, and
the blocks' own rows (the ladder's; the comparator's delay, power, offsets, headroom, DRC, LVS,
NPC and area), each with the
brief's figure, the limit in force, the reason for a limit the brief does not give, kind,
corners and bench. `corners.csv` pairs each corner (models, supply, temperature) with the
wiring RC corner (Magic extraction style) of its re-simulation.

Every limit has one source, and the loader refuses a table that differs from it: a row with a
figure from the brief holds exactly that figure (no brief row is eased or revised), and every
other row's limit, sense and kind, and the whole corner table, are computed in `lvf/budget.py`
from the brief's figures, the conditions and the budget's named choices (the power split, the
delay share, the offset allocation, the floorplan, the supply tolerance and temperatures).
`lvf spec` prints each row's source. The tests read the brief's own text
(`../shared/reference/brief.txt`) and hold the brief's rows, senses, units, kinds and
conditions to it. `conditions.csv` holds the full scale (0.64 V differential, LSB 20 mV),
clock, common modes and load, each with its source and reason. `unmet.csv` is the one list of
binding rows not yet met; CI prints it on every run, and no release is cut while it holds a row.

Lab 1's milestone, `docs/milestone.md`, is the converter's budget from hand analysis: full scale
from the input pairs' headroom at ss, the ladder from the paper's kickback (eq. 1 and 2), the
preamp's gain, bandwidth, input capacitance and offset, the trim's step, range and averaging,
the comparator's noise, offset, delay and power, the split of the 6 mW, and the DNL, INL and
SNDR it leads to. Its table is `lvf/budget.py`'s output, and a test holds the page to it.
`lvf budget` prints the budget and a behavioural Monte Carlo of the whole converter over 30
seeds (`lvf/behav.py`: 31 thresholds with the budget's offsets, the paper's trim search with the
comparator's noise, DNL, INL and the SNDR of a coherent FFT near Nyquist and at a low frequency),
each figure beside its row. The brief's six rows are confirmed at the brief's figures; none is
eased.

## Layout and sign-off

- `lvf/layout/tech.py` — layers and rule values keyed by the kit's rule ids; µm become
  integer database units once, and off-grid values are refused.
- `lvf/layout/prims.py` — the project's own devices (nfet/pfet with fingers, a row of fingers
  of several devices sharing one diffusion, the precision poly resistor `res_high_po` of the kit's
  widths with a contact slot at each end, taps, contact and via stacks, pins on the pin datatype).
- `lvf/layout/rows.py` — the placement helper and router that the comparator and the preamp use
  (the trim DAC next): a floorplan of rows of diffusions whose fingers and strips the designer
  names, and rows of resistor bars whose heads' nets the designer names (common-centroid pairs with dummies by `common_centroid()`, mirror-symmetric rows by
  `mirrored()`, p islands with their own n-tap inside n rows, tap rails), held to the schematic's
  netlist (every device with its nf fingers, each finger between its drain and source, one
  finger width and length per diffusion, bulk at the well); every size comes from that netlist.
  Routing by construction: met1 stubs into the channels between rows (two facing rows share one,
  under the vertical constraints of the stubs), met2 segments on slots in the channels or over
  the rows, met3 columns between channels, drops straight onto a rail of the same net; a net and
  its mirror partner get mirrored columns and slots, a crossing pair alternates its order from
  channel to channel; every port a met3 pin, every other net a label.
- `lvf/blocks/comparator/layout.py` — the comparator's floorplan (`docs/lab3-layout.md`): input
  and latch pairs as cross-coupled quads over two rows with dummies, the stage-1 rows
  mirror-symmetric about the axis, the clock chain and the RS latch in rows of their own; its
  planted faults (`reset_open`, `short`, `open`, `poly_spacing`, `cc_broken`). LVS compares the
  layout with the schematic the benches simulate.
- `lvf/blocks/preamp/layout.py` — the preamp's floorplan (`docs/lab2-layout.md`): both input pairs
  as cross-coupled quads over two rows with dummies, mirror-symmetric about the axis; the load
  resistors in common centroid in one row of bars (P N | N P, each half between dummy bars); its
  planted fault `cc_broken` (both pairs as plain pairs).
- `lvf/layout/matching.py` — the project's check of matched pairs, which no kit deck does: the
  schematic marks a pair (`match=<pair>` on its two devices, or `match=<pair>:a` / `:b` on the
  devices of each side, `dummy=<pair>` on its dummies; the comparator marks its input pair XM1/XM2
  with XDI, the preamp its two input pairs and its loads), KLayout's netlist extraction finds every
  gate of the layout with its gate net and the nets of the strips beside it, and every resistor bar
  with the nets of its heads (by the layout's labels, nothing from the generator; a hierarchical
  stream is flattened first), and each pair must have its nf fingers a device, centroids that
  coincide (n |dc| under one grid step, so one finger moved by 5 nm fails), as many drains on the
  right, the same neighbours with A and B swapped, and a dummy at both ends of its rows. It is
  the sign-off's `matching` step (`cmp_match`); the brief's planted fault `cc_broken` (the input
  quad redrawn as a plain pair: all of XM1 in one row, all of XM2 in the other) is DRC- and
  LVS-clean and fails it alone. The latch quad (split around its switch, dummies only at its
  outer ends) is not marked yet: the check's dummy rule would refuse it.
- `lvf/signoff/` — Magic `drc(full)`, KLayout `sky130A_mr.drc` (FEOL, BEOL, off-grid), the
  project's NPC check, Magic extraction + netgen LVS (read from netgen's JSON report), Magic
  parasitic extraction (C, or R+C with a repair of extresist's capacitances) at each corner's
  RC style, and the re-simulation. `pexcheck.py` holds each extracted netlist to the wiring
  capacitance the layout implies (net by net, from KLayout connectivity and the kit's per-layer
  area and fringe figures, within 0.7-2.5x; the upper bound without a gate net's coupling to its
  own transistors' contacts, which the estimate has no term for): a netlist that lost its
  capacitors is an error, not a re-simulation that passes like the schematic.
- Each step empties its run folder first, so no file of an earlier run can stand in for this
  run's; a layout handed in with `--gds` may not lie inside `build/<cell>/`.
- `tech.py`'s rule values are checked against the kit's own decks (Magic's `drc(full)`
  statements, the mr and full KLayout decks) by `tech.kit_mismatches()`.

GDS, raw files, extraction output and logs are written under `build/` and never committed.

## Tests

`make test` (or `.venv/bin/python -m pytest tests`) runs: the spec table and its gates at
their edges; the benches with their independent checks; the primitives, extraction and LVS
runners; the comparator layout; the whole sign-off on a layout handed in with `--gds`; and the
planted faults, each a test that passes only when its gate fails:

| fault | made by | caught by |
|---|---|---|
| first stage's reset switch opened (XM7, XM7N not drawn) | layout generator (`reset_open`) | LVS, and the extracted re-simulation at ff (wrong decisions) |
| latch outputs x1-x2 bridged / the latch tail's net opened | layout generator (`short`, `open`) | LVS |
| poly spacing cut | layout generator (`poly_spacing`) | Magic and KLayout DRC (`poly.2`) |
| the input pair's common-centroid quad broken into a plain pair | layout generator (`cc_broken`) | the matched-pair check alone (`cmp_match`; DRC and LVS clean) |
| one XM1 finger moved by 5 nm (one of each device moved: passes) | the test's layout | the matched-pair check (centroids) |
| the preamp's input pairs broken into plain pairs | layout generator (`cc_broken`) | the matched-pair check alone (`pre_match`; DRC and LVS clean) |
| one preamp XM1 finger, or one load bar RP1, moved by 5 nm (one of each side: passes) | the test's layout | the matched-pair check (centroids) |
| the preamp's layout rewritten as a student's tools would (hierarchical, mirrored, moved) | the test's layout | the check passes it; the broken pairs written the same way fail |
| a W 2 % off, a pin label missing | the test's own netlist / layout | LVS (property error, unmatched pin) |
| bias replica XMR 0.42 → 0.70 µm (0.68 passes) | the test's netlist | `fcmp_power` at ff (60.5 µW, limit 60; 59.9 µW passes) |
| input device XM2 4 % wide (3 % passes) | the test's netlist | `cmp_offset_sys` (2.27 mV, limit 2; 1.71 mV passes) |
| input pair at W 0.70 µm, one finger (0.75 passes) | the test's netlist | `fcmp_offset_sigma` (13.2 mV, limit 13; 12.7 mV passes; 5 draws) |
| input pair at 0.42 µm and loads at 2.5 µm (3 µm passes) | the test's netlist | `fcmp_offset_worst` (39.5 mV, limit 39; 38.4 mV passes) |
| outputs swapped inside the cell (inverted comparator) | the test's netlist | decisions bench (all wrong) and the sense bench |
| tail in triode (XMB 0.42/1.5, XM0 2.94/1.5) | the test's netlist | the headroom bench at ss (`fcmp_sat`) |
| the second stage's reset switches removed | the test's netlist | the recovery pattern (hysteresis) |
| the first stage's reset switch at 0.42/0.6 µm | the test's netlist | the static case at ss (memory of the last decision) and the noise row ("not measurable") |
| the template's minimum pairs | lab 3's template | `lvf grade 3` (offset and noise rows) |
| every capacitor dropped from the extracted netlist | the test | the extraction step's capacitance check (ERROR) |
| lab 3: the noise sources off | `lvf grade 3 --no-noise` | the noise row ("noise off") |
| lab 1: tap t16 shorted to t17 | the test's netlist | the ladder's DNL row (the LVS half waits for the ladder's layout) |
| lab 2: the reference pairs crossed (refp and refn swapped inside) | the test's netlist | `pre_thr` (2 LSB and more off at every tap but 16) |
| lab 2: XM1 (inp) 10 % wide, no mismatch | the test's netlist | the offset bench: negative, ln(1.1) / (gm/Id) |
| lab 2: the template's minimum pairs and short loads | lab 2's template | `lvf grade 2` (gain, common mode, noise, offset) |
| an n-tap without a contact | the test's layout | Magic `drc(full)` only (`nwell.4`, `LU.3`; `drc(fast)` passes it) |
| a rule value one grid step off | the test's copy of `tech.RULES` | the check against the kit's decks |

Every gate has cases on both sides of its limit: every spec row just past and at its limit;
LVS widths at ±0.5 % (pass) and ±2 % (fail); device sizes at the kit minimum on grid (0.35 and
0.42 µm pass, 0.345 and 0.415 µm are refused); a spec row, sense, kind or corner moved without
its source is refused; a doubled overdrive or a wrong corner fails the deck check. The
command's exit code is tested too: 1 on a planted DRC miss, 2 when ngspice fails.

Test inputs the project writes itself are in `tests/cases/`; files taken from elsewhere would
go in `tests/fixtures/`.

## Packages

numpy, scipy, pytest, klayout (the `klayout.db` module from PyPI) and jinja2, as the brief
names them, and matplotlib, which the brief does not name, for the PNG plots (the kickback
beside the paper's eq. 1 and 2); all installed from PyPI into `.venv`. The labs' schematics are
xschem drawings with the kit's symbols, netlisted headless by xschem (`lvf/xschem.py`).
