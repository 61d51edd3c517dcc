{% include "sh_common.j2" %}
* one track window; pedestal at the end of track, droop with vin moved to the far rail in hold,
* then a small input step in track for the tracking time constant. The droop is echoed as the
* difference dr (echo prints 6 digits: 10 uV at 1 V, the old ss droop read 0 or 12 uV)
Vin vin 0 pwl(0 0 1 0)
Vclk clk 0 pulse(0 {{ vdd }} {{ t_hold }} {{ tedge }} {{ tedge }} {{ t_track }} {{ 4 * t_hold }})
.control
{% for v, vf in flips %}
alter @Vin[pwl] = [ 0 {{ v }} {{ t_flip }} {{ v }} {{ t_flip + 0.2e-9 }} {{ vf }} 1 {{ vf }} ]
tran {{ tstep }} {{ t_d1 }} 0 {{ tstep }}
meas tran ped{{ loop.index0 }} find v(vout) at={{ t_ped }}
meas tran da{{ loop.index0 }} find v(vout) at={{ t_d0 }}
meas tran db{{ loop.index0 }} find v(vout) at={{ t_d1 }}
echo RESULT ped{{ loop.index0 }} $&ped{{ loop.index0 }}
echo RESULT da{{ loop.index0 }} $&da{{ loop.index0 }}
echo RESULT db{{ loop.index0 }} $&db{{ loop.index0 }}
let dr{{ loop.index0 }} = db{{ loop.index0 }} - da{{ loop.index0 }}
echo RESULT dr{{ loop.index0 }} $&dr{{ loop.index0 }}
{% endfor %}
{% for v in bw_vins %}
alter @Vin[pwl] = [ 0 {{ v }} {{ t_step }} {{ v }} {{ t_step + 1e-12 }} {{ v + vstep }} 1 {{ v + vstep }} ]
tran {{ tstep_fine }} {{ t_step + 0.5e-9 }} 0 {{ tstep_fine }}
meas tran bv{{ loop.index0 }} find v(vout) at={{ t_step - 0.1e-9 }}
let th = bv{{ loop.index0 }} + {{ 0.63212 * vstep }}
meas tran bt{{ loop.index0 }} when v(vout)=$&th td={{ t_step }} rise=1
echo RESULT bt{{ loop.index0 }} $&bt{{ loop.index0 }}
{% endfor %}
echo RESULT done 1
.endc
.end
