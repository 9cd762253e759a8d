* {{ title }}
* Bench: ladder kickback, corner {{ corner }}. Two copies of the ladder, references held (AC ground):
* single-ended drive, every tap loaded by c_total/31 = {{ c_tap }} F to vin;
* differential drive, every tap loaded by c_total/62 = {{ c_half }} F to vinp and to vinn, vinn = -vinp.
* One AC point per alpha = pi f R C, R = {{ r_total }} ohm (static bench), C = {{ c_total }} F;
* the mid-ladder tap t16 over the input, beside the lead paper's eq. 1 and eq. 2.
* Rendered by lvf from lvf/blocks/ladder/templates/lad_kickback.cir.j2; rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "lad_common.cir.j2" %}
Vin vin 0 dc {{ vcm }} ac 1
Vinp vinp 0 dc {{ vcm }} ac 1
Vinn vinn 0 dc {{ vcm }} ac 1 180
Xse {{ se_ports|join(' ') }} {{ dut_cell }}
Xdf {{ df_ports|join(' ') }} {{ dut_cell }}
{% for k in taps %}Cse{{ k }} se_t{{ k }} vin {{ c_tap }}
Cdp{{ k }} df_t{{ k }} vinp {{ c_half }}
Cdn{{ k }} df_t{{ k }} vinn {{ c_half }}
{% endfor %}
.control
set num_threads=1
{% for f in freqs %}ac lin 1 {{ f }} {{ f }}
let hse = v(se_t{{ mid }}) / v(vin)
let hdf = v(df_t{{ mid }}) / v(vinp)
let a = real(hse)
let b = imag(hse)
let c = real(hdf)
let d = imag(hdf)
echo "RESULT se_re{{ loop.index0 }} $&a"
echo "RESULT se_im{{ loop.index0 }} $&b"
echo "RESULT df_re{{ loop.index0 }} $&c"
echo "RESULT df_im{{ loop.index0 }} $&d"
{% endfor %}.endc
.end
