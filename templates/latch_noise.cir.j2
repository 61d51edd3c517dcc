* latch input-referred noise (transient noise): corner {{ corner }} {{ temp }} C, seed {{ seed }}
* Method: the input pair's channel thermal noise 4kT*gamma/gm (gm from latch_gm deck, gamma
* {{ gamma }}) as trnoise voltage sources in series with each gate; {{ ncyc }} clock cycles per input
* level, decisions counted, probit fit in Python. Other devices' noise and flicker noise are not
* included (the input pair dominates during integration).
{% include "latch_common.cir.j2" %}
.control
set wr_singlescale
set wr_vecnames
setseed {{ seed }}
{% for lvl in levels %}
alter vsp dc = {{ vcm + lvl / 2 }}
alter vsn dc = {{ vcm - lvl / 2 }}
tran {{ tstep }} {{ ncyc * period }} 0 {{ tstep }}
wrdata noise_{{ loop.index0 }}.txt v(clk) v(outp) v(outn)
destroy all
{% endfor %}
echo RESULT done 1
.endc
.end
