* {{ title }}
* Bench: the comparator's static noise case, corner {{ corner }}: the input held at a differential
* level of {{ "%.6g"|format(vd) }} V about {{ vcm }} V for {{ n_periods }} periods of the {{ "%.0f"|format(f_clk/1e6) }} MS/s clock
* ({{ n_warm }} warm-up), {% if noise_lines %}with a Gaussian noise source in series with inp, one sample a period changing
* at the start of the track phase.{% else %}with no noise source (noise off).{% endif %}
* Clock low = track, clock high = latch; Python reads outp and outn from the raw file just
* before each clock fall and counts the ones (outp high).
* Rendered by lvf from lvf/blocks/comparator/templates/cmp_noise_static.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}
{% if noise_lines %}{{ options }}
{% endif %}.option method=gear noinit

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vclk clk 0 pulse(0 {{ vdd }} {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
Vclkb clkb 0 pulse({{ vdd }} 0 {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
{% if noise_lines %}Vinp inp_dc 0 {{ vcm + vd / 2 }}
{% for line in noise_lines %}{{ line }}
{% endfor %}{% else %}Vinp inp 0 {{ vcm + vd / 2 }}
{% endif %}Vinn inn 0 {{ vcm - vd / 2 }}
Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}
Coutp outp 0 {{ c_out }}
Coutn outn 0 {{ c_out }}

.control
set num_threads=1
set filetype=binary
{% if noise_lines %}echo "RESULT seed $rndseed"
{% endif %}tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
write {{ raw }} v(clk) v(inp) v(inn) v(outp) v(outn)
.endc
.end
