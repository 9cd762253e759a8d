# Capacitance check of extracted netlists: measured facts

`lvf.signoff.pexcheck` compares each labelled net's total capacitance in a Magic-extracted netlist
(coupling counted on both nets) with an estimate made from the GDS alone: KLayout connectivity, then
area x `defaultareacap` + perimeter x `defaultperimeter` of poly (field poly only), li1, met1, met2 and
met3, read from the extract section of `$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech` for the
style's variant. Nets that reach a tap (the rails: Magic puts other nets' substrate capacitance on them)
and nets estimated under 0.3 fF are listed but not judged. Nets are named by pin labels (datatype 16)
and by text-only labels (datatype 5), which Magic also uses as net names: in the comparator that adds
nbias, tailt, ta, taill, tb, x1 and x2 to the pins.

Measured with magic 8.3.629 on sky130A: the test inverter (`build_inverter` in tests/test_extract_lvs.py)
and the generated comparator, `extract_pex` modes c and rc at ngspice(), ngspice(hrhc), ngspice(lrlc).

- C and RC netlists give the same net totals (to 0.001 fF): the RC capacitance repair keeps each net's
  C-only total.
- Judged nets, true netlists: ratio extracted/estimate 0.885 (inverter A, lrlc) to 1.845 (comparator ta,
  lrlc). Every ratio is above 1 except the inverter's gate net A (0.88-1.09). The estimate leaves out
  coupling and overlap to other nets, which is what pushes ratios above 1.
- Every capacitance halved: each netlist's lowest net ratio is then at most 0.595 (comparator hrhc, outn),
  so a lower bound of 0.7 fails every halved netlist. Not every net fails, though: ta and tb (0.84-0.92),
  and inp/inn at hrhc (0.70), stay inside the band when halved.
- Every capacitance doubled: each netlist's highest net ratio is then at least 2.77 (inverter lrlc, Y),
  so an upper bound of 2.5 fails every doubled netlist. Without Y (under a 0.5 fF floor the inverter
  at nom and lrlc judges A alone) the doubled inverter would reach only 1.77-1.91 and pass.
- Band chosen: [0.7, 2.5]; floor 0.3 fF. Every capacitor removed gives ratio 0 on every judged net.
- Rails (not judged): inverter VSS 3.1-3.5, VDD 1.7-2.0; comparator vss 2.5, vdd 2.1-2.5.

Per net (ratio of the C netlist; the RC one is the same):

