* latch transient bench: corner {{ corner }} {{ temp }} C, seed {{ seed }}; dut {{ dut }}
{% include "latch_common.cir.j2" %}
.control
set wr_singlescale
set wr_vecnames
{% for r in runs %}
* run {{ r.name }}: vd = {{ r.vd }} V, rsource {{ r.rsrc }} ohm, csource {{ r.csrc }} F
{% for a in r.pre | default([]) %}{{ a }}
{% endfor %}alter vsp dc = {{ (r.vcm if r.vcm is defined else vcm) + r.vd / 2 }}
alter vsn dc = {{ (r.vcm if r.vcm is defined else vcm) - r.vd / 2 }}
alter rsp resistance = {{ r.rsrc }}
alter rsn resistance = {{ r.rsrc }}
alter csp capacitance = {{ r.csrc }}
alter csn capacitance = {{ r.csrc }}
{% if r.hold %}
alter @vclk[pulse] = [ 0 {{ vdd }} {{ period / 2 }} {{ trise }} {{ trise }} 1 2 ]
{% else %}
alter @vclk[pulse] = [ 0 {{ vdd }} {{ period / 2 }} {{ trise }} {{ trise }} {{ period / 2 - trise }} {{ period }} ]
{% endif %}
tran {{ tstep }} {{ r.tstop }} 0 {{ r.tmax | default(tstep) }}
let isup = -i(vsup)
wrdata {{ r.name }}.txt v(clk) v(inp) v(inn) v(outp) v(outn) isup
destroy all
echo RESULT ran_{{ r.name }} 1
{% endfor %}
echo RESULT done 1
.endc
.end
