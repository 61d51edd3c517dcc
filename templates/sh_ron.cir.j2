{% include "sh_common.j2" %}
* Ron: vout forced to vin - dv by an ideal source during track; Ron = dv / I
Vin vin 0 dc 0
Vo vout 0 dc 0
Vclk clk 0 pulse(0 {{ vdd }} {{ t_hold }} {{ tedge }} {{ tedge }} {{ t_track }} {{ 2 * t_hold }})
.control
{% for v in vins %}
alter Vin dc = {{ v + dv / 2 }}
alter Vo dc = {{ v - dv / 2 }}
tran {{ tstep }} {{ t_meas1 }} 0 {{ tstep }}
meas tran iron{{ loop.index0 }} avg i(Vo) from={{ t_meas0 }} to={{ t_meas1 }}
echo RESULT iron{{ loop.index0 }} $&iron{{ loop.index0 }}
{% endfor %}
echo RESULT done 1
.endc
.end
