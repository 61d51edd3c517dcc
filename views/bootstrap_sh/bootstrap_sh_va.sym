v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist bootstrap_sh"
template="name=x1"
spice_sym_def="* bootstrap_sh: Verilog-A model bootstrap_sw_va (hdl/bootstrap_sw_va.va, defaults calibrated on the
* transistor benches). Compile: openvaf bootstrap_sw_va.va -o bootstrap_sw_va.osdi; load it before
* the deck is parsed (.spiceinit beside the deck: osdi bootstrap_sw_va.osdi).
.subckt bootstrap_sh vin vout clk vdd vss
N1 vin vout clk vdd vss bootstrap_sw_va_model
.model bootstrap_sw_va_model bootstrap_sw_va
.ends bootstrap_sh"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vin dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=vout dir=out}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=clk dir=in}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vin} -55 -45 0 0 0.15 0.15 {}
T {vout} 55 -25 0 1 0.15 0.15 {}
T {clk} -55 -25 0 0 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 23 0 0 0.15 0.15 {}
T {bootstrap_sh: Bootstrapped sample-and-hold (Verilog-A model)} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
