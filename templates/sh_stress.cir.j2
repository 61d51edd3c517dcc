{% include "sh_common.j2" %}
* device voltage stress: full-scale sine as in the FFT bench; every cell node written out,
* largest voltage across each device terminal pair computed in Python (measures_sh.stress)
Vin vin 0 sin({{ vcm }} {{ amp_full }} {{ fin }} 0 0 0)
Vclk clk 0 pulse(0 {{ vdd }} {{ t_hold }} {{ tedge }} {{ tedge }} {{ t_track }} {{ 1 / fs }})
.control
tran {{ tstep_s }} {{ tstop }} 0 {{ tstep_s }}
set wr_vecnames
set wr_singlescale
wrdata {{ wavefile }}{% for n in nodes %} v({{ n }}){% endfor %}

echo RESULT done 1
.endc
.end
