* flash3 transient bench: corner {{ corner }} {{ temp }} C; dut {{ dut }}
* runs: {% for r in runs %}{{ r.name }} (period {{ r.period }} s, {{ r.tstop }} s){% if not loop.last %}, {% endif %}{% endfor %}

* vin: PWL per run (set by alter), through the driver below.
{% include "flash_common.cir.j2" %}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for r in runs %}
alter @vvin[pwl] = [ {{ r.pwl }} ]
alter @vclk[pulse] = [ 0 {{ vdd }} {{ r.tclk0 }} {{ trise }} {{ trise }} {{ r.period / 2 - trise }} {{ r.period }} ]
tran {{ tstep }} {{ r.tstop }} 0 {{ r.tmax }}
let irh = -i(vrh)
let irl = -i(vrl)
{% if split %}let ic = -i(vsupc)
let id = -i(vsupd)
wrdata {{ r.name }}.txt v(clk) v(vin) v(b2) v(b1) v(b0) irh irl ic id
{% else %}wrdata {{ r.name }}.txt v(clk) v(vin) v(b2) v(b1) v(b0) irh irl{% for n in probes %} v({{ n }}){% endfor %}

{% endif %}destroy all
echo RESULT ran_{{ r.name }} 1
{% endfor %}
echo RESULT done 1
.endc
.end
