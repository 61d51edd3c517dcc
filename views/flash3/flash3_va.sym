v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist flash3"
template="name=x1"
spice_sym_def="* flash3: Verilog-A model flash3_va (hdl/flash3_va.va, defaults calibrated on the
* transistor benches). Compile: openvaf flash3_va.va -o flash3_va.osdi; load it before
* the deck is parsed (.spiceinit beside the deck: osdi flash3_va.osdi).
.subckt flash3 vin vrefh vrefl clk b2 b1 b0 vdd vss
N1 vin vrefh vrefl clk b2 b1 b0 vdd vss flash3_va_model
.model flash3_va_model flash3_va
.ends flash3"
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
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vrefh dir=in}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vrefl dir=in}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=clk dir=in}
L 4 60 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=b2 dir=out}
L 4 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=b1 dir=out}
L 4 60 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=b0 dir=out}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
L 4 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vin} -55 -45 0 0 0.15 0.15 {}
T {vrefh} -55 -25 0 0 0.15 0.15 {}
T {vrefl} -55 -5 0 0 0.15 0.15 {}
T {clk} -55 15 0 0 0.15 0.15 {}
T {b2} 55 -25 0 1 0.15 0.15 {}
T {b1} 55 -5 0 1 0.15 0.15 {}
T {b0} 55 15 0 1 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 23 0 0 0.15 0.15 {}
T {flash3: 3-bit flash tile (Verilog-A model)} -60 65 0 0 0.2 0.2 {}
T {@name} -60 -100 0 0 0.2 0.2 {}
