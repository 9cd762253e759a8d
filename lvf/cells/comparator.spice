* comparator: small form of lab 3's comparator (the "spine" cell).
*
* Stage 1 is the lead paper's first-stage regenerative comparator (section 2.4, Fig. 5):
* an input pair XM1/XM2 with its tail XM3 that tracks the input while clk is low, a
* cross-coupled pair XM4/XM5 with its tail XM6 that regenerates while clk is high, and
* the reset switch XM7 that shorts the two outputs x1/x2 during track. The output
* inverters XI1*/XI2* turn x1/x2 into full-swing return-to-zero logic: during track
* both outp and outn are low; during latch one of them rises.  outp rises when inp > inn.
* Lab 3 grows this cell into the full two-stage comparator with an RS latch: it adds
* the second stage between x1/x2 and the output, keeping these device names.
*
* Bias: XMR is a replica of the loads XL1/XL2 (same device, twice their length). Its
* current, mirrored by XMB into the tails, tracks the loads over corners, so the
* track-phase common mode of x1/x2 stays near 1 V at tt, ss and ff.  XM9 keeps the
* cross-coupled pair biased during track so regeneration starts at once; without the
* reset switch that pre-bias would hold the previous decision (hysteresis).
*
* Sizes are W (total, um) / L (um) / nf (fingers); the layout generator and the LVS
* compare read them from this file.  ad/as/pd/ps follow the kit's xschem formulas
* (0.29 um of diffusion beside each gate).  Devices: sky130_fd_pr lvt only, L >= 0.35.
*
.subckt comparator vdd vss clk clkb inp inn outp outn
* replica load: sets the bias current so it tracks the loads over corners
XMR nbias vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* bias diode (mirror reference, unit W=1 L=1)
XMB nbias nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* track tail current source (2 units)
XM0 tailt nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=2 L=1 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* track tail switch: on while clk is low
XM3 ta clkb tailt vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* input pair: inp > inn pulls x1 low
XM1 x1 inp ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
XM2 x2 inn ta vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.35 nf=4 ad=0.58 as=0.87 pd=5.16 ps=7.74
* latch tail current source (12 units of the mirror's width, in 6 fingers of 2 um)
XM8 taill nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32
* latch tail switch: on while clk is high
XM6 tb clk taill vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* latch pre-bias (1 unit, always on)
XM9 tb nbias vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* cross-coupled regenerating pair
XM4 x1 x2 tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
XM5 x2 x1 tb vss sky130_fd_pr__nfet_01v8_lvt W=2 L=0.35 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
* loads (gate at vss)
XL1 x1 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL2 x2 vss vdd vdd sky130_fd_pr__pfet_01v8_lvt W=0.42 L=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* reset switch: shorts x1 and x2 while clk is low
XM7 x1 clk x2 vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* output inverters: outp = not x1, outn = not x2
XI1N outp x1 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI1P outp x1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XI2N outn x2 vss vss sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.35 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XI2P outn x2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.26 L=0.35 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends comparator
