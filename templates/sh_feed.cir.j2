{% include "sh_common.j2" %}
* hold feed-through: one track window samples v0; {{ t_move - t_hold * 2 }} s into the hold vin moves
* v0 -> v1 in {{ t_ramp }} s; vout is read {{ t_pre }} s before the move starts (before) and
* {{ t_post }} s after it ends (after). feed-through = (after - before) / (v1 - v0); the
* difference is echoed (fd), not the two reads: echo prints 6 digits (10 uV at 1 V)
Vin vin 0 pwl(0 0 1 0)
Vclk clk 0 pulse(0 {{ vdd }} {{ t_hold }} {{ tedge }} {{ tedge }} {{ t_track }} {{ 4 * t_hold }})
.control
{% for v0, v1 in moves %}
alter @Vin[pwl] = [ 0 {{ v0 }} {{ t_move }} {{ v0 }} {{ t_move + t_ramp }} {{ v1 }} 1 {{ v1 }} ]
tran {{ tstep }} {{ t_move + t_ramp + t_post + 0.1e-9 }} 0 {{ tstep }}
meas tran fa{{ loop.index0 }} find v(vout) at={{ t_move - t_pre }}
meas tran fb{{ loop.index0 }} find v(vout) at={{ t_move + t_ramp + t_post }}
let fd{{ loop.index0 }} = fb{{ loop.index0 }} - fa{{ loop.index0 }}
echo RESULT fa{{ loop.index0 }} $&fa{{ loop.index0 }}
echo RESULT fd{{ loop.index0 }} $&fd{{ loop.index0 }}
{% endfor %}
echo RESULT done 1
.endc
.end
