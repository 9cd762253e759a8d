* {{ title }}
* Bench: the transient noise source alone, {{ n }} periods of {{ t_period }} s: one Gaussian sample a
* period (sigma {{ sigma_v }} V), changing {{ delay }} s after each period starts, into a resistor.
* Rendered by lvf from lvf/blocks/comparator/templates/cmp_noise_source.cir.j2; rerun with: ngspice -b bench.cir
* EXPECT seed
{{ options }}
{% for line in lines %}{{ line }}
{% endfor %}
Vref {{ minus }} 0 0
Rload {{ plus }} 0 1k

.control
set num_threads=1
set filetype=binary
echo "RESULT seed $rndseed"
tran {{ t_step }} {{ t_stop }} 0 {{ t_step }}
write {{ raw }} v({{ plus }}) v({{ minus }})
.endc
.end
