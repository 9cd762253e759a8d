* ladder_long20: the reference ladder with segment XR20 (t19-t20) 10 % high: L=0.707 (110 ohm a resistor)
* 32 equal res_high_po segments from refn (XR1) through t1..t31 to refp (XR32);
* a segment is two sky130_fd_pr__res_high_po_5p73 L=0.53 in parallel (50 ohm).
.subckt ladder refp refn vss t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
XR1 refn t1 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR2 t1 t2 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR3 t2 t3 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR4 t3 t4 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR5 t4 t5 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR6 t5 t6 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR7 t6 t7 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR8 t7 t8 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR9 t8 t9 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR10 t9 t10 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR11 t10 t11 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR12 t11 t12 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR13 t12 t13 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR14 t13 t14 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR15 t14 t15 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR16 t15 t16 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR17 t16 t17 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR18 t17 t18 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR19 t18 t19 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR20 t19 t20 vss sky130_fd_pr__res_high_po_5p73 L=0.707 mult=2 m=2
XR21 t20 t21 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR22 t21 t22 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR23 t22 t23 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR24 t23 t24 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR25 t24 t25 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR26 t25 t26 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR27 t26 t27 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR28 t27 t28 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR29 t28 t29 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR30 t29 t30 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR31 t30 t31 vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
XR32 t31 refp vss sky130_fd_pr__res_high_po_5p73 L=0.53 mult=2 m=2
.ends ladder
