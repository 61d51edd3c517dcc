# Port report: StrongARM latch, seed 001 -> SKY130 at 1.2 V

Written by `make datasheet` (signlatchport/port_report.py) from build/summary.json. The
reference figures are those of seed 001 and are compared only, never used as pass marks.

## The reference design (seed 001)

| item | reference |
|---|---|
| supply | 1.8 V implied (inputs at 1.01 V / 1.00 V; SkyWater 130 nm core devices) |
| clock | 500 MHz, 10 ps edges |
| input | 10 mV at 1.0 V common mode |
| precharge | 4 x PMOS, W 0.42 um (minimum) |
| tail | NMOS, W 2 um |
| input pair | NMOS, W 3 um |
| clocked budget | 5 um total clocked width |
| flavours | not stated (core devices) |
| tools | Cadence Virtuoso, Calibre PEX |

## Changes and reasons

| item | reference | port | reason |
|---|---|---|---|
| supply | 1.8 V | 1.2 V | the mission: a 1.2 V decision cell for low-voltage SAR/flash ADCs |
| clock | 500 MHz | 250 MHz (spec); 500 MHz kept as the compare-only ref bench | half period 2 ns leaves margin for extracted worst-corner delay at 1.2 V |
| input pair flavour | core NMOS | sky130_fd_pr__nfet_01v8_lvt | at 1.2 V the regular Vt (~0.5-0.6 V) leaves too little overdrive at the input common mode |
| cross-coupled PMOS | core PMOS | sky130_fd_pr__pfet_01v8_lvt, L 0.35 um | low Vt keeps regeneration strong at 1.2 V; 0.35 um is the kit minimum L for this flavour |
| cross-coupled NMOS | core NMOS | sky130_fd_pr__nfet_01v8_lvt, L 0.15 um | with the regular nfet_01v8 (source at xp, body effect) regeneration started late at 1.2 V (10 mV delay 772 -> 715 ps at seed sizes; cells/strongarm.py) |
| precharge flavour | PMOS 0.42 um (mission: pfet_01v8) | sky130_fd_pr__pfet_01v8_lvt 1.5/0.35 um | pfet_01v8 (|Vt| ~ 1 V at ss -40 C) did not reset lp and the outputs within the 2 ns precharge at 1.2 V; the lvt device does, at the cost of leakage at 125 C |
| clocked width | 5 um budget (4 x 0.42 + 2 = 3.68 um) | 11 um (tail 5 + 4 x 1.5) | the 300 ps tt line needs the 5 um tail with the 4.75 um2 pair; wider precharge buys offset (0.35 mV2 per fJ) more cheaply than pair area; the budget is exceeded, stated |
| input common mode | 1.0 V | 0.8 V (spec conditions) | 1.0 V leaves the lvt pair in strong inversion with little gm/Id at 1.2 V; 0.7 V is too slow at ss |
| output load | not stated | 5 fF per output (spec conditions) | a SAR logic flip-flop input plus wire; 10 fF alone cost 200 ps and 29 fJ |
| input pair size | 3 um (L not stated) | 9.5/0.5 um, nf 4, ABBA with dummies | the 4 mV offset line (Pelgrom: sigma^2 = 66.3/(W L) + 0.92 mV^2, measured) |
| tool flow | Virtuoso, Calibre | generator + ngspice, Magic, netgen, KLayout | open flow; layouts drawn by the project from one description |

## Sizes (um)

