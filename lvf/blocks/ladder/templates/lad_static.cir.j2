* {{ title }}
* Bench: ladder static, corner {{ corner }}: the references as ideal sources at vcm_in +- fs_diff/4
* ({{ v_refp }} V, {{ v_refn }} V), an operating point; tap voltages, reference currents.
* Rendered by lvf from lvf/blocks/ladder/templates/lad_static.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "lad_common.cir.j2" %}
Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}

.control
set num_threads=1
set filetype=binary
op
* current delivered by each reference (out of its + terminal)
let irefp = -i(vrefp)
let irefn = -i(vrefn)
let ivss = -i(vss)
echo "RESULT irefp $&irefp"
echo "RESULT irefn $&irefn"
echo "RESULT ivss $&ivss"
* each tap above refn (small numbers keep the echo's six digits)
{% for k in taps %}let d{{ k }} = v(t{{ k }}) - v(refn)
echo "RESULT d{{ k }} $&d{{ k }}"
{% endfor %}
write {{ raw }}
.endc
.end
