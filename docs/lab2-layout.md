# Lab 2's preamp: layout and sign-off

The generator is `lvf/blocks/preamp/layout.py`, drawn by the row placer and router of
`lvf/layout/rows.py` with the project's primitives; every size comes from the xschem netlist of
`lvf/blocks/preamp/preamp.sch`. `lvf signoff preamp` checks it (README, "The preamp's sign-off").

## What the schematic gained for the layout

- **The input devices at nf = 4** (W = 12 µm, L = 0.35 µm, 3 µm fingers; they were nf = 2). A
  cross-coupled quad needs one unit of two fingers of each device in each of two rows, so four
  fingers a device. Lab 2's reference grade after the change (30 draws, seed 11): gain 5.16 / 4.45 /
  5.84, settling 0.063 / 0.112 / 0.026 LSB, noise 0.301 / 0.363 / 0.236 mV, offset sigma 3.87 mV,
  largest 10.1 mV: every row still passes, as before the change.
- **Dummies as devices of the schematic**, so that LVS compares them too: DA and DB (nfet, gate at
  vss, drain and source on the pair's tail node sa or sb, four fingers each), and RD1 to RD4
  (res_high_po_0p69 L = 21 µm, both ends at vss). They carry no current.
- **Marks for the matched-pair check**: `match=pa` on M1 and M2 with `dummy=pa` on DA; `match=pb` on
  M4 and M5 with DB; `match=load:a` on RP1 and RP2 and `match=load:b` on RN1 and RN2 (a side of
  two resistors in series) with `dummy=load` on RD1 to RD4.

## Floorplan (bottom to top)

| row | devices | why |
|---|---|---|
| ptap | vss | |
| N1 | CP, TA, SWN, TB, CN | the tails' and MOS capacitors' vss strips drop onto the rail below |
| N2 | DA M1 M1 M2 M2 DA · DB M4 M4 M5 M5 DB | pair A on the left, pair B its mirror on the right |
| N3 | DA M2 M2 M1 M1 DA · DB M5 M5 M4 M4 DB | the order swapped: one centroid a pair |
| ptap | vss | |
| P1 | PP, PN | bleed sources; their vdd strips drop onto the n-tap rail |
| ntap | vdd | |
| P2 | SWP | the equaliser's p device, its gate eqb in a channel of its own |
| R | RD1 RP1 RN1 RD2 · RD3 RN2 RP2 RD4 | the loads: P N · N P, each half between two dummy bars |
| ptap | vss | the dummies' top heads drop onto it |

- The transistor rows are mirror-symmetric about x = 0 with the outputs' partners swapped
  (M1/M5, M2/M4, DA/DB, TA/TB, CP/CN, PP/PN; sa/sb, inp/inn, refp/refn, outn/outp).
- The loads cannot be both common-centroid and mirror-symmetric with two bars a side (the mirror
  of a P bar would have to be an N bar). Common centroid won: P at places 1 and 6, N at 2 and 5 of
  the eight bars. Each half (P N, N P) lies between two dummies, so every load bar has a dummy on
  one hand and a bar of the other side on the other: the neighbour rule holds. A plain ABBA row
  (D P N N P D) would fail it (the N bars see each other, the P bars see dummies).
- The resistor bars are 0.69 µm wide at a 1.11 µm pitch (poly.2 twice between them); one rpm,
  psdm and npc cover the row, as one implant covers a transistor row.
- Size: 11.9 × 62.4 µm, 744 µm² (stretch row `pre_area`, 800 µm²: the 20 µm slice pitch × the
  preamp's 40 µm of a slice's width, rotated into the slice).

## The project's pieces it needed

- `prims.hrpoly(layout, w, l)`: the kit's res_high_po of one of its widths (0.35, 0.69, 1.41, 2.85,
  5.73 µm). The body is marked with the poly resistor layer (66/13) exactly L long; each head is the
  contact slot (licon 0.19 × 2.0 µm, `licon.1b`, `licon.1c`) with li1 0.08 µm around it, a column of
  mcons and met1, so the head reaches 2.08 µm past the marker. Magic reads the terminal 0.08 µm into
  the marker and adds it back (`l=l+0.16`), so it extracts `sky130_fd_pr__res_high_po_0p69 l=21`:
  the schematic's L. rpm encloses the poly by 0.2 µm (`rpm.3`) and is at least 1.27 µm wide
  (`rpm.1a`); psdm and npc enclose it too. The rule values are in `tech.RULES` with their sources in
  the kit's decks (`poly.9`, `rpm.1a`, `rpm.2`, `rpm.3`, `rpm.7`, `licon.1b`, `licon.1c`).