| parameter | reference | port | reason |
|---|---|---|---|
| w_in | 3 (seed start 3.0) | 9.5 | W*L = 4.75 um2: offset 3.92 mV on 500 runs at tt (seed 1; w_ln 1.0, sizes below); 8.5 um: 4.21 mV (200 runs), 10.5 um: 3.65 mV (500) but +4 fJ at ff. Same area at other L (200 runs, tt): 13.6/0.35 3.89 mV 86 fJ ff 255 ps; 11.9/0.4 3.93 mV 84 fJ; 7.9/0.6 4.05 mV 78 fJ 300 ps: L 0.5 keeps the delay margin at the least energy |
| l_in | not stated (seed start 0.5) | 0.5 | W*L = 4.75 um2: offset 3.92 mV on 500 runs at tt (seed 1; w_ln 1.0, sizes below); 8.5 um: 4.21 mV (200 runs), 10.5 um: 3.65 mV (500) but +4 fJ at ff. Same area at other L (200 runs, tt): 13.6/0.35 3.89 mV 86 fJ ff 255 ps; 11.9/0.4 3.93 mV 84 fJ; 7.9/0.6 4.05 mV 78 fJ 300 ps: L 0.5 keeps the delay margin at the least energy |
| nf_in | not stated (seed start 2) | 4 | W*L = 4.75 um2: offset 3.92 mV on 500 runs at tt (seed 1; w_ln 1.0, sizes below); 8.5 um: 4.21 mV (200 runs), 10.5 um: 3.65 mV (500) but +4 fJ at ff. Same area at other L (200 runs, tt): 13.6/0.35 3.89 mV 86 fJ ff 255 ps; 11.9/0.4 3.93 mV 84 fJ; 7.9/0.6 4.05 mV 78 fJ 300 ps: L 0.5 keeps the delay margin at the least energy |
| w_tail | 2 (seed start 2.0) | 4.5 | delay 10 mV tt 282 ps (sweep); 5 um: -5 ps for +0.6 fJ at ff, 4 um: +12 ps for -0.5 fJ |
| l_tail | not stated (seed start 0.15) | 0.15 | um, minimum: a switch, fast turn-on |
| nf_tail | not stated (seed start 1) | 1 | fingers of the tail: keeps its layout row short when W grows |
| w_lp | not stated (seed start 1.0) | 0.42 | latch PMOS (lvt, L 0.35 by the mission): 0.42 / 0.84 / 1.26 um offset 3.99 / 4.02 / 4.07 mV (200 runs): width does not buy offset; minimum saves energy and delay (ff 80.6 / 83.2 / 86.1 fJ) |
| l_lp | not stated (seed start 0.35) | 0.35 | um, kit minimum L for pfet_01v8_lvt |
| w_ln | not stated (seed start 1.0) | 1.0 | latch NMOS: 1.0 / 1.2 um: extracted ff 99.2 / 99.7 fJ (limit 100), ss 689 / 697 ps (limit 700), ss history 0.05 / 0.98 mV (a smaller MNN steals less of ln's charge filling xn); offset 3.92 / 3.86 mV (500 runs tt). 1.5 / 2.0 um: +1.7 / +2.8 fJ at ff (schematic) |
| l_ln | not stated (seed start 0.15) | 0.15 | um, minimum: fastest regeneration |
| w_pre | 0.42 (seed start 0.42) | 2.0 | the brief's regular pfet_01v8 (was lvt): resets lp/ln at ss -40 C when wide enough. Extracted history at ss (threshold after a +300 mV decision minus after -300 mV, 250 MHz): 31.6 / 6.1 / 1.4 / 0.1 mV at 1.2 / 1.5 / 1.7 / 2.0 um (w_ln 1.2); at 1.2 um a +10 mV input was decided wrong after an opposite decision. Cost: 0.8 fJ per 0.4 um at ff. An lp-ln equaliser (w_eq) also cured it (0.1 mV at 1.2 um) but its output glitch cost +3 fJ at ff (schematic) |
| l_pre | not stated (seed start 0.15) | 0.15 | the brief's regular pfet_01v8 (was lvt): resets lp/ln at ss -40 C when wide enough. Extracted history at ss (threshold after a +300 mV decision minus after -300 mV, 250 MHz): 31.6 / 6.1 / 1.4 / 0.1 mV at 1.2 / 1.5 / 1.7 / 2.0 um (w_ln 1.2); at 1.2 um a +10 mV input was decided wrong after an opposite decision. Cost: 0.8 fJ per 0.4 um at ff. An lp-ln equaliser (w_eq) also cured it (0.1 mV at 1.2 um) but its output glitch cost +3 fJ at ff (schematic) |
| pre_model | not stated (seed start pfet_01v8) | pfet_01v8 | the brief's regular pfet_01v8 (was lvt): resets lp/ln at ss -40 C when wide enough. Extracted history at ss (threshold after a +300 mV decision minus after -300 mV, 250 MHz): 31.6 / 6.1 / 1.4 / 0.1 mV at 1.2 / 1.5 / 1.7 / 2.0 um (w_ln 1.2); at 1.2 um a +10 mV input was decided wrong after an opposite decision. Cost: 0.8 fJ per 0.4 um at ff. An lp-ln equaliser (w_eq) also cured it (0.1 mV at 1.2 um) but its output glitch cost +3 fJ at ff (schematic) |
| pre_x | not stated (seed start True) | False | precharge lp/ln only: xp/xn return together through MNP/MNN (gates ln/lp at vdd) to vdd - Vtn. Against four precharge devices (w_pre 1.5): tt 68.7 vs 80.7 fJ, ff 83.4 vs 93.1 fJ; offset 3.84 mV (500 runs, w_ln 1.5) vs 4.12 mV before |
| w_eq | not stated (seed start 0.0) | 0.0 | um, MEQ: a clocked PMOS (pre_model, l_pre) from lp to ln that |
| w_invn | not stated (seed start 0.42) | 0.42 | the brief's regular pfet_01v8 in the output inverters (was lvt): ff energy 77.2 vs 85.0 fJ (lvt 0.84 um: 125 C leakage and crowbar of the slowly switching inverter); cost: ss delay 418 vs 312 ps (schematic). 1.2 um: extracted ss 689 vs ~720 ps at 1.0 um (w_ln 1.0) for +0.5 fJ at ff |
| w_invp | not stated (seed start 0.84) | 1.2 | the brief's regular pfet_01v8 in the output inverters (was lvt): ff energy 77.2 vs 85.0 fJ (lvt 0.84 um: 125 C leakage and crowbar of the slowly switching inverter); cost: ss delay 418 vs 312 ps (schematic). 1.2 um: extracted ss 689 vs ~720 ps at 1.0 um (w_ln 1.0) for +0.5 fJ at ff |
| l_inv | not stated (seed start 0.15) | 0.15 | um, NMOS of the inverters (minimum) |
| l_invp | not stated (seed start 0.35) | 0.15 | the brief's regular pfet_01v8 in the output inverters (was lvt): ff energy 77.2 vs 85.0 fJ (lvt 0.84 um: 125 C leakage and crowbar of the slowly switching inverter); cost: ss delay 418 vs 312 ps (schematic). 1.2 um: extracted ss 689 vs ~720 ps at 1.0 um (w_ln 1.0) for +0.5 fJ at ff |
| invp_model | not stated (seed start pfet_01v8_lvt) | pfet_01v8 | the brief's regular pfet_01v8 in the output inverters (was lvt): ff energy 77.2 vs 85.0 fJ (lvt 0.84 um: 125 C leakage and crowbar of the slowly switching inverter); cost: ss delay 418 vs 312 ps (schematic). 1.2 um: extracted ss 689 vs ~720 ps at 1.0 um (w_ln 1.0) for +0.5 fJ at ff |
| clocked width (um) | 3.68 (4 x 0.42 + 2; budget 5) | 8.5 | reference budget 5 um; see w_tail and w_pre |

## Figures: reference beside the port (tt row where several corners exist)

The first rows check the flow: the seed-001 design at its own 1.8 V and 500 MHz, drawn,
extracted and simulated here, against the figures the seed reports. Delay: clock 50 % to
the winning output 50 % in the third cycle (the seed: "rise time ... until 0.5 Vdd");
power: vdd supply over two periods; 5 fF per output (the seed states no load).

| figure | reference | measured here | ratio | command |
|---|---|---|---|---|
| seed design at 1.8 V: delay at 10 mV, schematic | 153 ps | 213 ps (tt) | 1.39 | `python -m signlatchport.sim.reference` |
| seed design at 1.8 V: delay at 10 mV, extracted | 287 ps | 366 ps (tt) | 1.27 | `python -m signlatchport.sim.reference` |
| seed design at 1.8 V: power at 10 mV, schematic | 32.2 uW | 50.8 uW (tt) | 1.58 | `python -m signlatchport.sim.reference` |
| seed design at 1.8 V: power at 10 mV, extracted | 58.4 uW | 74.5 uW (tt) | 1.28 | `python -m signlatchport.sim.reference` |
| seed design: layout area | 50.54 um2 | 90.8 um2 (tt) | 1.80 | `python -m signlatchport.sim.reference` |
| seed sizes at 1.2 V: delay at 10 mV, schematic | 153 ps | 342 ps (tt) | 2.24 | `python -m signlatchport.sim.latch --block latch --view schematic --runs 40 --seed 1` |
| seed sizes at 1.2 V: power at 10 mV, schematic | 32.2 uW | 22.9 uW (tt) | 0.71 | `python -m signlatchport.sim.latch --block latch --view schematic --runs 40 --seed 1` |
| port at 1.2 V, 250 MHz: delay at 10 mV, schematic | 153 ps | 277 ps (tt) | 1.81 | `python -m signlatchport.sim.latch --block latch --view schematic --runs 40 --seed 1` |
| port at 1.2 V, 250 MHz: delay at 10 mV, extracted | 287 ps | 486 ps (tt) | 1.69 | `python -m signlatchport.sim.latch --block latch --view extracted --runs 40 --seed 1` |
| port: layout area | 50.54 um2 | 114.8 um2 (tt) | 2.27 | `python -m signlatchport.layout.strongarm` |
