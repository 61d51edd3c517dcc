* flash3: Verilog-A model flash3_va (hdl/flash3_va.va, defaults calibrated on the
* transistor benches). Compile: openvaf flash3_va.va -o flash3_va.osdi; load it before
* the deck is parsed (.spiceinit beside the deck: osdi flash3_va.osdi).
.subckt flash3 vin vrefh vrefl clk b2 b1 b0 vdd vss
N1 vin vrefh vrefl clk b2 b1 b0 vdd vss flash3_va_model
.model flash3_va_model flash3_va
.ends flash3
