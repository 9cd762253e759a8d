* rows_cross: two devices between nets a and b for tests/test_rows.py, one per row with their S/D strips
* in the order (a, b) below and (b, a) above: in a channel shared by both rows the stubs cross both ways.
.subckt rows_cross vss a b g1 g2
XA a g1 b vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
XB b g2 a vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1
.ends
