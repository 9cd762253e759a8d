* {{ title }}
* Bench: the replica bias of the preamp, corner {{ corner }} (lvf/blocks/preamp/templates/pre_bias.cir.j2).
* The converter's shared bias: vbn from the diode (as in every bench), and vbp such that a copy of
* the cell with every input at vcm_in has its output common mode at vcm_cmp ({{ vcm_cmp }} V): a DC
* sweep of vbp from vss to vdd in steps of {{ vbp_step }} V and the crossing of the replica's common
* mode with vcm_cmp (it falls as vbp rises and the bleed sources turn off). Where it does not cross,
* vbp is the rail the common mode asks for (vss: bleeders fully on, vdd: off). Every other bench of
* this corner holds vbp at the value it prints. Rerun with: ngspice -b bench.cir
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
Vbp vbp 0 0
Ercm repcm 0 POLY(2) repp 0 repn 0 0 0.5 0.5

.control
set num_threads=1
dc vbp 0 {{ vdd }} {{ vbp_step }}
let cmv = v(repcm)
let n = length(cmv)
let cm_on = cmv[0]
let cm_off = cmv[n - 1]
echo "RESULT cm_on $&cm_on"
echo "RESULT cm_off $&cm_off"
let vb = 0
if cm_on < {{ vcm_cmp }}
  let vb = 0
else
  if cm_off > {{ vcm_cmp }}
    let vb = {{ vdd }}
  else
    meas dc vbx when cmv={{ vcm_cmp }} cross=1
    let vb = vbx
  end
end
echo "RESULT vbp $&vb"
alter vbp dc = $&vb
op
echo "RESULT cm $&v(repcm)"
.endc
.end
