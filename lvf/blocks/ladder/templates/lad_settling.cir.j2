* {{ title }}
* Bench: ladder settling, corner {{ corner }}. Two copies of the ladder, references as in the static
* bench; single-ended drive (every tap loaded by c_total/31 = {{ c_tap }} F to vin) and differential
* drive (c_total/62 = {{ c_half }} F to vinp and to vinn). The inputs step by the full scale at the start
* of a track phase ({{ t_start }} s, edge {{ t_edge }} s); the taps are read at the latch instant,
* half a period later ({{ t_latch }} s), against their values before the step.
* Rendered by lvf from lvf/blocks/ladder/templates/lad_settling.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "lad_common.cir.j2" %}
.options reltol={{ reltol }} abstol=1e-15 vntol={{ vntol }} chgtol=1e-20
Vin vin 0 pwl(0 {{ v_lo }} {{ t_start }} {{ v_lo }} {{ t_start + t_edge }} {{ v_hi }})
Vinp vinp 0 pwl(0 {{ v_lo }} {{ t_start }} {{ v_lo }} {{ t_start + t_edge }} {{ v_hi }})
Vinn vinn 0 pwl(0 {{ v_hi }} {{ t_start }} {{ v_hi }} {{ t_start + t_edge }} {{ v_lo }})
Xse {{ se_ports|join(' ') }} {{ dut_cell }}
Xdf {{ df_ports|join(' ') }} {{ dut_cell }}
{% for k in taps %}Cse{{ k }} se_t{{ k }} vin {{ c_tap }}
Cdp{{ k }} df_t{{ k }} vinp {{ c_half }}
Cdn{{ k }} df_t{{ k }} vinn {{ c_half }}
{% endfor %}
.control
set num_threads=1
set filetype=binary
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
* error of each tap: its value less its value at t = 0 (the operating point before the step)
{% for k in taps %}let ese = v(se_t{{ k }}) - v(se_t{{ k }})[0]
let edf = v(df_t{{ k }}) - v(df_t{{ k }})[0]
meas tran ese{{ k }} find ese at={{ t_latch }}
meas tran edf{{ k }} find edf at={{ t_latch }}
echo "RESULT ese{{ k }} $&ese{{ k }}"
echo "RESULT edf{{ k }} $&edf{{ k }}"
{% endfor %}write {{ raw }} v(vin) v(vinp) v(vinn){% for k in taps %} v(se_t{{ k }}) v(df_t{{ k }}){% endfor %}

.endc
.end
