v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include $::slp_dut_dir/strongarm.spice)"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 40 {}
L 4 60 40 -60 40 {}
L 4 -60 40 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 -20 80 -20 {}
L 4 60 0 80 0 {}
L 4 0 -80 0 -60 {}
L 4 0 40 0 60 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=clk dir=in}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inn dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=outn dir=out}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {clk} -55 -45 0 0 0.15 0.15 {}
T {inp} -55 -25 0 0 0.15 0.15 {}
T {inn} -55 -5 0 0 0.15 0.15 {}
T {outp} 55 -25 0 1 0.15 0.15 {}
T {outn} 55 -5 0 1 0.15 0.15 {}
T {vdd} 5 -58 0 0 0.15 0.15 {}
T {vss} 5 25 0 0 0.15 0.15 {}
T {@symname} -55 45 0 0 0.2 0.2 {}
T {@name} -55 -78 0 0 0.2 0.2 {}
