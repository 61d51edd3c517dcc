{% include "sh_common.j2" %}
* static tracking (clk held high) for .noise: integrated output noise on the hold node = sampled
* kT/C noise (independent of Ron for a single pole), up to the reading latch's bandwidth. Second part: hold (clk low) feed-through.
Vin vin 0 dc {{ vn_in }} ac 1 sin({{ vcm }} {{ amp }} {{ fin }} 0 0 0)
Vclk clk 0 dc {{ vdd }}
.control
noise v(vout) Vin dec 20 1e3 {{ fmax }}
setplot noise2
echo RESULT onoise_total $&onoise_total
setplot const
alter Vclk dc = 0
tran {{ tstep_ft }} {{ ft_t1 }} 0 {{ tstep_ft }}
meas tran ftpp pp v(vout) from={{ ft_t0 }} to={{ ft_t1 }}
meas tran inpp pp v(vin) from={{ ft_t0 }} to={{ ft_t1 }}
echo RESULT ftpp $&ftpp
echo RESULT inpp $&inpp
echo RESULT done 1
.endc
.end
