* latch input-referred noise (transient noise): corner {{ corner }} {{ temp }} C, seed {{ seed }}
* Method: the input pair's channel thermal noise 4kT*gamma/gm (gm from latch_gm deck, gamma
* {{ gamma }}) as voltage noise in series with each gate: Gaussian samples of rms {{ noise_na }} V
* every {{ noise_nt }} s, linearly interpolated (white to 1/(2 x {{ noise_nt }} s), as trnoise),
* drawn by numpy from the seed and written as PWL sources, so a seed gives the same decisions
* (ngspice's trnoise ignores setseed: measured, two runs of one deck differed). Noise starts
* {{ noise_lead }} s before the clock edge (earlier noise is erased by the precharge).
* Every decision is its own transient from the precharged operating point (clean reset, no
* memory of an earlier decision); {{ ncyc }} decisions per input level, decisions echoed,
* probit fit in Python. Other devices' noise and flicker noise are not included (the input
* pair dominates during integration).
{% include "latch_common.cir.j2" %}
.control
{% for d in decisions %}
alter @vsp[pwl] = [ {{ d.p }} ]
alter @vsn[pwl] = [ {{ d.n }} ]
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
let dec = v(outp)[length(v(outp)) - 1] - v(outn)[length(v(outn)) - 1]
echo RESULT dec_{{ d.level }}_{{ d.k }} $&dec
destroy all
{% endfor %}
echo RESULT done 1
.endc
.end