- `rows.ResRow`: a row of bars named by resistor and by the nets of their bottom and top heads,
  held to the netlist (every resistor one bar, its two ends those heads, its body at vss, one width
  and length a row); bottom heads route in the channel below, top heads in the channel above.
- `netlist.check_devices` takes res_high_po (one of the kit's widths, L ≥ 0.5 µm, m = mult = 1)
  beside the lvt devices.
- `matching`: resistor bars as units (poly under the resistor marker, the nets of the heads beyond
  its ends; the marker is cut out of the poly so the heads are nets of their own), sides of several
  devices (`match=<group>:a` / `:b`), devices with the same nets taken as one (the dummies), and a
  hierarchical stream flattened before the extraction (found by the test of a student's stream:
  the devices of a subcell were not in the top circuit).

## Sign-off (tt, ss, ff; `lvf signoff preamp --jobs 2`)

Layout checks: Magic `drc(full)` 0, KLayout deck 0, NPC 0, LVS 0 faults (14 nets, 17 devices after
netgen merges the series loads and the parallel dummies, 12 pins), matched pairs: pa, pb and load
matched.

| row | limit | tt sch / pex | ss sch / pex | ff sch / pex |
|---|---|---|---|---|
| gain, smallest of taps 1, 16, 31 | ≥ 4 | 5.159 / 5.158 | 4.446 / 4.432 | 5.844 / 5.858 |
| threshold error, taps 1, 16, 31 | ≤ 0.025 LSB | 1e-7 / 0.00015 | 6e-7 / 0.00048 | 1e-12 / 0.0001 |
| systematic offset, mid tap | ≤ 0.5 mV | 0.000002 / 0.0030 | 0.000013 / 0.0095 | 0.000002 / 0.0017 |

(`docs/preamp/signoff.md`, the run of `tests/test_preamp_signoff.py`.) The extracted layout costs at
most 0.3 % of gain and 10 µV of offset: the loads are resistors of about 10 kΩ, and the wiring adds a
few ohms to each side alike.

## What went wrong on the way, and the fixes

- **The replica bias found a false operating point on the extracted netlist at ss.** Its ideal loop
  (gain 1000 on the common mode's error) settled at vbp = −25.5 V with the common mode 26 mV low;
  held at the schematic's vbp the same netlist sat within 1 mV of `vcm_cmp`. The bias bench now
  sweeps vbp from vss to vdd and takes the crossing of the replica's common mode with `vcm_cmp`
  (or the rail, where there is none): no ideal loop in the bench, and the schematic's vbp the same
  to 0.2 mV at every corner (0.452 / 0.331 / 0.562 V).
- **The capacitance check refused the first extraction** on the equaliser's gate eqb: 0.80 fF
  estimated against 2.09 fF extracted (2.63 x; 3.00 x at hrhc), 0.57 fF of it coupling to vbp on the
  next slot of the P1 channel. The design moved first: SWP went to a row of its own above the n-tap
  rail (P2), eqb to a channel of its own; that left 2.55 x at hrhc, 1.21 fF of it the gate-to-contact
  fringe of SWP's own 8 µm finger, to outp and outn. The band was not widened (a doubled netlist would
  then pass); the check's upper bound now leaves out a gate net's coupling to its own transistors'
  drains and sources, which its estimate has no term for (`docs/notes-pexcheck.md`). The same change
  stopped the load resistors' poly from joining outp, outn, rp and rn to vdd in the estimate, so
  those four nets are judged now too.
