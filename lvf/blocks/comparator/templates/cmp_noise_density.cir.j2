* {{ title }}
* Bench: the comparator's noise density, corner {{ corner }}. The first stage at its track-phase
* operating point: clk held low, clkb high, both inputs at {{ vcm }} V. A differential source vd
* (ac 1) drives inp and inn through ideal, noiseless VCVS; the output is the first stage's
* differential output v({{ out_p }}) - v({{ out_n }}).
* op: the devices' gm, gds, vds, vdsat (the hand calculation); ac: the output's gain and pole;
* noise: the output and input-referred densities.
* Rendered by lvf from lvf/blocks/comparator/templates/cmp_noise_density.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vclk clk 0 0
Vclkb clkb 0 {{ vdd }}
Vcm cm 0 {{ vcm }}
Vd vd 0 dc 0 ac 1
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}
Coutp outp 0 {{ c_out }}
Coutn outn 0 {{ c_out }}

.control
set num_threads=1
op
{% for name, expr in op %}let op{{ loop.index }} = {{ expr }}
echo "RESULT {{ name }} $&op{{ loop.index }}"
{% endfor %}
ac dec {{ points }} {{ f_start }} {{ f_stop }}
let hd = mag(v({{ out_p }}) - v({{ out_n }}))
wrdata {{ ac_file }} hd
meas ac a0 find hd at={{ f_ref }}
let a3 = a0 / sqrt(2)
meas ac fpole when hd=a3 fall=1
echo "RESULT a0 $&a0"
echo "RESULT fpole $&fpole"
noise v({{ out_p }},{{ out_n }}) vd dec {{ points }} {{ f_start }} {{ f_stop }}
setplot noise1
wrdata {{ noise_file }} onoise_spectrum inoise_spectrum
setplot noise2
let onoise_tot = onoise_total
echo "RESULT onoise_total $&onoise_tot"
.endc
.end
