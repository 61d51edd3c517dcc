{% include "sh_common.j2" %}
* coherent sine, {{ nfft }} samples of vout read {{ t_read }} s after each sampling edge
Vs vs 0 sin({{ vcm }} {{ amp }} {{ fin }} 0 0 0)
{% if rsrc > 0 %}* source resistance (bench part): {{ rsrc }} ohm in series with the ideal source, the output
* impedance of the converter driver or test board that drives vin
Rsrc vsr vin {{ rsrc }}
{% set vnode = "vsr" %}{% else %}{% set vnode = "vin" %}{% endif %}
{% if na > 0 %}* kT/C noise: Gaussian samples, rms {{ na }} V every {{ nt }} s, linearly interpolated (as
* trnoise, white to 1/(2 x {{ nt }} s)), drawn by numpy with seed {{ noise_seed }} (trnoise ignores seeds)
Vn {{ vnode }} vs pwl({{ noise_pwl }})
{% else %}Vn {{ vnode }} vs dc 0
{% endif %}Vclk clk 0 pulse(0 {{ vdd }} {{ t_hold + tclk_off }} {{ tedge }} {{ tedge }} {{ t_track }} {{ 1 / fs }})
.control
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
{% for t in tread %}meas tran s{{ loop.index0 }} find v(vout) at={{ t }}
echo RESULT s{{ loop.index0 }} $&s{{ loop.index0 }}
{% endfor %}
echo RESULT done 1
.endc
.end
