v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ladder - lab 1 reference: the differential reference ladder of the 5-bit flash} -220 160 0 0 0.4 0.4 {}
T {One string of 32 equal segments from refn (R1) through the taps t1..t31 to refp (R32);} -220 185 0 0 0.4 0.4 {}
T {slice k compares against taps t(k) and t(32-k). Resistor bodies (B) on vss.} -220 210 0 0 0.4 0.4 {}
T {Segment: res_high_po 5.73 x 0.48 um, mult=2 (two in parallel): 50.0 ohm in ngspice (tt),} -220 235 0 0 0.4 0.4 {}
T {1.60 kohm for the string, the milestone's budget. The symbol's formula reads 48.6 ohm: the} -220 260 0 0 0.4 0.4 {}
T {model's ends add 72.8 ohm a resistor where the formula has 70.1 (L=0.53 simulates at 51.4).} -220 285 0 0 0.4 0.4 {}
C {devices/iopin.sym} -220 -900 0 1 {name=p1 lab=refp}
C {devices/iopin.sym} -220 -860 0 1 {name=p2 lab=refn}
C {devices/iopin.sym} -220 -820 0 1 {name=p3 lab=vss}
C {devices/iopin.sym} 1040 -900 0 0 {name=p4 lab=t1}
C {devices/iopin.sym} 1040 -875 0 0 {name=p5 lab=t2}
C {devices/iopin.sym} 1040 -850 0 0 {name=p6 lab=t3}
C {devices/iopin.sym} 1040 -825 0 0 {name=p7 lab=t4}
C {devices/iopin.sym} 1040 -800 0 0 {name=p8 lab=t5}
C {devices/iopin.sym} 1040 -775 0 0 {name=p9 lab=t6}
C {devices/iopin.sym} 1040 -750 0 0 {name=p10 lab=t7}
C {devices/iopin.sym} 1040 -725 0 0 {name=p11 lab=t8}
C {devices/iopin.sym} 1040 -700 0 0 {name=p12 lab=t9}
C {devices/iopin.sym} 1040 -675 0 0 {name=p13 lab=t10}
C {devices/iopin.sym} 1040 -650 0 0 {name=p14 lab=t11}
C {devices/iopin.sym} 1040 -625 0 0 {name=p15 lab=t12}
C {devices/iopin.sym} 1040 -600 0 0 {name=p16 lab=t13}
C {devices/iopin.sym} 1040 -575 0 0 {name=p17 lab=t14}
C {devices/iopin.sym} 1040 -550 0 0 {name=p18 lab=t15}
C {devices/iopin.sym} 1040 -525 0 0 {name=p19 lab=t16}
C {devices/iopin.sym} 1040 -500 0 0 {name=p20 lab=t17}
C {devices/iopin.sym} 1040 -475 0 0 {name=p21 lab=t18}
C {devices/iopin.sym} 1040 -450 0 0 {name=p22 lab=t19}
C {devices/iopin.sym} 1040 -425 0 0 {name=p23 lab=t20}
C {devices/iopin.sym} 1040 -400 0 0 {name=p24 lab=t21}
C {devices/iopin.sym} 1040 -375 0 0 {name=p25 lab=t22}
C {devices/iopin.sym} 1040 -350 0 0 {name=p26 lab=t23}
C {devices/iopin.sym} 1040 -325 0 0 {name=p27 lab=t24}
C {devices/iopin.sym} 1040 -300 0 0 {name=p28 lab=t25}
C {devices/iopin.sym} 1040 -275 0 0 {name=p29 lab=t26}
C {devices/iopin.sym} 1040 -250 0 0 {name=p30 lab=t27}
C {devices/iopin.sym} 1040 -225 0 0 {name=p31 lab=t28}
C {devices/iopin.sym} 1040 -200 0 0 {name=p32 lab=t29}
C {devices/iopin.sym} 1040 -175 0 0 {name=p33 lab=t30}
C {devices/iopin.sym} 1040 -150 0 0 {name=p34 lab=t31}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=R1
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -120 0 0 {name=R2
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -240 0 0 {name=R3
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -360 0 0 {name=R4
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -480 0 0 {name=R5
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -600 0 0 {name=R6
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -720 0 0 {name=R7
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 -840 0 0 {name=R8
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -840 2 1 {name=R9
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -720 2 1 {name=R10
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -600 2 1 {name=R11
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -480 2 1 {name=R12
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -360 2 1 {name=R13
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -240 2 1 {name=R14
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 -120 2 1 {name=R15
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 280 0 2 1 {name=R16
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 0 0 0 {name=R17
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -120 0 0 {name=R18
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -240 0 0 {name=R19
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -360 0 0 {name=R20
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -480 0 0 {name=R21
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -600 0 0 {name=R22
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -720 0 0 {name=R23
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 560 -840 0 0 {name=R24
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -840 2 1 {name=R25
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -720 2 1 {name=R26
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -600 2 1 {name=R27
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -480 2 1 {name=R28
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -360 2 1 {name=R29
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -240 2 1 {name=R30
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 -120 2 1 {name=R31
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
C {sky130_fd_pr/res_high_po_5p73.sym} 840 0 2 1 {name=R32
L=0.60
model=res_high_po_5p73
spiceprefix=X
mult=2}
N 0 30 0 70 {lab=refn}
N 0 -30 0 -60 {lab=t1}
N 0 -60 0 -90 {lab=t1}
N 0 -60 40 -60 {lab=t1}
N 0 -150 0 -180 {lab=t2}
N 0 -180 0 -210 {lab=t2}
N 0 -180 40 -180 {lab=t2}
N 0 -270 0 -300 {lab=t3}
N 0 -300 0 -330 {lab=t3}
N 0 -300 40 -300 {lab=t3}
N 0 -390 0 -420 {lab=t4}
N 0 -420 0 -450 {lab=t4}
N 0 -420 40 -420 {lab=t4}
N 0 -510 0 -540 {lab=t5}
N 0 -540 0 -570 {lab=t5}
N 0 -540 40 -540 {lab=t5}
N 0 -630 0 -660 {lab=t6}
N 0 -660 0 -690 {lab=t6}
N 0 -660 40 -660 {lab=t6}
N 0 -750 0 -780 {lab=t7}
N 0 -780 0 -810 {lab=t7}
N 0 -780 40 -780 {lab=t7}
N 0 -870 0 -910 {lab=t8}
N 0 -910 140 -910 {lab=t8}
N 140 -910 280 -910 {lab=t8}
N 280 -910 280 -870 {lab=t8}
N 280 -810 280 -780 {lab=t9}
N 280 -780 280 -750 {lab=t9}
N 280 -780 320 -780 {lab=t9}
N 280 -690 280 -660 {lab=t10}
N 280 -660 280 -630 {lab=t10}
N 280 -660 320 -660 {lab=t10}
N 280 -570 280 -540 {lab=t11}
N 280 -540 280 -510 {lab=t11}
N 280 -540 320 -540 {lab=t11}
N 280 -450 280 -420 {lab=t12}
N 280 -420 280 -390 {lab=t12}
N 280 -420 320 -420 {lab=t12}
N 280 -330 280 -300 {lab=t13}
N 280 -300 280 -270 {lab=t13}
N 280 -300 320 -300 {lab=t13}
N 280 -210 280 -180 {lab=t14}
N 280 -180 280 -150 {lab=t14}
N 280 -180 320 -180 {lab=t14}
N 280 -90 280 -60 {lab=t15}
N 280 -60 280 -30 {lab=t15}
N 280 -60 320 -60 {lab=t15}
N 280 30 280 70 {lab=t16}
N 280 70 420 70 {lab=t16}
N 420 70 560 70 {lab=t16}
N 560 70 560 30 {lab=t16}
N 560 -30 560 -60 {lab=t17}
N 560 -60 560 -90 {lab=t17}
N 560 -60 600 -60 {lab=t17}
N 560 -150 560 -180 {lab=t18}
N 560 -180 560 -210 {lab=t18}
N 560 -180 600 -180 {lab=t18}
N 560 -270 560 -300 {lab=t19}
N 560 -300 560 -330 {lab=t19}
N 560 -300 600 -300 {lab=t19}
N 560 -390 560 -420 {lab=t20}
N 560 -420 560 -450 {lab=t20}
N 560 -420 600 -420 {lab=t20}
N 560 -510 560 -540 {lab=t21}
N 560 -540 560 -570 {lab=t21}
N 560 -540 600 -540 {lab=t21}
N 560 -630 560 -660 {lab=t22}
N 560 -660 560 -690 {lab=t22}
N 560 -660 600 -660 {lab=t22}
N 560 -750 560 -780 {lab=t23}
N 560 -780 560 -810 {lab=t23}
N 560 -780 600 -780 {lab=t23}
N 560 -870 560 -910 {lab=t24}
N 560 -910 700 -910 {lab=t24}
N 700 -910 840 -910 {lab=t24}
N 840 -910 840 -870 {lab=t24}
N 840 -810 840 -780 {lab=t25}
N 840 -780 840 -750 {lab=t25}
N 840 -780 880 -780 {lab=t25}
N 840 -690 840 -660 {lab=t26}
N 840 -660 840 -630 {lab=t26}
N 840 -660 880 -660 {lab=t26}
N 840 -570 840 -540 {lab=t27}
N 840 -540 840 -510 {lab=t27}
N 840 -540 880 -540 {lab=t27}
N 840 -450 840 -420 {lab=t28}
N 840 -420 840 -390 {lab=t28}
N 840 -420 880 -420 {lab=t28}
N 840 -330 840 -300 {lab=t29}
N 840 -300 840 -270 {lab=t29}
N 840 -300 880 -300 {lab=t29}
N 840 -210 840 -180 {lab=t30}
N 840 -180 840 -150 {lab=t30}
N 840 -180 880 -180 {lab=t30}
N 840 -90 840 -60 {lab=t31}
N 840 -60 840 -30 {lab=t31}
N 840 -60 880 -60 {lab=t31}
N 840 30 840 70 {lab=refp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -120 0 0 {name=l2 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -360 0 0 {name=l4 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -840 0 0 {name=l9 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -720 0 0 {name=l10 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -600 0 0 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -480 0 0 {name=l12 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -360 0 0 {name=l13 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -240 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 -120 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 0 {name=l17 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -120 0 0 {name=l18 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -240 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -360 0 0 {name=l20 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -480 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -600 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -720 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 -840 0 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -840 0 0 {name=l25 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -720 0 0 {name=l26 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -600 0 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -480 0 0 {name=l28 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l29 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -240 0 0 {name=l30 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 -120 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 820 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 0 70 0 0 {name=l33 sig_type=std_logic lab=refn}
C {devices/lab_pin.sym} 40 -60 2 0 {name=l34 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 40 -180 2 0 {name=l35 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 40 -300 2 0 {name=l36 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 40 -420 2 0 {name=l37 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 40 -540 2 0 {name=l38 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 40 -660 2 0 {name=l39 sig_type=std_logic lab=t6}
C {devices/lab_pin.sym} 40 -780 2 0 {name=l40 sig_type=std_logic lab=t7}
C {devices/lab_wire.sym} 140 -910 0 0 {name=l41 sig_type=std_logic lab=t8}
C {devices/lab_pin.sym} 320 -780 2 0 {name=l42 sig_type=std_logic lab=t9}
C {devices/lab_pin.sym} 320 -660 2 0 {name=l43 sig_type=std_logic lab=t10}
C {devices/lab_pin.sym} 320 -540 2 0 {name=l44 sig_type=std_logic lab=t11}
C {devices/lab_pin.sym} 320 -420 2 0 {name=l45 sig_type=std_logic lab=t12}
C {devices/lab_pin.sym} 320 -300 2 0 {name=l46 sig_type=std_logic lab=t13}
C {devices/lab_pin.sym} 320 -180 2 0 {name=l47 sig_type=std_logic lab=t14}
C {devices/lab_pin.sym} 320 -60 2 0 {name=l48 sig_type=std_logic lab=t15}
C {devices/lab_wire.sym} 420 70 0 0 {name=l49 sig_type=std_logic lab=t16}
C {devices/lab_pin.sym} 600 -60 2 0 {name=l50 sig_type=std_logic lab=t17}
C {devices/lab_pin.sym} 600 -180 2 0 {name=l51 sig_type=std_logic lab=t18}
C {devices/lab_pin.sym} 600 -300 2 0 {name=l52 sig_type=std_logic lab=t19}
C {devices/lab_pin.sym} 600 -420 2 0 {name=l53 sig_type=std_logic lab=t20}
C {devices/lab_pin.sym} 600 -540 2 0 {name=l54 sig_type=std_logic lab=t21}
C {devices/lab_pin.sym} 600 -660 2 0 {name=l55 sig_type=std_logic lab=t22}
C {devices/lab_pin.sym} 600 -780 2 0 {name=l56 sig_type=std_logic lab=t23}
C {devices/lab_wire.sym} 700 -910 0 0 {name=l57 sig_type=std_logic lab=t24}
C {devices/lab_pin.sym} 880 -780 2 0 {name=l58 sig_type=std_logic lab=t25}
C {devices/lab_pin.sym} 880 -660 2 0 {name=l59 sig_type=std_logic lab=t26}
C {devices/lab_pin.sym} 880 -540 2 0 {name=l60 sig_type=std_logic lab=t27}
C {devices/lab_pin.sym} 880 -420 2 0 {name=l61 sig_type=std_logic lab=t28}
C {devices/lab_pin.sym} 880 -300 2 0 {name=l62 sig_type=std_logic lab=t29}
C {devices/lab_pin.sym} 880 -180 2 0 {name=l63 sig_type=std_logic lab=t30}
C {devices/lab_pin.sym} 880 -60 2 0 {name=l64 sig_type=std_logic lab=t31}
C {devices/lab_pin.sym} 840 70 2 0 {name=l65 sig_type=std_logic lab=refp}
C {devices/title.sym} -320 390 0 0 {name=l0 author="lvf lab 1 - reference ladder"}
