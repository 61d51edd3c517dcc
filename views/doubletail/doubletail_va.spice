* doubletail: Verilog-A model strongarm_va (hdl/strongarm_va.va, defaults calibrated on the
* transistor benches). Compile: openvaf strongarm_va.va -o strongarm_va.osdi; load it before
* the deck is parsed (.spiceinit beside the deck: osdi strongarm_va.osdi).
.subckt doubletail clk inp inn outp outn vdd vss
N1 clk inp inn outp outn vdd vss strongarm_va_model
.model strongarm_va_model strongarm_va t0=2.902e-10 tau=4.771e-11 vfs=1.2
.ends doubletail
