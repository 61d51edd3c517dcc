{% include "sh_common.j2" %}
* static tracking (clk held high) for .noise: integrated output noise on the hold node = sampled
* kT/C noise (independent of Ron for a single pole), up to the reading latch's bandwidth.
Vin vin 0 dc {{ vn_in }} ac 1
Vclk clk 0 dc {{ vdd }}
.control
noise v(vout) Vin dec 20 {{ fmin }} {{ fmax }}
setplot noise2
echo RESULT onoise_total $&onoise_total
echo RESULT done 1
.endc
.end
