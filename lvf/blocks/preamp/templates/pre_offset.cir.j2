* {{ title }}
* Bench: the preamp's input offset by mismatch Monte Carlo, {{ n_mc }} draws, seed {{ seed }}, on the
* {{ models }} models (lvf/blocks/preamp/templates/pre_offset.cir.j2), at the mid tap (refp = refn
* = vcm_in). Each draw (mc_source: the kit's mismatch, bias and replica included): (1) bisection
* on vd = inp - inn, {{ n_bisect }} operating points, for the sign of outp - outn; (2) the transfer
* curve, a DC sweep of vd over +-{{ v_range }} V in steps of {{ v_step }} V, and its zero crossing.
* Rerun with: ngspice -b bench.cir
{% for e in expect %}* EXPECT {{ e }}
{% endfor %}
{% include "pre_common.cir.j2" %}

Vd vd 0 dc 0
Einp inp cm vd 0 0.5
Einn inn cm vd 0 -0.5
Xdut vdda vss inp inn cm cm outp outn vbn vbp eq eqb {{ dut_cell }}

.control
set num_threads=1
{% if mismatch %}setseed {{ seed }}
echo "RESULT seed $rndseed"
{% endif %}let k = 0
repeat {{ n_mc }}
{% if mismatch %}  mc_source
{% endif %}  let lo = -{{ v_range }}
  let hi = {{ v_range }}
  repeat {{ n_bisect }}
    let mid = (lo + hi) / 2
    alter vd dc = mid
    op
    if v(outp) > v(outn)
      let hi = mid
    else
      let lo = mid
    end
  end
  let vos = (lo + hi) / 2
  echo "RESULT bis$&k $&vos"
  dc vd -{{ v_range }} {{ v_range }} {{ v_step }}
  let vo = v(outp) - v(outn)
  meas dc zc when vo=0 cross=1
  echo "RESULT sweep$&k $&zc"
  let k = k + 1
end
.endc
.end
