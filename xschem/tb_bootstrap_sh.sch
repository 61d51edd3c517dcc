v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signlatchport hand-over testbench: bootstrap_sh switch on-resistance in track
Conditions from tcl variables slp_vdd slp_per_sh (batch flow: spec [conditions.sh]); clock: hold
first half period, track second half.
v(vin) = v + 5 mV, v(vout) forced to v - 5 mV; Ron = 10 mV / average current over 85-99 % of the period.
Prints RESULT ron[v] in ohm for v = 0, 0.6, 1.2 V.
The DUT is views/bootstrap_sh/bootstrap_sh.sym (subcircuit embedded).} 0 -760 0 0 0.3 0.3 {}
C {bootstrap_sh.sym} 400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l2 lab=vout}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l3 lab=clk}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l5 lab=0}
C {devices/vsource.sym} 100 -500 0 0 {name=vdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 200 -500 0 0 {name=vclk value="pulse(0 \{vdd\} \{per/2\} 50p 50p \{per/2-50p\} \{per\})" savecurrent=false}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l13 lab=0}
C {devices/vsource.sym} 300 -500 0 0 {name=vi value="dc 0.6" savecurrent=false}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l14 lab=vin}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 400 -500 0 0 {name=vf value="dc 0.6" savecurrent=false}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l16 lab=vout}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l17 lab=0}
C {devices/code.sym} 500 -200 0 0 {name=CONDITIONS only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=$::slp_vdd per=$::slp_per_sh
.csparam vdd=$::slp_vdd per=$::slp_per_sh
"}
C {sky130_fd_pr/corner.sym} 100 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code.sym} 300 -200 0 0 {name=BENCH only_toplevel=true place=end value="
.temp 27
.option method=gear
.tran 10p \{per\}
.control
let t1 = 0.85 * per
let t2 = 0.99 * per
foreach v 0 0.6 1.2
  let viv = $v + 0.005
  let vfv = $v - 0.005
  alter vi dc = $&viv
  alter vf dc = $&vfv
  run
  meas tran iav avg i(vf) from=$&t1 to=$&t2
  let r = 0.01 / iav
  echo RESULT ron[$v] $&r
  destroy all
end
echo RESULT done 1
.endc
"}
