* rows_inv: an inverter for tests/test_rows.py, drawn in one nfet row with the pfet as a p island
* (its own n-well and n-tap) between p-tap rails.
.subckt rows_inv vdd vss a y
XN y a vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=2
XP y a vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 nf=2
.ends
