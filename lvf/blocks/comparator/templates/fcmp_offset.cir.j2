* {{ title }}
{% if mismatch %}* Bench: comparator input offset by mismatch Monte Carlo ({{ n_mc }} draws, seed {{ seed }}), corner {{ corner }}.
{% else %}* Bench: comparator systematic input offset (no mismatch), corner {{ corner }}.
{% endif %}
* Rendered by lvf from lvf/blocks/comparator/templates/fcmp_offset.cir.j2 (the ramp's first positive
* decision is looked for after the first period, where the RS latch leaves its operating point);
* rerun with: ngspice -b bench.cir
* Each draw: (1) bisection on a DC differential input, {{ n_bisect }} steps, each a short
* transient of {{ n_bis_periods }} clock periods read at the end of the last latch phase;
* (2) a slow ramp of the differential input from -{{ v_range }} V to +{{ v_range }} V over
* {{ n_ramp }} periods; the first period that decides positive brackets the offset.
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
* differential input vd = vbis + vra * ramp(t), ramp from -1 to +1 over the ramp record
Vcm cm 0 {{ vcm }}
Vbis bis 0 dc 0
Vra ra 0 dc 0
Vrs rs 0 pwl(0 -1 {{ t_ramp }} 1)
Bd d 0 V=v(bis)+v(ra)*v(rs)
Binp inp 0 V=v(cm)+v(d)/2
Binn inn 0 V=v(cm)-v(d)/2
Xdut {{ dut_ports|join(' ') }} {{ dut_cell }}
Coutp outp 0 {{ c_out }}
Coutn outn 0 {{ c_out }}

.control
set num_threads=1
{% if mismatch %}setseed {{ seed }}
echo "RESULT seed $rndseed"
{% endif %}let k = 0
repeat {{ n_mc }}
{% if mismatch %}  mc_source
{% endif %}  alter vra dc = 0
  let lo = -{{ v_range }}
  let hi = {{ v_range }}
  repeat {{ n_bisect }}
    let mid = (lo + hi) / 2
    alter vbis dc = mid
    tran {{ t_step }} {{ t_bis }} 0 {{ t_step }}
    meas tran vp find v(outp) at={{ t_bis_sample }}
    meas tran vn find v(outn) at={{ t_bis_sample }}
    if vp > vn
      let hi = mid
    else
      let lo = mid
    end
  end
  let vos = (lo + hi) / 2
  echo "RESULT bis$&k $&vos"
  alter vbis dc = 0
  alter vra dc = {{ v_range }}
  tran {{ t_step }} {{ t_ramp }} 0 {{ t_step }}
  meas tran tfirst when v(outp)={{ vdd / 2 }} rise=1 td={{ t_period }}
  echo "RESULT tfirst$&k $&tfirst"
  let k = k + 1
end
.endc
.end
