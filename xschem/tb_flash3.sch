v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {signlatchport hand-over testbench: flash3 (3-bit flash tile), one code per clock edge
vin steps through the middle of codes 0..7 (3 clock periods each) from a 1 kOhm + 500 fF
driver (spec [conditions.flash]); vrefh 1.2 V, vrefl 0.6 V, 250 MHz clock, 5 fF on each bit.
Prints RESULT code[j] = the code held just before the last rising edge of step j.
The DUT is views/flash3/flash3.sym (subcircuit embedded); flash3_va.sym is the Verilog-A model.} 0 -760 0 0 0.3 0.3 {}
C {flash3.sym} 400 -300 0 0 {name=x1}
C {devices/lab_pin.sym} 320 -340 0 0 {name=l1 lab=vin}
C {devices/lab_pin.sym} 320 -320 0 0 {name=l2 lab=vrefh}
C {devices/lab_pin.sym} 320 -300 0 0 {name=l3 lab=vrefl}
C {devices/lab_pin.sym} 320 -280 0 0 {name=l4 lab=clk}
C {devices/lab_pin.sym} 480 -320 0 1 {name=l5 lab=b2}
C {devices/lab_pin.sym} 480 -300 0 1 {name=l6 lab=b1}
C {devices/lab_pin.sym} 480 -280 0 1 {name=l7 lab=b0}
C {devices/lab_pin.sym} 400 -380 0 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l9 lab=0}
C {devices/vsource.sym} 100 -500 0 0 {name=vdd value="dc 1.2" savecurrent=false}
C {devices/lab_pin.sym} 100 -530 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l11 lab=0}
C {devices/vsource.sym} 200 -500 0 0 {name=vclk value="pulse(0 1.2 2n 25p 25p 1.975n 4n)" savecurrent=false}
C {devices/lab_pin.sym} 200 -530 0 0 {name=l12 lab=clk}
C {devices/lab_pin.sym} 200 -470 0 0 {name=l13 lab=0}
C {devices/vsource.sym} 300 -500 0 0 {name=vrh value="dc 1.2" savecurrent=false}
C {devices/lab_pin.sym} 300 -530 0 0 {name=l14 lab=vrefh}
C {devices/lab_pin.sym} 300 -470 0 0 {name=l15 lab=0}
C {devices/vsource.sym} 400 -500 0 0 {name=vrl value="dc 0.6" savecurrent=false}
C {devices/lab_pin.sym} 400 -530 0 0 {name=l16 lab=vrefl}
C {devices/lab_pin.sym} 400 -470 0 0 {name=l17 lab=0}
C {devices/vsource.sym} 500 -500 0 0 {name=vvin value="pwl(0 0.6375 13.98n 0.6375 14n 0.7125 25.98n 0.7125 26n 0.7875 37.98n 0.7875 38n 0.8625 49.98n 0.8625 50n 0.9375 61.98n 0.9375 62n 1.0125 73.98n 1.0125 74n 1.0875 85.98n 1.0875 86n 1.1625 100n 1.1625)" savecurrent=false}
C {devices/lab_pin.sym} 500 -530 0 0 {name=l18 lab=vsrc}
C {devices/lab_pin.sym} 500 -470 0 0 {name=l19 lab=0}
C {devices/res.sym} 600 -500 0 0 {name=rvin value=1k m=1}
C {devices/lab_pin.sym} 600 -530 0 0 {name=l20 lab=vsrc}
C {devices/lab_pin.sym} 600 -470 0 0 {name=l21 lab=vin}
C {devices/capa.sym} 700 -500 0 0 {name=cvin value=500f m=1}
C {devices/lab_pin.sym} 700 -530 0 0 {name=l22 lab=vin}
C {devices/lab_pin.sym} 700 -470 0 0 {name=l23 lab=0}
C {devices/capa.sym} 600 -300 0 0 {name=c2 value=5f m=1}
C {devices/lab_pin.sym} 600 -330 0 0 {name=l24 lab=b2}
C {devices/lab_pin.sym} 600 -270 0 0 {name=l25 lab=0}
C {devices/capa.sym} 700 -300 0 0 {name=c1 value=5f m=1}
C {devices/lab_pin.sym} 700 -330 0 0 {name=l26 lab=b1}
C {devices/lab_pin.sym} 700 -270 0 0 {name=l27 lab=0}
C {devices/capa.sym} 800 -300 0 0 {name=c0 value=5f m=1}
C {devices/lab_pin.sym} 800 -330 0 0 {name=l28 lab=b0}
C {devices/lab_pin.sym} 800 -270 0 0 {name=l29 lab=0}
C {sky130_fd_pr/corner.sym} 100 -200 0 0 {name=CORNER only_toplevel=true corner=tt}
C {devices/code.sym} 300 -200 0 0 {name=BENCH only_toplevel=true place=end value="
.temp 27
.option method=gear
.option reltol=1e-4
.tran 2p 98n 0 20p
.control
run
foreach j 0 1 2 3 4 5 6 7
  let tr = 2n + (3 * $j + 3) * 4n - 0.05n
  meas tran v2 find v(b2) at=$&tr
  meas tran v1 find v(b1) at=$&tr
  meas tran v0 find v(b0) at=$&tr
  let code = (v2 gt 0.6) * 4 + (v1 gt 0.6) * 2 + (v0 gt 0.6)
  echo RESULT code[$j] $&code
end
echo RESULT done 1
.endc
"}
