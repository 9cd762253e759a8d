* {{ title }}
* Bench: comparator decisions, delay and power at {{ "%.0f"|format(f_clk/1e6) }} MS/s, corner {{ corner }}.
* Rendered by lvf from lvf/blocks/comparator/templates/fcmp_decisions.cir.j2; rerun with: ngspice -b bench.cir
* Clock low = track (reset on), clock high = latch. Period k holds input vd[k] (differential),
* set at the start of its track phase; its decision is read just before the clock falls. Its delay is
* the later of two: the clock's rise to the rising output's and to the falling output's half-supply
* crossing (tcq, tcqf).
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}
.option method=gear noinit

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vclk clk 0 pulse(0 {{ vdd }} {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
Vclkb clkb 0 pulse({{ vdd }} 0 {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
Vinp {{ noise.minus if noise else 'inp' }} 0 pwl({{ pwl_inp }})
Vinn inn 0 pwl({{ pwl_inn }})
{% if noise %}* noise: {{ noise.sigma_v }} V rms in series with inp, a new Gaussian sample each period
{% for line in noise.lines %}{{ line }}
{% endfor %}{{ noise.options }}
{% endif %}Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}
Coutp outp 0 {{ c_out }}
Coutn outn 0 {{ c_out }}

.control
set num_threads=1
set filetype=binary
{% if noise %}echo "RESULT seed $rndseed"
{% endif %}tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
{% for k in range(n_warm, n_periods) %}
meas tran dp{{ k }} find v(outp) at={{ t_sample[k] }}
meas tran dn{{ k }} find v(outn) at={{ t_sample[k] }}
meas tran tcq{{ k }} trig v(clk) val={{ vdd / 2 }} rise=1 td={{ t_track[k] }} targ v({{ 'outp' if vd[k] > 0 else 'outn' }}) val={{ vdd / 2 }} rise=1 td={{ t_track[k] }}
meas tran tcqf{{ k }} trig v(clk) val={{ vdd / 2 }} rise=1 td={{ t_track[k] }} targ v({{ 'outn' if vd[k] > 0 else 'outp' }}) val={{ vdd / 2 }} fall=1 td={{ t_track[k] }}
echo "RESULT dp{{ k }} $&dp{{ k }}"
echo "RESULT dn{{ k }} $&dn{{ k }}"
echo "RESULT tcq{{ k }} $&tcq{{ k }}"
echo "RESULT tcqf{{ k }} $&tcqf{{ k }}"
{% endfor %}
meas tran iavg avg i(vdd) from={{ t_power_from }} to={{ t_stop }}
meas tran qsup integ i(vdd) from={{ t_power_from }} to={{ t_stop }}
echo "RESULT iavg $&iavg"
echo "RESULT qsup $&qsup"
write {{ raw }} v(clk) v(clkb) v(inp) v(inn) v(outp) v(outn) i(vdd){% if noise %} v({{ noise.minus }}){% endif %}
.endc
.end
