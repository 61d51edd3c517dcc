v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist doubletail"
template="name=x1"
spice_sym_def="* doubletail: Verilog-A model strongarm_va (hdl/strongarm_va.va, defaults calibrated on the
* transistor benches). Compile: openvaf strongarm_va.va -o strongarm_va.osdi; load it before
* the deck is parsed (.spiceinit beside the deck: osdi strongarm_va.osdi).
.subckt doubletail clk inp inn outp outn vdd vss
N1 clk inp inn outp outn vdd vss strongarm_va_model
.model strongarm_va_model strongarm_va t0=2.902e-10 tau=4.771e-11 vfs=1.2
.ends doubletail"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {clk} -55 -45 0 0 0.15 0.15 {}
T {inp} -55 -25 0 0 0.15 0.15 {}
T {inn} -55 -5 0 0 0.15 0.15 {}
T {outp} 55 -25 0 1 0.15 0.15 {}
T {outn} 55 -5 0 1 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 23 0 0 0.15 0.15 {}
T {doubletail: Double-tail latch comparator (Verilog-A model)} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
