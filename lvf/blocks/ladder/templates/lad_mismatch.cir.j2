* {{ title }}
* Bench: ladder mismatch Monte Carlo, {{ n }} draws, seed {{ seed }}, on the {{ models }} models
* (resistor mismatch on); references as in the static bench. Each draw: mc_source, then op.
* Rendered by lvf from lvf/blocks/ladder/templates/lad_mismatch.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "lad_common.cir.j2" %}
Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}

.control
set num_threads=1
setseed {{ seed }}
echo "RESULT seed $rndseed"
let k = 0
repeat {{ n }}
  mc_source
  op
{% for j in taps %}  let d = v(t{{ j }}) - v(refn)
  echo "RESULT d{{ j }}_$&k $&d"
{% endfor %}  let k = k + 1
end
.endc
.end
