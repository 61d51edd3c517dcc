* latch input-referred noise (transient noise): corner {{ corner }} {{ temp }} C, seed {{ seed }}
* Method: the input pair's channel thermal noise 4kT*gamma/gm (gm from latch_gm deck, gamma
* {{ gamma }}) as trnoise voltage sources in series with each gate (band 1/(2 x {{ noise_nt }} s)).
* Every decision is its own transient from the precharged operating point (clean reset, no
* memory of an earlier decision), with its own noise seed; {{ ncyc }} decisions per input level,
* decisions echoed, probit fit in Python. Other devices' noise and flicker noise are not included
* (the input pair dominates during integration); ngspice has no transient noise of the models.
{% include "latch_common.cir.j2" %}
.control
let lvl = 0
let k = 0
{% for lvl in levels %}
alter vsp dc = {{ vcm + lvl / 2 }}
alter vsn dc = {{ vcm - lvl / 2 }}
let k = 0
while k < {{ ncyc }}
  let sd = {{ seed * 100000 + loop.index0 * 1000 }} + k
  setseed $&sd
  tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
  let dec = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
  echo RESULT dec_{{ loop.index0 }}_$&k $&dec
  destroy all
  let k = k + 1
end
{% endfor %}
echo RESULT done 1
.endc
.end
