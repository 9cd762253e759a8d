* {{ title }}
* Bench: the comparator's operating point in the track phase (clk low, clkb high, both inputs at the
* common mode {{ vcm }} V), corner {{ corner }}: for every device vgs, vds, vdsat and id as the model
* reports them (a pfet's as source minus gate and source minus drain), and every node's voltage.
* A device is saturated when vds > vdsat.
* Rendered by lvf from lvf/blocks/comparator/templates/fcmp_headroom.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}

Vdd vdd 0 {{ vdd }}
Vss vss 0 0
Vclk clk 0 0
Vclkb clkb 0 {{ vdd }}
Vinp inp 0 {{ vcm }}
Vinn inn 0 {{ vcm }}
Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}
Coutp outp 0 {{ c_out }}
Coutn outn 0 {{ c_out }}

.control
set num_threads=1
op
echo "device vgs vds vdsat id"
{% for d in devices %}let g{{ loop.index }} = {{ d.ref }}[vgs]
let d{{ loop.index }} = {{ d.ref }}[vds]
let s{{ loop.index }} = {{ d.ref }}[vdsat]
let i{{ loop.index }} = {{ d.ref }}[id]
echo "{{ d.name }} $&g{{ loop.index }} $&d{{ loop.index }} $&s{{ loop.index }} $&i{{ loop.index }}"
echo "RESULT {{ d.name }}.vgs $&g{{ loop.index }}"
echo "RESULT {{ d.name }}.vds $&d{{ loop.index }}"
echo "RESULT {{ d.name }}.vdsat $&s{{ loop.index }}"
echo "RESULT {{ d.name }}.id $&i{{ loop.index }}"
{% endfor %}{% for n, ref in nodes %}let n{{ loop.index }} = v({{ ref }})
echo "RESULT v.{{ n }} $&n{{ loop.index }}"
{% endfor %}.endc
.end