| cell | net | style | estimate fF | extracted C fF | extracted RC fF | ratio |
|---|---|---|---:|---:|---:|---:|
| lvf_inv | A | nom | 1.048 | 1.000 | 1.000 | 0.95 |
| lvf_inv | Y | nom | 0.427 | 0.596 | 0.596 | 1.40 |
| lvf_inv | VDD | nom | 0.560 | 1.056 | 1.056 | 1.89 (rail: not judged) |
| lvf_inv | VSS | nom | 0.473 | 1.571 | 1.571 | 3.32 (rail: not judged) |
| lvf_inv | A | hrhc | 1.260 | 1.371 | 1.371 | 1.09 |
| lvf_inv | Y | hrhc | 0.515 | 0.779 | 0.779 | 1.51 |
| lvf_inv | VDD | hrhc | 0.664 | 1.155 | 1.155 | 1.74 (rail: not judged) |
| lvf_inv | VSS | hrhc | 0.563 | 1.761 | 1.761 | 3.13 (rail: not judged) |
| lvf_inv | A | lrlc | 0.907 | 0.802 | 0.802 | 0.88 |
| lvf_inv | Y | lrlc | 0.365 | 0.506 | 0.506 | 1.39 |
| lvf_inv | VDD | lrlc | 0.484 | 0.989 | 0.989 | 2.04 (rail: not judged) |
| lvf_inv | VSS | lrlc | 0.408 | 1.437 | 1.437 | 3.52 (rail: not judged) |
| comparator | nbias | nom | 5.961 | 7.190 | 7.190 | 1.21 |
| comparator | taill | nom | 2.286 | 2.861 | 2.861 | 1.25 |
| comparator | tailt | nom | 0.777 | 1.001 | 1.001 | 1.29 |
| comparator | tb | nom | 2.646 | 4.101 | 4.101 | 1.55 |
| comparator | ta | nom | 2.612 | 4.379 | 4.379 | 1.68 |
| comparator | x1 | nom | 2.943 | 3.395 | 3.395 | 1.15 |
| comparator | x2 | nom | 2.988 | 3.403 | 3.403 | 1.14 |
| comparator | vdd | nom | 3.895 | 8.947 | 8.947 | 2.30 (rail: not judged) |
| comparator | vss | nom | 9.268 | 23.076 | 23.075 | 2.49 (rail: not judged) |
| comparator | clk | nom | 1.323 | 1.504 | 1.504 | 1.14 |
| comparator | clkb | nom | 0.405 | 0.504 | 0.504 | 1.25 |
| comparator | inp | nom | 1.293 | 1.642 | 1.642 | 1.27 |
| comparator | inn | nom | 1.242 | 1.539 | 1.539 | 1.24 |
| comparator | outp | nom | 0.585 | 0.661 | 0.661 | 1.13 |
| comparator | outn | nom | 0.585 | 0.657 | 0.657 | 1.12 |
| comparator | nbias | hrhc | 7.228 | 9.134 | 9.134 | 1.26 |
| comparator | taill | hrhc | 2.735 | 3.677 | 3.677 | 1.34 |
| comparator | tailt | hrhc | 0.925 | 1.239 | 1.239 | 1.34 |
| comparator | tb | hrhc | 3.194 | 5.060 | 5.060 | 1.58 |
| comparator | ta | hrhc | 3.159 | 5.495 | 5.495 | 1.74 |
| comparator | x1 | hrhc | 3.546 | 4.309 | 4.309 | 1.22 |
| comparator | x2 | hrhc | 3.601 | 4.322 | 4.322 | 1.20 |
| comparator | vdd | hrhc | 4.662 | 9.754 | 9.754 | 2.09 (rail: not judged) |
| comparator | vss | hrhc | 11.191 | 27.560 | 27.560 | 2.46 (rail: not judged) |
| comparator | clk | hrhc | 1.615 | 1.999 | 1.999 | 1.24 |
| comparator | clkb | hrhc | 0.488 | 0.658 | 0.658 | 1.35 |
| comparator | inp | hrhc | 1.567 | 2.194 | 2.194 | 1.40 |
| comparator | inn | hrhc | 1.504 | 2.109 | 2.109 | 1.40 |
| comparator | outp | hrhc | 0.706 | 0.840 | 0.840 | 1.19 |
| comparator | outn | hrhc | 0.706 | 0.839 | 0.839 | 1.19 |
| comparator | nbias | lrlc | 5.138 | 5.973 | 5.973 | 1.16 |
| comparator | taill | lrlc | 1.970 | 2.392 | 2.392 | 1.21 |
| comparator | tailt | lrlc | 0.669 | 0.857 | 0.857 | 1.28 |
| comparator | tb | lrlc | 2.262 | 3.872 | 3.872 | 1.71 |
| comparator | ta | lrlc | 2.229 | 4.113 | 4.113 | 1.84 |
| comparator | x1 | lrlc | 2.527 | 2.848 | 2.848 | 1.13 |
| comparator | x2 | lrlc | 2.567 | 2.854 | 2.854 | 1.11 |
| comparator | vdd | lrlc | 3.348 | 8.422 | 8.422 | 2.52 (rail: not judged) |
| comparator | vss | lrlc | 7.957 | 20.162 | 20.162 | 2.53 (rail: not judged) |
| comparator | clk | lrlc | 1.138 | 1.231 | 1.231 | 1.08 |
| comparator | clkb | lrlc | 0.349 | 0.422 | 0.422 | 1.21 |
| comparator | inp | lrlc | 1.113 | 1.376 | 1.376 | 1.24 |
| comparator | inn | lrlc | 1.070 | 1.237 | 1.237 | 1.16 |
| comparator | outp | lrlc | 0.504 | 0.548 | 0.548 | 1.09 |
| comparator | outn | lrlc | 0.504 | 0.543 | 0.543 | 1.08 |

## The preamp (December 2026): resistors, and a gate's coupling to its own contacts

- The estimate's connectivity ran through the load resistors' poly: outp, outn, rp and rn were one
  net with vdd (a tap net), so none of them was judged. Poly under the poly resistor marker (66/13) is
  now a device, not wiring, as Magic extracts it: the four nets are judged (ratios 1.04 to 1.71 over
  the three styles).
- The equaliser's gate eqb (the gate of an 8 um pfet finger and little wiring) came out at 2.23 / 2.55
  / 2.11 x its estimate (nom / hrhc / lrlc) with SWP in a row of its own, 2.63 / 3.00 / 2.60 beside vbp
  in P1. Of its 2.38 fF at hrhc, 1.21 fF is coupling to outp and outn: the finger's gate-to-contact
  fringe along 8 um on both sides, which the estimate (wiring to substrate) has no term for.
- The band stays [0.7, 2.5]. The upper bound now holds (extracted - that coupling) / estimate, where
  the coupling is read from the extracted netlist: the capacitors between a net and the signal nets of
  the drains and sources of the transistors it gates. The lower bound keeps the total. Under a uniform
  scaling of the netlist both scale alike, so the halved, doubled and emptied netlists of the inverter
  and the comparator still fail (tests/test_extract_lvs.py, tests/test_pexcheck.py).
- The preamp's gate nets on the upper bound: 0.83 to 1.44; eqb 1.24 / 1.25 / 1.33.
- Tried first and dropped: setting aside nets coupled to one other net by more than half their
  estimate. It let the inverter's doubled netlist pass (its Y, coupled 0.19 fF to A, was set aside
  once doubled, and A alone stayed in the band).
