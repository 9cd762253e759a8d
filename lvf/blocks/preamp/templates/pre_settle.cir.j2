* {{ title }}
* Bench: the preamp's settling within the track phase, corner {{ corner }}
* (lvf/blocks/preamp/templates/pre_settle.cir.j2). Four copies of the cell at the mid tap, each
* loaded by the comparator (lab 3's reference) clocked at 200 MS/s. Copies up and dn hold
* -{{ fs }} V and +{{ fs }} V (full scale) and step at {{ t_step }} s, the start of a track
* phase, to +{{ od }} V and -{{ od }} V (half an LSB of the other sign), where the equaliser shorts
* the outputs for {{ t_eq }} s; copies sup and sdn hold
* +{{ od }} V and -{{ od }} V throughout. At the latch instant ({{ t_read }} s) the stepped copy's
* outp - outn less its steady copy's is the residue; over the steady copy's output per volt of
* input it is referred to the input. Rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "pre_common.cir.j2" %}

Vclk clk 0 pulse(0 {{ vdd }} {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
Vclkb clkb 0 pulse({{ vdd }} 0 {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
* the clock generator's equalise pulse: eq high (eqb low) for the first {{ t_eq }} s of each track phase
Veq eq 0 pulse(0 {{ vdd }} {{ t_period }} {{ t_edge }} {{ t_edge }} {{ t_eq }} {{ t_period }})
Veqb eqb 0 pulse({{ vdd }} 0 {{ t_period }} {{ t_edge }} {{ t_edge }} {{ t_eq }} {{ t_period }})
{% for name, v0, v1 in copies %}Vd{{ name }} d{{ name }} 0 pwl(0 {{ v0 }} {{ t_step }} {{ v0 }} {{ t_step + t_edge }} {{ v1 }})
Ep{{ name }} ip{{ name }} cm d{{ name }} 0 0.5
En{{ name }} in{{ name }} cm d{{ name }} 0 -0.5
X{{ name }} vdda vss ip{{ name }} in{{ name }} cm cm op{{ name }} on{{ name }} vbn vbp eq eqb {{ dut_cell }}
Xc{{ name }} vdd vss clk clkb op{{ name }} on{{ name }} q{{ name }}p q{{ name }}n comparator
{% endfor %}
.control
set num_threads=1
tran {{ t_max_step }} {{ t_stop }} 0 {{ t_max_step }}
{% for name, v0, v1 in copies %}let d{{ name }} = v(op{{ name }}) - v(on{{ name }})
meas tran o{{ name }} find d{{ name }} at={{ t_read }}
echo "RESULT o{{ name }} $&o{{ name }}"
{% endfor %}
.endc
.end
