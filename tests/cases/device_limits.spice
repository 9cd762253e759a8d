* Device-rule cases (test_device_limits.py): a pfet at W 0.42 L 1, an nfet at W 1 L 0.35, an nfet of
* two fingers; sizes are edited by the test with lvf.netlist.resize.
.subckt comparator vdd vss clk clkb inp inn outp outn
XMR nbias vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM3 ta clkb tailt vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM4 x1 x2 tb vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=2 ad=0.145 as=0.29 pd=1.58 ps=3.16
.ends
