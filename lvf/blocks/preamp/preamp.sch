v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {preamp - lab 2 reference: the lead paper's differential differencing preamplifier (section 2.2, Fig. 2).} -1000 420 0 0 0.4 0.4 {}
T {Pins vdd vss inp inn refp refn outp outn vbn vbp eq eqb. vbn: the tails' gate, from the converter's shared bias diode; vbp: the bleed sources' gate, from the shared replica bias that holds the output common mode at vcm_cmp; eq/eqb: the clock generator's equalise pulse at the start of each track phase.} -1000 445 0 0 0.4 0.4 {}
T {The equaliser erases the last sample (a full-scale input, the comparator's kickback) at the start of each track phase, so the outputs can be slower: CP/CN add capacitance, which lowers the noise the comparator samples.} -1000 470 0 0 0.4 0.4 {}
T {The gain of a resistively loaded pair is gm R; its drop is the load current times R. The bleed sources carry part of the current, so R is larger than the drop alone allows: the gain is not tied to the supply left above vcm_cmp.} -1000 495 0 0 0.4 0.4 {}
T {Devices: nfet/pfet_01v8_lvt, L >= 0.35 um, W per finger >= 0.42 um, nf for fingers; res_high_po_0p69 loads (L >= 0.5 um). No ideal element inside the cell.} -1000 520 0 0 0.4 0.4 {}
T {Sizes and their reasons, hand estimates beside the benches: docs/lab2-design.md. Benches: lvf/blocks/preamp/benches.py.} -1000 545 0 0 0.4 0.4 {}
C {devices/iopin.sym} -1000 -300 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -1000 -270 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -1000 -240 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -1000 -210 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -1000 -180 0 0 {name=p5 lab=refp}
C {devices/ipin.sym} -1000 -150 0 0 {name=p6 lab=refn}
C {devices/opin.sym} -1000 -120 0 0 {name=p7 lab=outp}
C {devices/opin.sym} -1000 -90 0 0 {name=p8 lab=outn}
C {devices/ipin.sym} -1000 -60 0 0 {name=p9 lab=vbn}
C {devices/ipin.sym} -1000 -30 0 0 {name=p10 lab=vbp}
C {devices/ipin.sym} -1000 0 0 0 {name=p11 lab=eq}
C {devices/ipin.sym} -1000 30 0 0 {name=p12 lab=eqb}
T {loads: two res_high_po_0p69 in series a side (RP1 + RP2, RN1 + RN2: the matched pair 'load', by sides); bleed sources PP/PN (gate vbp) carry part of the pairs' current} -700 -620 0 0 0.3 0.3 {}
T {pair A: M1 (inp) and M2 (refp) on the tail TA; pair B: M5 (inn) and M4 (refn) on the tail TB} -700 -595 0 0 0.3 0.3 {}
T {outn collects M1 + M4, outp collects M2 + M5: outp - outn = A ((inp - inn) - (refp - refn))} -700 -570 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po_0p69.sym} -600 -420 0 0 {name=RP1
match=load:a
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 -450 2 0 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -600 -390 2 0 {name=l2 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -620 -420 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -600 -300 0 0 {name=RP2
match=load:a
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -600 -330 2 0 {name=l4 sig_type=std_logic lab=rp}
C {devices/lab_pin.sym} -600 -270 2 0 {name=l5 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -620 -300 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 -420 0 0 {name=RN1
match=load:b
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -450 2 0 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -300 -390 2 0 {name=l8 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -320 -420 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} -300 -300 0 0 {name=RN2
match=load:b
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} -300 -330 2 0 {name=l10 sig_type=std_logic lab=rn}
C {devices/lab_pin.sym} -300 -270 2 0 {name=l11 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -320 -300 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -460 -360 0 0 {name=PP
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -480 -360 0 0 {name=l13 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -440 -390 2 0 {name=l14 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -440 -330 2 0 {name=l15 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -440 -360 2 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -160 -360 0 0 {name=PN
W=4
L=1
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -180 -360 0 0 {name=l17 sig_type=std_logic lab=vbp}
C {devices/lab_pin.sym} -140 -390 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -140 -330 2 0 {name=l19 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -140 -360 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -700 -100 0 0 {name=M1
match=pa
W=12
L=0.35
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -720 -100 0 0 {name=l21 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} -680 -130 2 0 {name=l22 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -680 -70 2 0 {name=l23 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -680 -100 2 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -500 -100 0 0 {name=M2
match=pa
W=12
L=0.35
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -520 -100 0 0 {name=l25 sig_type=std_logic lab=refp}
C {devices/lab_pin.sym} -480 -130 2 0 {name=l26 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -480 -70 2 0 {name=l27 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -480 -100 2 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -300 -100 0 0 {name=M4
match=pb
W=12
L=0.35
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -320 -100 0 0 {name=l29 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} -280 -130 2 0 {name=l30 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} -280 -70 2 0 {name=l31 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -280 -100 2 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 -100 0 0 {name=M5
match=pb
W=12
L=0.35
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l33 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} -80 -130 2 0 {name=l34 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} -80 -70 2 0 {name=l35 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -80 -100 2 0 {name=l36 sig_type=std_logic lab=vss}
T {equaliser SWN/SWP (eq high, eqb low: the first part of each track phase) shorts outp to outn; CP/CN: MOS capacitors on the outputs} 100 -620 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -360 0 0 {name=SWN
W=4
L=0.35
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 180 -360 0 0 {name=l37 sig_type=std_logic lab=eq}
C {devices/lab_pin.sym} 220 -390 2 0 {name=l38 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -330 2 0 {name=l39 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 220 -360 2 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -360 0 0 {name=SWP
W=8
L=0.35
nf=1
mult=1
ad=2.32
as=2.32
pd=16.58
ps=16.58
model=pfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 380 -360 0 0 {name=l41 sig_type=std_logic lab=eqb}
C {devices/lab_pin.sym} 420 -390 2 0 {name=l42 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 -330 2 0 {name=l43 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 420 -360 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=CP
W=4
L=0.6
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l45 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 220 -130 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -70 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -100 2 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -100 0 0 {name=CN
W=4
L=0.6
nf=1
mult=1
ad=1.16
as=1.16
pd=8.58
ps=8.58
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l49 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 420 -130 2 0 {name=l50 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -70 2 0 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 -100 2 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -600 100 0 0 {name=TA
W=8
L=1
nf=2
mult=1
ad=1.16
as=2.32
pd=8.58
ps=17.16
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -620 100 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -580 70 2 0 {name=l54 sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} -580 130 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -580 100 2 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 100 0 0 {name=TB
W=8
L=1
nf=2
mult=1
ad=1.16
as=2.32
pd=8.58
ps=17.16
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} -220 100 0 0 {name=l57 sig_type=std_logic lab=vbn}
C {devices/lab_pin.sym} -180 70 2 0 {name=l58 sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} -180 130 2 0 {name=l59 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -180 100 2 0 {name=l60 sig_type=std_logic lab=vss}
T {layout dummies: DA and DB end the rows of pair A and pair B (gate at vss, drain and source on the pair's tail node); RD1 to RD4 end the two halves of the row of load resistors (both ends at vss). They carry no current.} 100 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 320 0 0 {name=DA
dummy=pa
W=12
L=0.35
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 180 320 0 0 {name=lDAg sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 290 2 0 {name=lDAd sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 220 350 2 0 {name=lDAs sig_type=std_logic lab=sa}
C {devices/lab_pin.sym} 220 320 2 0 {name=lDAb sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 320 0 0 {name=DB
dummy=pb
W=12
L=0.35
nf=4
mult=1
ad=1.74
as=2.61
pd=13.16
ps=19.74
model=nfet_01v8_lvt
spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 380 320 0 0 {name=lDBg sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 420 290 2 0 {name=lDBd sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 350 2 0 {name=lDBs sig_type=std_logic lab=sb}
C {devices/lab_pin.sym} 420 320 2 0 {name=lDBb sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 320 0 0 {name=RD1
dummy=load
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 600 290 2 0 {name=lRD1t sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 600 350 2 0 {name=lRD1b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 580 320 0 0 {name=lRD1s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 320 0 0 {name=RD2
dummy=load
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 800 290 2 0 {name=lRD2t sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 350 2 0 {name=lRD2b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 780 320 0 0 {name=lRD2s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 320 0 0 {name=RD3
dummy=load
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1000 290 2 0 {name=lRD3t sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1000 350 2 0 {name=lRD3b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 980 320 0 0 {name=lRD3s sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 320 0 0 {name=RD4
dummy=load
L=21
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 1200 290 2 0 {name=lRD4t sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1200 350 2 0 {name=lRD4b sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1180 320 0 0 {name=lRD4s sig_type=std_logic lab=vss}
C {devices/title.sym} -1000 680 0 0 {name=l0 author="lvf lab 2 - reference preamp"}
