.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}
* ngspice 45 applies an instance's m= inside a nested kit subckt (res_high_po_5p73 calls
* res_high_po) only when that inner subckt is also called with m= somewhere. These calls hold
* both ends on ground and carry nothing; without them a segment of two in parallel (m=2)
* simulates at the resistance of one.
Xmfix_hpo 0 0 0 sky130_fd_pr__res_high_po w=5.73 l=1 m=1
Xmfix_xpo 0 0 0 sky130_fd_pr__res_xhigh_po w=5.73 l=1 m=1
Vrefp refp 0 dc {{ v_refp }}
Vrefn refn 0 dc {{ v_refn }}
Vss vss 0 0
