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
| tool flow | Virtuoso, Calibre | generator + ngspice, Magic, netgen, KLayout | open flow; layouts drawn by the project from one description |

## Sizes (um)

| parameter | reference | port | reason |
|---|---|---|---|
| w_in | 3 | 3.0 | um, seed-001 start; offset sigma ~ 1/sqrt(W*L) |
| l_in | not stated | 0.5 | um, > min L to cut Vth mismatch and kickback-causing Cgd ratio |
| nf_in | not stated | 2 | fingers: shorter diffusion, common-centroid friendly |
| w_tail | 2 | 2.0 | um, seed-001 start; part of the 5 um clocked-width budget |
| l_tail | not stated | 0.15 | um, minimum: a switch, fast turn-on |
| nf_tail | not stated | 1 | fingers of the tail: keeps its layout row short when W grows |
| w_lp | not stated | 1.0 | um, its mismatch is referred to the input by gm ratio |
| l_lp | not stated | 0.35 | um, kit minimum L for pfet_01v8_lvt |
| w_ln | not stated | 1.0 | um, regeneration gm with the PMOS pair |
| l_ln | not stated | 0.15 | um, minimum: fastest regeneration |
| w_pre | 0.42 | 0.42 | um, seed-001 start (kit minimum): 4 x 0.42 + 2 = 3.7 um clocked |
| l_pre | not stated | 0.15 | um, minimum (0.35 = kit minimum when pre_model is the lvt PMOS) |
| pre_model | not stated | pfet_01v8 | precharge flavour: pfet_01v8 (seed) or pfet_01v8_lvt |
| w_invn | not stated | 0.42 | um |
| w_invp | not stated | 0.84 | um, 2x NMOS for roughly balanced edges |
| l_inv | not stated | 0.15 | um, NMOS of the inverters (minimum) |
| l_invp | not stated | 0.35 | um, PMOS of the inverters: kit minimum L for pfet_01v8_lvt |
| clocked width (um) | 3.68 (4 x 0.42 + 2; budget 5) | 3.68 | reference budget 5 um |

## Figures: reference beside the port (tt row where several corners exist)

| figure | reference | port (measured) | command |
|---|---|---|---|
| delay at 10 mV, schematic | 153 ps | 280 ps (tt) | `python -m signlatchport.sim.latch --view schematic --runs 40 --seed 1` |
| delay at 10 mV, extracted | 287 ps | 632.1 ps (tt) | `python -m signlatchport.sim.latch --view extracted --runs 40 --seed 1` |
| power at 10 mV, schematic (ref bench 500 MHz) | 32.2 uW | 22.87 uW (tt) | `python -m signlatchport.sim.latch --view schematic --runs 40 --seed 1` |
| power at 10 mV, extracted (ref bench 500 MHz) | 58.4 uW | not measured in this run |  |
| seed-001 bench delay at 1.2 V, schematic | 153 ps | 342.1 ps (tt) | `python -m signlatchport.sim.latch --view schematic --runs 40 --seed 1` |
| seed-001 bench delay at 1.2 V, extracted | 287 ps | not measured in this run |  |
| layout area | 50.54 um2 | 111 um2 (tt) | `python -m signlatchport.cells.strongarm_layout` |
