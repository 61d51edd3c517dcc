{# Shared bench netlist for the latch decks: DUT, ideal supply/clock/inputs, ideal loads. #}
* Bench sources and loads are ideal (V sources, R, C): bench only, not part of the cell.
* Clock: what a clock buffer drives, {{ rclk }} ohm of output resistance with its own drain
* capacitance {{ cclk }} F at a tenth of it: the ideal ramp through {{ rclk / 10 }} ohm onto
* {{ cclk }} F, then {{ rclk * 0.9 }} ohm to the pin (sim/latch.py CLK_R, CLK_C: why).
.lib {{ lib }} {{ corner }}
.include {{ dut }}
.temp {{ temp }}
.option method=gear reltol=1e-4
vsup vdd 0 {{ vdd }}
vclk clk_drv 0 pulse(0 {{ vdd }} {{ tclk0 }} {{ trise }} {{ trise }} {{ period / 2 - trise }} {{ period }})
rclkd clk_drv clk_buf {{ rclk / 10 }}
cclkd clk_buf 0 {{ cclk }}
rclk clk_buf clk {{ rclk * 0.9 }}
{% if hist_t is defined %}
* history bench: each input steps at {{ hist_t }} s (during the precharge after the first
* decision) from the previous-decision level to the level under test (written by alter lines)
vsp sp 0 pulse({{ vcm }} {{ vcm }} {{ hist_t }} 1e-11 1e-11 1 2)
vsn sn 0 pulse({{ vcm }} {{ vcm }} {{ hist_t }} 1e-11 1e-11 1 2)
{% elif noise_na is defined %}
* noise sources: PWL of seeded Gaussian samples, rms {{ noise_na }} V per {{ noise_nt }} s
* (written per decision by the noise deck's alter lines; see its header)
vsp sp 0 pwl(0 {{ vcm }} 1 {{ vcm }})
vsn sn 0 pwl(0 {{ vcm }} 1 {{ vcm }})
{% else %}
vsp sp 0 {{ vcm }}
vsn sn 0 {{ vcm }}
{% endif %}
rsp sp inp 1.0
rsn sn inn 1.0
csp inp 0 1e-16
csn inn 0 1e-16
{{ xdut }}
cloadp outp 0 {{ cload }}
cloadn outn 0 {{ cload }}
