{# S/H information benches: kind "power" (supply power with a full-scale sine at the FFT
   bench's frequency) or "acq" (acquisition of input steps made during hold) #}
* S/H {{ kind }}: corner {{ corner }} {{ temp }} C; DUT netlist {{ netlist }} ({{ view }} view)
* Bench sources (V*) are ideal and belong to the bench only; the cell holds kit devices only.
.lib {{ lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol={{ reltol }}
Vdd vdd 0 dc {{ vdd }}
Vss vss 0 dc 0
XDUT vin vout clk vdd vss bootstrap_sh
Vclk clk 0 pulse(0 {{ vdd }} {{ t_hold }} {{ tedge }} {{ tedge }} {{ t_track }} {{ 2 * t_hold }})
{% if kind == "power" %}
Vin vin 0 sin({{ vcm }} {{ amp }} {{ fin }})
.control
set wr_singlescale
set wr_vecnames
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
let isup = -i(Vdd)
wrdata power.txt v(clk) v(vin) v(vout) isup
{% else %}
* vin = v0 through the first track window (sampled at T), moves to v1 at 1.2 T during the
* hold, acquired in the track window from 1.5 T
Vin vin 0 pwl(0 0 1 0)
.control
set wr_singlescale
set wr_vecnames
{% for s in steps %}
alter @Vin[pwl] = [ 0 {{ s.v0 }} {{ t_move }} {{ s.v0 }} {{ t_move + 0.1e-9 }} {{ s.v1 }} 1 {{ s.v1 }} ]
tran {{ tstep }} {{ tstop }} 0 {{ tstep }}
wrdata {{ s.name }}.txt v(clk) v(vin) v(vout)
destroy all
{% endfor %}
{% endif %}
echo RESULT done 1
.endc
.end
