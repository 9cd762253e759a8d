# Lab 3's comparator: its layout and sign-off

The layout of the full comparator (`lvf/blocks/comparator/comparator.sch`, 41 devices) is generated
by `lvf/blocks/comparator/layout.py` with the project's row placer and router (`lvf/layout/rows.py`)
from the project's own primitives (`lvf/layout/prims.py`); every size comes from the schematic's
xschem netlist, and LVS compares the layout with that netlist. `lvf signoff comparator` runs the
chain (README, "The comparator's sign-off"). Figures on this page are from the runs named beside
them; the sign-off table of a 30-draw run is `docs/comparator/datasheet.md`.

## Floorplan

Bottom to top, x = 0 the axis (`floorplan()` in layout.py):

| row | kind | content | why there |
|---|---|---|---|
| T0 | p-tap rail | vss | |
| N1 | n, XMR as a p island | XMB, XM0 (8 fingers), XMB | bias: ta and nbias are quiet, far from x1/x2 |
| N2, N3 | n | input pair, cross-coupled quad: dummy, M1 M1, M2 M2, dummy over dummy, M2 M2, M1 M1, dummy | common centroid in x and y; gates face each other (one channel for inp/inn) |
| C | n with p islands | the clock chain D1, D2, D3 (n and p side by side) | an asymmetric block: its own channels, a rail above it |
| T1 | p-tap rail | vss | shields the chain's channels from the stage-1 channels above |
| N4 | n | M3A, latch quad half, M6, latch quad half, M3B | drain switches next to the latch; M6 on the axis |
| N5 | n | latch quad halves around M7N | the quad's other row, gates facing N4's; the halves keep one x in both rows |
| T2 | p-tap rail | vss | between the n and p halves of stage 1: x1/x2 hop across it |
| P1 | p | L1, L3, M7, L4, L2 | loads, pg ties and the p reset switch; drains face T2 |
| P2 | p | S1 S1 S3 S3, S9 S9, S4 S4 S2 S2 | stage 2's p side; its gates (x1, x2) face P1's |
| T3 | n-tap rail | vdd | stage 2's outputs ya/yb hop across it |
| L1 | n | S5 S7, RN1, RN2 and their mirror images | stage 2's n side and the RS latch's nMOS |
| L2 | n with p islands | RP1 RP2 and RP3 RP4 | the RS latch's series pMOS, gates facing L1's |
| T4 | p-tap rail | vss | |

The input pair and the latch pair are cross-coupled quads over two rows with a dummy finger at
each end of each row (XDI, XDL: drain = source = the pair's source, gate at vss; devices of the
schematic, so LVS counts them): each device has one unit of two fingers in each row, on opposite
sides, so both devices share one centroid and the mirror about the axis maps one device onto the
other. The stage-1 rows (N2 to P2) are mirror-symmetric about the axis with the devices and nets
of each pair swapped (tested on the placed diffusions and the drawn gates).

