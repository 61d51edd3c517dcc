* latch clock-rate bench: corner {{ corner }} {{ temp }} C; dut {{ dut }}
* Bench sources and loads are ideal (V sources, C): bench only, not part of the cell.
* The input difference alternates sign every clock cycle (it flips at each falling clock edge,
* during precharge): each decision must undo the previous one. One run per clock period.
.lib {{ lib }} {{ corner }}
.include {{ dut }}
.temp {{ temp }}
.option method=gear reltol=1e-4
vsup vdd 0 {{ vdd }}
vclk clk 0 pulse(0 {{ vdd }} 1n {{ trise }} {{ trise }} 1n 2n)
vsp inp 0 pulse({{ vcm + vd / 2 }} {{ vcm - vd / 2 }} 2n {{ trise }} {{ trise }} 2n 4n)
vsn inn 0 pulse({{ vcm - vd / 2 }} {{ vcm + vd / 2 }} 2n {{ trise }} {{ trise }} 2n 4n)
{{ xdut }}
cloadp outp 0 {{ cload }}
cloadn outn 0 {{ cload }}
.control
set wr_singlescale
set wr_vecnames
{% for r in runs %}
* run {{ r.name }}: clock period {{ r.period }} s
alter @vclk[pulse] = [ 0 {{ vdd }} {{ r.period / 2 }} {{ trise }} {{ trise }} {{ r.period / 2 - trise }} {{ r.period }} ]
alter @vsp[pulse] = [ {{ vcm + vd / 2 }} {{ vcm - vd / 2 }} {{ r.period }} {{ trise }} {{ trise }} {{ r.period - trise }} {{ 2 * r.period }} ]
alter @vsn[pulse] = [ {{ vcm - vd / 2 }} {{ vcm + vd / 2 }} {{ r.period }} {{ trise }} {{ trise }} {{ r.period - trise }} {{ 2 * r.period }} ]
tran {{ r.tstep }} {{ r.tstop }} 0 {{ r.tstep }}
wrdata {{ r.name }}.txt v(clk) v(inp) v(inn) v(outp) v(outn)
destroy all
echo RESULT ran_{{ r.name }} 1
{% endfor %}
echo RESULT done 1
.endc
.end
