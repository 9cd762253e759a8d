* {{ title }}
* Bench: the preamp's DC transfer at every tap, corner {{ corner }} (lvf/blocks/preamp/templates/pre_dc.cir.j2).
* Slice k compares (inp - inn) with (refp - refn) = the ideal threshold (k - 16) LSB: refp and refn
* are ideal taps vcm_in +- (k - 16) LSB / 2. For each tap a DC sweep of vd = inp - inn over
* +-{{ sweep_lsb }} LSB about the threshold gives the zero crossing of outp - outn (the threshold), the
* slope there (the gain) and the output common mode there; at the end taps, the tails' and pairs'
* vds and vdsat. At the mid tap: the operating point (the DUT's supply current), an AC gain at
* {{ f_gain }} Hz (the DC slope's second method), and the input capacitance of the refp gate from
* the imaginary part of its source's current at {{ f_cin }} Hz. No load: DC does not see the
* comparator's gates (pre_noise.cir.j2 has it, for the bandwidth). Rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "pre_common.cir.j2" %}

Vd vd 0 dc 0 ac 1
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Vrefp refp 0 dc {{ vcm_in }} ac 0
Vrefn refn 0 dc {{ vcm_in }}
Xdut vdda vss inp inn refp refn outp outn vbn vbp eq eqb {{ dut_cell }}

.control
set num_threads=1
{% for k, th in taps %}alter vrefp dc = {{ vcm_in + th / 2 }}
alter vrefn dc = {{ vcm_in - th / 2 }}
dc vd {{ th - sweep }} {{ th + sweep }} {{ sweep_step }}
let vo = v(outp) - v(outn)
let cmo = (v(outp) + v(outn)) / 2
let gs = deriv(vo)
meas dc z{{ k }} when vo=0 cross=1
meas dc g{{ k }} find gs when vo=0 cross=1
meas dc cm{{ k }} find cmo when vo=0 cross=1
echo "RESULT z{{ k }} $&z{{ k }}"
echo "RESULT g{{ k }} $&g{{ k }}"
echo "RESULT cm{{ k }} $&cm{{ k }}"
{% if k in sat_taps %}alter vd dc = {{ th }}
op
{% for d in must_sat %}let vds = @m.xdut.{{ d|lower }}.msky130_fd_pr__nfet_01v8_lvt[vds]
let vdsat = @m.xdut.{{ d|lower }}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
echo "RESULT vds_{{ d|lower }}_{{ k }} $&vds"
echo "RESULT vdsat_{{ d|lower }}_{{ k }} $&vdsat"
{% endfor %}{% endif %}{% endfor %}
alter vrefp dc = {{ vcm_in }}
alter vrefn dc = {{ vcm_in }}
alter vd dc = 0
op
let idd = -i(vdda)
echo "RESULT idd $&idd"
{% if probe_tails %}let ita = @m.xdut.xta.msky130_fd_pr__nfet_01v8_lvt[id]
let itb = @m.xdut.xtb.msky130_fd_pr__nfet_01v8_lvt[id]
echo "RESULT ita $&ita"
echo "RESULT itb $&itb"
{% endif %}echo "RESULT vbp $&v(vbp)"
ac lin 1 {{ f_gain }} {{ f_gain }}
let gac = mag(v(outp) - v(outn))
echo "RESULT gac $&gac"
alter @vd[acmag] = 0
alter @vrefp[acmag] = 1
ac lin 1 {{ f_cin }} {{ f_cin }}
let cin = abs(imag(i(vrefp))) / (2 * 3.14159265358979 * {{ f_cin }})
echo "RESULT cin $&cin"
.endc
.end
