* bootstrap_sh: Verilog-A model bootstrap_sw_va (hdl/bootstrap_sw_va.va, defaults calibrated on the
* transistor benches). Compile: openvaf bootstrap_sw_va.va -o bootstrap_sw_va.osdi; load it before
* the deck is parsed (.spiceinit beside the deck: osdi bootstrap_sw_va.osdi).
.subckt bootstrap_sh vin vout clk vdd vss
N1 vin vout clk vdd vss bootstrap_sw_va_model
.model bootstrap_sw_va_model bootstrap_sw_va
.ends bootstrap_sh
