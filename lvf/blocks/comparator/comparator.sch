v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comparator - lab 3 reference: the lead paper's two-stage regenerative comparator with reset switches and an RS latch (section 2.4, Figs. 5 and 6).} -1600 420 0 0 0.4 0.4 {}
T {clk low = track, clk high = latch. Pins vdd vss clk clkb inp inn outp outn. outp is high for inp > inn and holds until the next decision.} -1600 445 0 0 0.4 0.4 {}
T {Track: M7/M7N short x1 and x2 (the memory of the last decision goes), L3/L4 make L1/L2 diodes (pg sets their current to half of M0's), the pair amplifies onto x1/x2.} -1600 470 0 0 0.4 0.4 {}
T {clk rises: the reset and L3/L4 open, L1/L2 keep their current, the pair integrates its differential current on x1/x2 until ck2 rises: the gain before regeneration.} -1600 495 0 0 0.4 0.4 {}
T {ck2 rises: M6 lets M4/M5 regenerate x1/x2 to the rails. ck3 falls: M3A/M3B cut the pair off (no leak from x1 to x2, no kickback) and S9 fires stage 2.} -1600 520 0 0 0.4 0.4 {}
T {Stage 2: S1/S2 (gates x1/x2) steer S9's current into ya or yb; S3-S6 latch it to full swing. ck3 high: S7/S8 reset ya and yb to vss (without them stage 2 keeps its last state).} -1600 545 0 0 0.4 0.4 {}
T {Devices: nfet/pfet_01v8_lvt, L >= 0.35 um, W per finger >= 0.42 um, nf for fingers. lvs_format writes W L nf and the kit's ad/as/pd/ps, no m= (lvf.netlist.check_devices).} -1600 570 0 0 0.4 0.4 {}
T {Sizes and their reasons, hand estimates beside the benches: docs/lab3-design.md. Benches: lvf/blocks/comparator/benches.py.} -1600 595 0 0 0.4 0.4 {}
T {bias: MR (gate at vss) sets the current of the diode MB; M0 mirrors it} -1560 -800 0 0 0.3 0.3 {}
T {clock: D1 (slow fall) ck1 = not clk; D2 ck2 = clk delayed; D3 ck3 = not ck2} -1240 -800 0 0 0.3 0.3 {}
T {stage 1 (the paper's Fig. 5): M1/M2 pair, M0 tail, M3A/M3B drain switches, L1/L2 loads,} -420 -600 0 0 0.3 0.3 {}
T {L3/L4 tie their gate pg to x1/x2 in track, M7/M7N reset switch (W 0.84: no memory at ss), M4/M5/M6 latch} -420 -575 0 0 0.3 0.3 {}
T {stage 2 (Fig. 6): inverters S3/S5, S4/S6 cross-coupled, inputs S1/S2, tail S9, reset S7/S8} 600 -600 0 0 0.3 0.3 {}
T {RS latch, driving the outputs itself: outn = NOR(ya, outp), outp = NOR(yb, outn) (no output inverters: their delay was the slowest output's last 0.3 ns at ss)} 1160 -600 0 0 0.3 0.3 {}
C {devices/iopin.sym} -1600 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1600 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1600 -240 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -1600 -210 0 0 {name=p4 lab=clkb}
C {devices/ipin.sym} -1600 -180 0 0 {name=p5 lab=inp}
C {devices/ipin.sym} -1600 -150 0 0 {name=p6 lab=inn}
C {devices/opin.sym} -1600 -120 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -1600 -90 0 0 {name=p8 lab=outn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1500 -700 0 0 {name=MR
W=0.42
L=4
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -1520 -700 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -730 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1480 -670 2 0 {name=l3 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -1480 -700 2 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1500 -520 0 0 {name=MB
W=2
L=1
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -1520 -520 0 0 {name=l5 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -1480 -550 2 0 {name=l6 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -1480 -490 2 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1480 -520 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1200 -700 0 0 {name=D1P
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -1220 -700 0 0 {name=l9 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -1180 -730 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -1180 -670 2 0 {name=l11 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -1180 -700 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1200 -520 0 0 {name=D1N
W=0.42
L=0.5
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -1220 -520 0 0 {name=l13 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -1180 -550 2 0 {name=l14 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -1180 -490 2 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1180 -520 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -1000 -700 0 0 {name=D2P
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -1020 -700 0 0 {name=l17 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -980 -730 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -980 -670 2 0 {name=l19 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -980 -700 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -1000 -520 0 0 {name=D2N
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -1020 -520 0 0 {name=l21 sig_type=std_logic lab=ck1}
C {devices/lab_pin.sym} -980 -550 2 0 {name=l22 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -980 -490 2 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -980 -520 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -800 -700 0 0 {name=D3P
W=1.68
L=0.35
nf=2
mult=1
ad=0.2436
as=0.4872
pd=2.26
ps=4.52
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -820 -700 0 0 {name=l25 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -780 -730 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -670 2 0 {name=l27 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -780 -700 2 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 -520 0 0 {name=D3N
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -820 -520 0 0 {name=l29 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} -780 -550 2 0 {name=l30 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -780 -490 2 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -780 -520 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -300 -360 0 0 {name=L1
W=12
L=1
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -320 -360 0 0 {name=l33 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -280 -390 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -280 -330 2 0 {name=l35 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -280 -360 2 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 -360 0 0 {name=L2
W=12
L=1
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l37 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 320 -390 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 320 -330 2 0 {name=l39 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 -360 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -460 0 0 {name=L3
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -120 -460 0 0 {name=l41 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -80 -490 2 0 {name=l42 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} -80 -430 2 0 {name=l43 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -80 -460 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 -460 0 0 {name=L4
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -460 0 0 {name=l45 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 120 -490 2 0 {name=l46 sig_type=std_logic lab=pg}
C {devices/lab_pin.sym} 120 -430 2 0 {name=l47 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 -460 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -260 0 0 {name=M7
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -120 -260 0 0 {name=l49 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -80 -290 2 0 {name=l50 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -80 -230 2 0 {name=l51 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -80 -260 2 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -260 0 0 {name=M7N
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -260 0 0 {name=l53 sig_type=std_logic lab=clkb}
C {devices/lab_pin.sym} 120 -290 2 0 {name=l54 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -230 2 0 {name=l55 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 -260 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -60 0 0 {name=M4
W=2
L=0.35
nf=4
mult=1
ad=0.29
as=0.435
pd=3.16
ps=4.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -120 -60 0 0 {name=l57 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} -80 -90 2 0 {name=l58 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -80 -30 2 0 {name=l59 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} -80 -60 2 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -60 0 0 {name=M5
W=2
L=0.35
nf=4
mult=1
ad=0.29
as=0.435
pd=3.16
ps=4.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l61 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 120 -90 2 0 {name=l62 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 120 -30 2 0 {name=l63 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 120 -60 2 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M6
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -20 100 0 0 {name=l65 sig_type=std_logic lab=ck2}
C {devices/lab_pin.sym} 20 70 2 0 {name=l66 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 20 130 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 100 2 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -60 0 0 {name=M3A
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -320 -60 0 0 {name=l69 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} -280 -90 2 0 {name=l70 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} -280 -30 2 0 {name=l71 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -280 -60 2 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 -60 0 0 {name=M3B
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 280 -60 0 0 {name=l73 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 320 -90 2 0 {name=l74 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 320 -30 2 0 {name=l75 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 -60 2 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 100 0 0 {name=M1
match=in
W=8
L=0.35
nf=4
mult=1
ad=1.16
as=1.74
pd=9.16
ps=13.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -320 100 0 0 {name=l77 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -280 70 2 0 {name=l78 sig_type=std_logic lab=d1}
C {devices/lab_pin.sym} -280 130 2 0 {name=l79 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -280 100 2 0 {name=l80 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M2
match=in
W=8
L=0.35
nf=4
mult=1
ad=1.16
as=1.74
pd=9.16
ps=13.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 280 100 0 0 {name=l81 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 320 70 2 0 {name=l82 sig_type=std_logic lab=d2}
C {devices/lab_pin.sym} 320 130 2 0 {name=l83 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 320 100 2 0 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 260 0 0 {name=M0
W=14
L=1
nf=8
mult=1
ad=2.03
as=2.537
pd=16.32
ps=20.4
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -320 260 0 0 {name=l85 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -280 230 2 0 {name=l86 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} -280 290 2 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -280 260 2 0 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -460 0 0 {name=S9
W=4
L=0.35
nf=2
mult=1
ad=0.58
as=1.16
pd=4.58
ps=9.16
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 780 -460 0 0 {name=l89 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 820 -490 2 0 {name=l90 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 -430 2 0 {name=l91 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 820 -460 2 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -300 0 0 {name=S1
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 680 -300 0 0 {name=l93 sig_type=std_logic lab=x1}
C {devices/lab_pin.sym} 720 -330 2 0 {name=l94 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 720 -270 2 0 {name=l95 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 720 -300 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -300 0 0 {name=S2
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l97 sig_type=std_logic lab=x2}
C {devices/lab_pin.sym} 920 -330 2 0 {name=l98 sig_type=std_logic lab=ts}
C {devices/lab_pin.sym} 920 -270 2 0 {name=l99 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -300 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 -140 0 0 {name=S3
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 680 -140 0 0 {name=l101 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 720 -170 2 0 {name=l102 sig_type=std_logic lab=pa}
C {devices/lab_pin.sym} 720 -110 2 0 {name=l103 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 720 -140 2 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -140 0 0 {name=S4
W=2
L=0.35
nf=2
mult=1
ad=0.29
as=0.58
pd=2.58
ps=5.16
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 880 -140 0 0 {name=l105 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 920 -170 2 0 {name=l106 sig_type=std_logic lab=pb}
C {devices/lab_pin.sym} 920 -110 2 0 {name=l107 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 920 -140 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 40 0 0 {name=S5
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 680 40 0 0 {name=l109 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 720 10 2 0 {name=l110 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 720 70 2 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 40 2 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 40 0 0 {name=S6
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 880 40 0 0 {name=l113 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 920 10 2 0 {name=l114 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 920 70 2 0 {name=l115 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 40 2 0 {name=l116 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 200 0 0 {name=S7
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 680 200 0 0 {name=l117 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 720 170 2 0 {name=l118 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 720 230 2 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 200 2 0 {name=l120 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 200 0 0 {name=S8
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 880 200 0 0 {name=l121 sig_type=std_logic lab=ck3}
C {devices/lab_pin.sym} 920 170 2 0 {name=l122 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 920 230 2 0 {name=l123 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 920 200 2 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -460 0 0 {name=RP1
W=1.26
L=0.35
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1280 -460 0 0 {name=l125 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1320 -490 2 0 {name=l126 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1320 -430 2 0 {name=l127 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 1320 -460 2 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 -300 0 0 {name=RP2
W=1.26
L=0.35
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1280 -300 0 0 {name=l129 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1320 -330 2 0 {name=l130 sig_type=std_logic lab=rp1}
C {devices/lab_pin.sym} 1320 -270 2 0 {name=l131 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1320 -300 2 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -120 0 0 {name=RN1
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1180 -120 0 0 {name=l133 sig_type=std_logic lab=ya}
C {devices/lab_pin.sym} 1220 -150 2 0 {name=l134 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1220 -90 2 0 {name=l135 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 -120 2 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -120 0 0 {name=RN2
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1380 -120 0 0 {name=l137 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l138 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1420 -90 2 0 {name=l139 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1420 -120 2 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -460 0 0 {name=RP3
W=1.26
L=0.35
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1680 -460 0 0 {name=l141 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1720 -490 2 0 {name=l142 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1720 -430 2 0 {name=l143 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 1720 -460 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 -300 0 0 {name=RP4
W=1.26
L=0.35
nf=1
mult=1
ad=0.3654
as=0.3654
pd=3.1
ps=3.1
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l145 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1720 -330 2 0 {name=l146 sig_type=std_logic lab=rp2}
C {devices/lab_pin.sym} 1720 -270 2 0 {name=l147 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1720 -300 2 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 -120 0 0 {name=RN3
W=0.84
L=0.35
nf=1
mult=1
ad=0.2436
as=0.2436
pd=2.26
ps=2.26
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1580 -120 0 0 {name=l149 sig_type=std_logic lab=yb}
C {devices/lab_pin.sym} 1620 -150 2 0 {name=l150 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1620 -90 2 0 {name=l151 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -120 2 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 -120 0 0 {name=RN4
W=0.42
L=0.35
nf=1
mult=1
ad=0.1218
as=0.1218
pd=1.42
ps=1.42
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1780 -120 0 0 {name=l153 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1820 -150 2 0 {name=l154 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1820 -90 2 0 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1820 -120 2 0 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 420 0 0 {name=DI
dummy=in
W=8
L=0.35
nf=4
mult=1
ad=1.16
as=1.74
pd=9.16
ps=13.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -20 420 0 0 {name=ld10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 390 2 0 {name=ld11 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 20 450 2 0 {name=ld12 sig_type=std_logic lab=ta}
C {devices/lab_pin.sym} 20 420 2 0 {name=ld13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 420 0 0 {name=DL
W=2
L=0.35
nf=4
mult=1
ad=0.29
as=0.435
pd=3.16
ps=4.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 180 420 0 0 {name=ld20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 390 2 0 {name=ld21 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 220 450 2 0 {name=ld22 sig_type=std_logic lab=tb}
C {devices/lab_pin.sym} 220 420 2 0 {name=ld23 sig_type=std_logic lab=vss}
T {dummies of the layout's common-centroid rows (the input pair, the latch pair): drain = source, gate and bulk at vss} -100 360 0 0 0.3 0.3 {}
C {devices/title.sym} -1600 680 0 0 {name=l0 author="lvf lab 3 - reference comparator"}
