* {{ title }}
* Bench: the preamp's input-referred noise, corner {{ corner }} (lvf/blocks/preamp/templates/pre_noise.cir.j2).
* At the mid tap's threshold (every input at vcm_in), the outputs loaded by the comparator in its
* track phase: .noise of v(outp, outn) from {{ f_start }} Hz to {{ f_stop }} Hz, far past the
* preamp's pole, so the total is what the comparator samples; divided by the gain at {{ f_gain }} Hz
* it is referred to the input; the -3 dB frequency of the same load. ngspice runs .noise with its SPARSE solver (KLU refuses it).
* Rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "pre_common.cir.j2" %}

Vd vd 0 dc 0 ac 1
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Xdut vdda vss inp inn cm cm outp outn vbn vbp eq eqb {{ dut_cell }}
Xcmp vdd vss vss vdd outp outn cqp cqn comparator

.control
set num_threads=1
op
ac lin 1 {{ f_gain }} {{ f_gain }}
let gac = mag(v(outp) - v(outn))
echo "RESULT gac $&gac"
ac dec 50 {{ f_gain }} {{ f_stop }}
let gn = mag(v(outp) - v(outn))
let gn = gn / gn[0]
meas ac f3 when gn=0.7071 fall=1
echo "RESULT f3 $&f3"
noise v(outp,outn) vd dec {{ points }} {{ f_start }} {{ f_stop }}
* the current plot is the integrated noise; the one before it the spectral densities
let ot = onoise_total
echo "RESULT onoise_total $&ot"
setplot previous
let on = onoise_spectrum
wrdata noise_spectrum.txt on
.endc
.end
