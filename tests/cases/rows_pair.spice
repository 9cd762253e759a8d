* rows_pair: a differential pair with its tail source and p loads for tests/test_rows.py, drawn in two
* device rows (n pair and tail over a p-tap rail, p loads under an n-tap rail), mirror-symmetric.
.subckt rows_pair vdd vss inp inn outp outn nb pb
XA outn inp t vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=4
XB outp inn t vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=4
XD t vss t vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=2
XT t nb vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=2
XLA outn pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2
XLB outp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2
.ends
