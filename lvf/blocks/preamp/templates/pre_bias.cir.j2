* {{ title }}
* Bench: the replica bias of the preamp, corner {{ corner }} (lvf/blocks/preamp/templates/pre_bias.cir.j2).
* The converter's shared bias: vbn from the diode (as in every bench), and vbp such that a copy of
* the cell with every input at vcm_in has its output common mode at vcm_cmp ({{ vcm_cmp }} V). An
* ideal loop of gain {{ loop_gain }} sets vbp at the operating point; every other bench of this corner
* holds vbp at the value it prints. Rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vcm cm 0 {{ vcm_in }}
Ibias vdd vbn {{ i_bias }}
Xbias vbn vbn vss vss sky130_fd_pr__nfet_01v8_lvt W={{ bias_w }} L={{ bias_l }} nf={{ bias_nf }}
Veq eq 0 0
Veqb eqb 0 {{ vdd }}
Xrep vdd vss cm cm cm cm repp repn vbn vbp eq eqb {{ dut_cell }}
Eloop vbp vstart repcm vcmc {{ loop_gain }}
Vstart vstart 0 {{ vbp_start }}
Vcmc vcmc 0 {{ vcm_cmp }}
Ercm repcm 0 POLY(2) repp 0 repn 0 0 0.5 0.5

.control
set num_threads=1
op
echo "RESULT vbp $&v(vbp)"
echo "RESULT cm $&v(repcm)"
.endc
.end