Routing (rows.py): met1 stubs into the channel beside each row (two facing rows share one channel,
the stubs' vertical constraints ordering the slots), met2 segments on slots in the channel or over
the row's own diffusions, met3 columns from channel to channel, met1 straight onto a rail of the
same net. For the offset, what touches x1 and x2 is kept symmetric: a pair's columns at -x and x,
a net that is its own mirror image on the axis or on both sides of it (both columns as tall), each
pair of mirrored segments on one slot; where x1 and x2 must cross (the latch quad's gates and one
of its S/D channels), they take two slots with an empty slot on either side and alternate which
lies lower from one channel to the next; the chain's asymmetric nets stay in the chain's own
channels behind a rail.

## Sign-off (generated layout; `lvf signoff comparator --mc 30 --seed 11`)

See `docs/comparator/datasheet.md` for the table with margins. In short (sch / pex rc):

| figure | tt | ss | ff | limit |
|---|---|---|---|---|
| DRC (Magic full, KLayout, NPC), LVS | 0 | | | 0 |
| noise (mV rms) | 0.94 / 0.56 | 1.13 / - (not measurable: late decisions) | 0.70 / 0.45 | 1.5 |
| wrong decisions (76 with noise, recovery both ways) | 0 / 72 | 0 / 76 | 0 / 0 | 0 |
| delay, both outputs switched (ns) | 1.42 / no edge in time | 2.09 / no edge in time | 1.08 / 1.60 | 2.5 |
| power (uW) | 42.6 / 60.5 | 34.9 / 40.6 | 51.0 / 71.0 | 60 |
| systematic offset (mV) | 0.00 / 1.25 | 0.02 / 1.97 | 0.00 / 1.43 | 2 |
| offset sigma / largest (mV), 30 draws, seed 11 (sch, tt_mm) | 8.15 / 18.0 | | | 13 / 39 |
| devices out of saturation at ss (sch) | | 0 | | 0 |
| area (um2, stretch) | 952 | | | 600 |

(6 min 49 s with 4 ngspice at once; 10 min 7 s with 2.) The extracted comparator decides every
decision right at ff, and its systematic offset stays inside 2 mV at every corner; at tt and ss
its decisions come after the read (2.4 ns after the clock edge), and at tt and ff the wiring adds
18-20 uW. The `decisions`, `fcmp_tcq` and `fcmp_power` rows (and `cmp_noise`, whose static case
cannot be read at ss when the decisions come late) stay in the unmet list.

## Why the extracted comparator misses, and what was tried

**The schematic's margin.** Measured to the second output's edge, the first drawing settled at
2.395 ns at ss against the 2.4 ns read: 5 ps of margin (its delay had been measured to the first
output's edge, 1.8 ns). Taking out the output inverters and halving the NOR gates' cross-coupled
nMOS brought it to 2.105 ns (`docs/lab3-design.md`, "Revision for the layout"). Power at ff is
51.0 uW against 60.

**What the wiring costs.** A proxy (the schematic with each net's extracted capacitance lumped to
vss) reproduces the extracted failure: at tt it settles at 2.46 ns against the schematic's 1.43.
Removing any one group of nets' wiring saves 0.1-0.2 ns: x1/x2 (12 fF each) 0.20, ck2 (10 fF)
0.20, ya/yb (8 fF each) 0.20, ck1 (7 fF) 0.17, ck3 (19 fF) 0.13, the outputs (3 fF each) 0.12;
no one of them is the cause. The switching nets carry about 110 fF of wiring in all; the 0.3 ns
left at ss and the 9 uW left at ff allow about 30 fF.

**Attempts** (each measured at tt on C-only extractions unless named; the figures are the
extracted comparator's):

1. *One routing channel per row face, one column per net.* 18.9 x 56.6 um. The clock chain's
   columns (ck2, ck3) ran beside one of x1/x2: 2.4-2.5 fF to one, 0.1-0.2 fF to the other; the
   systematic offset beyond 4 mV, every decision the same way.
2. *Mirror-symmetric columns, column pitch 0.93 um (a met3 space more than the rule).* Offset
   -0.5 mV; the pitch of 0.63 um had put ck3 at 2.53x the capacitance its geometry implies
   (the pexcheck band is 0.7-2.5x). But ck2 rose in about 1 ns (10-30 fF of wiring on a 0.84 um
   driver): every decision late.
3. *Facing rows sharing one channel, p islands (the clock chain in one row, n and p side by
   side), segments over the rows, drops onto the rails.* 21.4 x 41.2 um; ck1 7 fF, ck2 11 fF,
   ck3 19 fF, x1 12.6 fF; 72 of 76 wrong at tt, 60.7 uW.
4. *The chain behind a rail, mirrored columns of equal height, crossing pairs guarded and
   alternating, the RS latch in rows of its own.* 21.4 x 44.4 um; systematic offset 1.2 mV (tt)
   and 1.4 mV (ff) on the R+C extraction; still late at tt and ss, 71 uW at ff.

What would close it, by the proxy: about a quarter of today's wiring on the switching nets (a
denser layout: fewer, shorter columns, the stage-1 nets in two or three rows instead of five),
or a schematic with more margin where the wiring lands (ss delay, ff power), or both. The next
attempt is the floorplan: the stage-2 and RS-latch nets (ya/yb, the outputs) and the clock
chain's outputs are the longest per fF of load.

## The matched-pair check (the brief's planted fault `cc_broken`)

The schematic marks the input pair (`match=in` on M1 and M2, `dummy=in` on DI); the sign-off's
`matching` step (`lvf/layout/matching.py`, row `cmp_match`) finds their fingers in the layout
alone (KLayout's extraction: 82 gates, each with its gate net and the nets of its two strips) and
passes the quad: 4 fingers each, centroids coinciding exactly (n |dc| = 0 in x and y), two drains
on the right each, the same neighbours with the pair swapped, XDI at both ends of both rows.
Moving one XM1 finger by one grid step (5 nm) fails it; moving one finger of each by the same step
passes. The planted fault `cc_broken` draws the quad as a plain pair (all of XM1 in row N2, all of
XM2 in N3, same dummies and nets): Magic, KLayout and LVS pass it, the check alone fails (centroids
3.94 um apart in y). The latch quad is not marked: it is split around its switch XM6 and reset
switch XM7N with dummies only at its outer ends, which the check's dummy rule refuses; marking it
waits for a floorplan with dummies beside the switches.
