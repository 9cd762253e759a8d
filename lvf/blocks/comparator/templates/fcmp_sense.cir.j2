* {{ title }}
* Bench: the comparator's sense, independent of the decisions bench. The cell is wired by its
* port names to nodes of other names (inp -> {{ node.inp }}, outp -> {{ node.outp }}, ...), the input
* is held at +{{ "%g"|format(vd * 1e3) }} mV for two periods, then at -{{ "%g"|format(vd * 1e3) }} mV for two, and Python
* reads from the waveform which output is high at the end of each second latch phase.
* Rendered by lvf from lvf/blocks/comparator/templates/fcmp_sense.cir.j2; rerun with: ngspice -b bench.cir
.lib {{ model_lib }} {{ models }}
.include {{ dut_netlist }}
.temp {{ temp }}
.option method=gear noinit

Vdd {{ node.vdd }} 0 {{ vdd }}
Vss {{ node.vss }} 0 0
Vclk {{ node.clk }} 0 pulse(0 {{ vdd }} {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
Vclkb {{ node.clkb }} 0 pulse({{ vdd }} 0 {{ t_half }} {{ t_edge }} {{ t_edge }} {{ t_half - t_edge }} {{ t_period }})
Vinp {{ node.inp }} 0 pwl(0 {{ vcm + vd / 2 }} {{ t_swap }} {{ vcm + vd / 2 }} {{ t_swap + t_edge }} {{ vcm - vd / 2 }})
Vinn {{ node.inn }} 0 pwl(0 {{ vcm - vd / 2 }} {{ t_swap }} {{ vcm - vd / 2 }} {{ t_swap + t_edge }} {{ vcm + vd / 2 }})
Xdut {{ dut_nodes|join(' ') }} {{ dut_cell }}
Coa {{ node.outp }} 0 {{ c_out }}
Cob {{ node.outn }} 0 {{ c_out }}

.control
set num_threads=1
set filetype=binary
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
write {{ raw }} v({{ node.outp }}) v({{ node.outn }}) v({{ node.inp }}) v({{ node.inn }})
.endc
.end
