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
| w_in | 3 (seed start 3.0) | 9.5 | W*L = 4.75 um2: offset 4.12 mV by `make mc` (500 runs, seed 1; 3.58 mV in CI's 40 runs): at the 4 mV line; 11 um gave 3.64 mV but ff kickback 21.8 mV (> 20) and 118 fJ at ff; 12 um (previous): 99/89/128 fJ, kickback 20.2/16.4/23.1 mV. Longer L at the same area: delay > 300 ps (8/0.75: 337 ps) |
| l_in | not stated (seed start 0.5) | 0.5 | W*L = 4.75 um2: offset 4.12 mV by `make mc` (500 runs, seed 1; 3.58 mV in CI's 40 runs): at the 4 mV line; 11 um gave 3.64 mV but ff kickback 21.8 mV (> 20) and 118 fJ at ff; 12 um (previous): 99/89/128 fJ, kickback 20.2/16.4/23.1 mV. Longer L at the same area: delay > 300 ps (8/0.75: 337 ps) |
| nf_in | not stated (seed start 2) | 4 | W*L = 4.75 um2: offset 4.12 mV by `make mc` (500 runs, seed 1; 3.58 mV in CI's 40 runs): at the 4 mV line; 11 um gave 3.64 mV but ff kickback 21.8 mV (> 20) and 118 fJ at ff; 12 um (previous): 99/89/128 fJ, kickback 20.2/16.4/23.1 mV. Longer L at the same area: delay > 300 ps (8/0.75: 337 ps) |
| w_tail | 2 (seed start 2.0) | 5.0 | delay 10 mV tt 280 ps; 4 um was 305 ps (> 300) with the 6 um2 pair; clocked width 5 + 4 x 1.5 = 11 um > the 5 um reference budget |
| l_tail | not stated (seed start 0.15) | 0.15 | um, minimum: a switch, fast turn-on |
| nf_tail | not stated (seed start 1) | 1 | fingers of the tail: keeps its layout row short when W grows |
| w_lp | not stated (seed start 1.0) | 0.42 | latch PMOS: width does not move offset; minimum saves 0.6 fJ |
| l_lp | not stated (seed start 0.35) | 0.35 | um, kit minimum L for pfet_01v8_lvt |
| w_ln | not stated (seed start 1.0) | 2.0 | latch NMOS width lowers offset (1.0/2.5/6 um: 4.13/3.55/3.38 mV, 40 runs) at ~0.6 mV2 per fJ, cheaper than pair area (0.25 mV2/fJ); its own mismatch is negligible (L 0.15 -> 0.3: offset unchanged) |
| l_ln | not stated (seed start 0.15) | 0.15 | um, minimum: fastest regeneration |
| w_pre | 0.42 (seed start 0.42) | 1.5 | precharge 0.6/1.0/1.5 um: offset 3.45/3.28/3.18 mV (40 runs): faster, more complete reset of xp/xn. lvt: pfet_01v8 did not reset lp/outputs at ss -40 C (|Vt| ~ 1 V). Cost: lvt leakage at 125 C (~4 uA after the decision, ~10 fJ at ff) |
| l_pre | not stated (seed start 0.15) | 0.35 | precharge 0.6/1.0/1.5 um: offset 3.45/3.28/3.18 mV (40 runs): faster, more complete reset of xp/xn. lvt: pfet_01v8 did not reset lp/outputs at ss -40 C (|Vt| ~ 1 V). Cost: lvt leakage at 125 C (~4 uA after the decision, ~10 fJ at ff) |
| pre_model | not stated (seed start pfet_01v8) | pfet_01v8_lvt | precharge 0.6/1.0/1.5 um: offset 3.45/3.28/3.18 mV (40 runs): faster, more complete reset of xp/xn. lvt: pfet_01v8 did not reset lp/outputs at ss -40 C (|Vt| ~ 1 V). Cost: lvt leakage at 125 C (~4 uA after the decision, ~10 fJ at ff) |
| pre_x | not stated (seed start True) | True | MPRE3/MPRE4 precharge xp/xn too (seed); False: lp/ln only, xp/xn |
| w_invn | not stated (seed start 0.42) | 0.42 | 0.42/1.0 saves ~3.5 fJ against 0.75/1.5 for +15 ps (5 fF load) |
| w_invp | not stated (seed start 0.84) | 1.0 | 0.42/1.0 saves ~3.5 fJ against 0.75/1.5 for +15 ps (5 fF load) |
| l_inv | not stated (seed start 0.15) | 0.15 | um, NMOS of the inverters (minimum) |
| l_invp | not stated (seed start 0.35) | 0.35 | um, PMOS of the inverters: kit minimum L for pfet_01v8_lvt |
| invp_model | not stated (seed start pfet_01v8_lvt) | pfet_01v8_lvt | inverter PMOS flavour (pfet_01v8_lvt or pfet_01v8) |
| clocked width (um) | 3.68 (4 x 0.42 + 2; budget 5) | 11 | reference budget 5 um; see w_tail and w_pre |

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
| port at 1.2 V, 250 MHz: delay at 10 mV, schematic | 153 ps | 288 ps (tt) | 1.89 | `python -m signlatchport.sim.latch --block latch --view schematic --runs 40 --seed 1` |
| port at 1.2 V, 250 MHz: delay at 10 mV, extracted | 287 ps | 471 ps (tt) | 1.64 | `python -m signlatchport.sim.latch --block latch --view extracted --runs 40 --seed 1` |
| port: layout area | 50.54 um2 | 116.6 um2 (tt) | 2.31 | `python -m signlatchport.cells.strongarm_layout` |
