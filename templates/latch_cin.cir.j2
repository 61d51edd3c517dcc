* latch input capacitance: corner {{ corner }} {{ temp }} C; dut {{ dut }}
* Small-signal: 1 V ac on inp at {{ freq }} Hz around the DC point; C = Im(I) / (2 pi f).
* Clock held low (precharge) and high (evaluation, after the decision with +{{ vd }} V).
* Bench sources and loads are ideal (V sources, C): bench only, not part of the cell.
.lib {{ lib }} {{ corner }}
.include {{ dut }}
.temp {{ temp }}
vsup vdd 0 {{ vdd }}
vclk clk 0 dc 0
vsp inp 0 dc {{ vcm + vd / 2 }} ac 1
vsn inn 0 dc {{ vcm - vd / 2 }}
{{ xdut }}
cloadp outp 0 {{ cload }}
cloadn outn 0 {{ cload }}
.control
ac lin 1 {{ freq }} {{ freq }}
let c = -imag(i(vsp)) / (2 * 3.141592653589793 * {{ freq }})
echo RESULT cin_low $&c
destroy all
alter vclk dc = {{ vdd }}
ac lin 1 {{ freq }} {{ freq }}
let c = -imag(i(vsp)) / (2 * 3.141592653589793 * {{ freq }})
echo RESULT cin_high $&c
let vo = v(outp) - v(outn)
echo RESULT dec_high $&vo
echo RESULT done 1
.endc
.end
