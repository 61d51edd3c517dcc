{# Shared bench netlist of the flash3 decks: DUT, ideal supplies and references, clock buffer,
   the vin driver and the output loads. #}
* Bench sources and loads are ideal (V sources, R, C): bench only, not part of the tile.
* vrefh / vrefl: ideal sources (a reference buffer; the ladder is inside the tile).
* vin: ideal source through {{ rvin }} ohm with {{ cvin }} F at the pin (the driver of the tile).
* Clock: a clock buffer's output, {{ rclk }} ohm with {{ cclk }} F a tenth of the way in.
.lib {{ lib }} {{ corner }}
.include {{ dut }}
.temp {{ temp }}
.option method=gear reltol={{ reltol | default(1e-4) }}
{% if split | default(false) %}
* supplies split (power bench): vddc feeds the seven latches, vddd the hold latches and encoder
vsupc vddc 0 {{ vdd }}
vsupd vddd 0 {{ vdd }}
{% else %}
vsup vdd 0 {{ vdd }}
{% endif %}vrh vrefh 0 {{ vrefh }}
vrl vrefl 0 {{ vrefl }}
vclk clk_drv 0 pulse(0 {{ vdd }} {{ tclk0 }} {{ trise }} {{ trise }} {{ period / 2 - trise }} {{ period }})
rclkd clk_drv clk_buf {{ rclk / 10 }}
cclkd clk_buf 0 {{ cclk }}
rclk clk_buf clk {{ rclk * 0.9 }}
{% if vin_pwl is defined %}
vvin vin_src 0 pwl({{ vin_pwl }})
{% else %}
vvin vin_src 0 dc {{ vin0 }}
{% endif %}
rvin vin_src vin {{ rvin }}
cvin vin 0 {{ cvin }}
{{ xdut }}
cb2 b2 0 {{ cload }}
cb1 b1 0 {{ cload }}
cb0 b0 0 {{ cload }}
