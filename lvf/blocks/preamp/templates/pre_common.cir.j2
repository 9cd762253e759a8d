.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
{% if cmp_netlist %}.include {{ cmp_netlist }}
{% endif %}.temp {{ temp }}

* supplies: the DUT alone on vdda (its current is the power row), the bench's bias and loads on vdd
Vdda vdda 0 {{ vdd }}
Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vcm cm 0 {{ vcm_in }}
* the converter's shared bias (outside the slice): vbn is the gate of a diode-connected
* nfet_01v8_lvt W {{ bias_w }} L {{ bias_l }} nf {{ bias_nf }} that carries {{ i_bias }} A
Ibias vdd vbn {{ i_bias }}
Xbias vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W={{ bias_w }} L={{ bias_l }} nf={{ bias_nf }}
* vbp: the replica bias (pre_bias.cir.j2 found it for this corner: a copy of the cell with every
* input at vcm_in has its output common mode at vcm_cmp), held here by an ideal source.
Vvbp vbp 0 {{ vbp }}
{% if not eq_pulse %}* the equaliser off (eq low, eqb high): no clock in this bench
Veq eq 0 0
Veqb eqb 0 {{ vdd }}
{% endif %}