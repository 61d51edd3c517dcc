v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signlatchport hand-over testbench: doubletail latch delay at +-10 mV and +-300 mV
Conditions from tcl variables slp_vdd slp_vcm slp_cload slp_per slp_edge (the batch flow
passes spec/signlatchport.toml [conditions.latch]; xschemrc sets defaults).
Prints RESULT delay[dv] in ps: clock 50 % to rising output 50 % in the third clock cycle
(steady state: the definition of delay_10mV in the datasheet).
The DUT is views/doubletail/doubletail.sym (subcircuit embedded); doubletail_va.sym is the Verilog-A model.} 0 -760 0 0 0.3 0.3 {}
C {doubletail.sym} 400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l3 lab=inn}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l4 lab=outp}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l5 lab=outn}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l7 lab=0}
C {devices/vsource.sym} 100 -500 0 0 {name=vdd value="dc \{vdd\}" savecurrent=false}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 200 -500 0 0 {name=vclk value="pulse(0 \{vdd\} \{per/2\} \{edge\} \{edge\} \{per/2-edge\} \{per\})" savecurrent=false}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l13 lab=0}
C {devices/vsource.sym} 300 -500 0 0 {name=vp value="dc \{vcm\}" savecurrent=false}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 400 -500 0 0 {name=vn value="dc \{vcm\}" savecurrent=false}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l16 lab=inn}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l17 lab=0}
C {devices/capa.sym} 600 -300 0 0 {name=cp value=\{cl\} m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l19 lab=0}
C {devices/capa.sym} 700 -300 0 0 {name=cn value=\{cl\} m=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l20 lab=outn}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l21 lab=0}
C {devices/code.sym} 500 -200 0 0 {name=CONDITIONS only_toplevel=true
format="tcleval( @value )"
value="
.param vdd=$::slp_vdd vcm=$::slp_vcm cl=$::slp_cload per=$::slp_per edge=$::slp_edge
.csparam vdd=$::slp_vdd vcm=$::slp_vcm
"}
C {sky130_fd_pr/corner.sym} 100 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code.sym} 300 -200 0 0 {name=BENCH only_toplevel=true place=end value="
.temp 27
.option method=gear
.option reltol=1e-4
.tran 2p \{3*per\} 0 2p
.control
let vh = vdd / 2
foreach dv 0.01 -0.01 0.3 -0.3
  let vpv = vcm + $dv / 2
  let vnv = vcm - $dv / 2
  alter vp dc = $&vpv
  alter vn dc = $&vnv
  run
  meas tran tck when v(clk)=$&vh rise=3
  if $dv > 0
    meas tran tout when v(outp)=$&vh rise=3
  else
    meas tran tout when v(outn)=$&vh rise=3
  end
  let dly = (tout - tck) * 1e12
  echo RESULT delay[$dv] $&dly
  destroy all
end
echo RESULT done 1
.endc
"}
