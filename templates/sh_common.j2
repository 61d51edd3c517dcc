{# shared header of every sample-and-hold deck #}
* {{ title }}
* corner {{ corner }} {{ temp }} C; DUT netlist {{ netlist }} ({{ view }} view)
* Bench sources (V*) are ideal and belong to the bench only; the cell holds kit devices only.
.lib {{ lib }} {{ corner }}
.include {{ netlist }}
.temp {{ temp }}
.option reltol={{ reltol }}
Vdd vdd 0 dc {{ vdd }}
Vss vss 0 dc 0
XDUT vin vout clk vdd vss bootstrap_sh
