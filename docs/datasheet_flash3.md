# 3-bit flash tile (`flash3`): datasheet

SKY130, 1.2 V. Every number below is a row of build/summary.json (written by `make`; the command that measured it is in the row); this file is written by `make datasheet` (signlatchport/blocksheet.py). Figures are rounded to what their benches resolve.

## Operating conditions (spec/signlatchport.toml)

| condition | value |
|---|---|
| corners | tt 27 C, ss -40 C, ff 125 C (spec); sf 27 C, fs 27 C (information) |

## Measures over tt / ss / ff

min / typ / max over the spec corners that have a row; `spec` gives the bound, limit and the corners it applies to; `brief` is the project brief's figure where the line was revised (else -); margin is the worst spec corner's distance to the limit.

| measure | view | unit | min | typ (tt) | max | spec | brief | margin | result |
|---|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| area | extracted | um2 | 4166.2 | 4166.2 | 4166.2 | max 5000 (tt) | none | 833.8 | pass |
| dnl_max | schematic | LSB | 0.0976 | 0.107 | 0.125 | max 0.5 (tt, ss, ff) | - | 0.375 | pass |
| dnl_mc_worst | schematic | LSB | 2.54 | 2.54 | 2.54 | max 0.5 (tt) | - | -2.04 | **FAIL tt** |
| drc_klayout | extracted | count | 0 | 0 | 0 | max 0 (tt) | - | 0 | pass |
| drc_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | - | 0 | pass |
| fmax | schematic | MHz | 250 | 500 | 800 | min 250 (tt, ss, ff) | none | 0 | pass |
| function_ok | schematic | bool | 1 | 1 | 1 | min 1 (tt, ss, ff) | - | 0 | pass |
| guard_ring_gaps | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| inl_max | schematic | LSB | 0.257 | 0.257 | 0.269 | max 0.5 (tt, ss, ff) | - | 0.231 | pass |
| inl_mc_worst | schematic | LSB | 2.68 | 2.68 | 2.68 | max 0.5 (tt) | - | -2.18 | **FAIL tt** |
| kickback_latch_inn | schematic | mV | 139.18 | 167.01 | 194.97 | information | - |  |  |
| kickback_peak | schematic | mV | 74.97 | 90.70 | 107.92 | information | - |  |  |
| lvs_match | extracted | bool | 1 | 1 | 1 | min 1 (tt) | - | 0 | pass |
| power_total_100MHz | schematic | uW | 104.1 | 104.1 | 104.1 | max 200 (tt) | none | 95.9 | pass |
| power_total_250MHz | schematic | uW | 184.5 | 184.5 | 184.5 | max 500 (tt) | none | 315.5 | pass |
| t1 | schematic | mV | 674.34 | 677.12 | 678.74 | information | - |  |  |
| t2 | schematic | mV | 752.86 | 754.03 | 754.61 | information | - |  |  |
| t3 | schematic | mV | 833.13 | 833.13 | 833.57 | information | - |  |  |
| t4 | schematic | mV | 913.84 | 913.84 | 915.45 | information | - |  |  |
| t5 | schematic | mV | 994.26 | 994.26 | 995.14 | information | - |  |  |
| t6 | schematic | mV | 1067.94 | 1067.94 | 1068.24 | information | - |  |  |
| t7 | schematic | mV | 1133.86 | 1134.89 | 1135.62 | information | - |  |  |

## Schematic against extracted

| measure | corner | schematic | extracted | change | unit |
|---|---|---|---|---|---|

## Information rows (no spec line)

## Hand-over checks

| check | result | note |
|---|---|---|
| KLayout DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um |
| Magic DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um |
| LVS, netgen | yes |  |
| LVS, KLayout kit deck | yes | kit deck sky130.lvs |
| the two LVS agree | yes | netgen match, KLayout match |
| OpenROAD macro placement, pin access | yes | 7 signal pins, 16 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): vrefh |

## Pins

| pin | direction | use | layer | description |
|---|---|---|---|---|
| vin | input | analog | met3 | analog input, 0.6 to 1.2 V (inp of every latch) |
| vrefh | input | analog | met3 | top of the ladder, 1.2 V |
| vrefl | input | analog | met3 | bottom of the ladder, 0.6 V |
| clk | input | clock | met3 | rising edge = decision; code valid one decision later, held a whole period |
| b2 | output | signal | met3 | MSB of the binary code |
| b1 | output | signal | met3 | bit 1 of the binary code |
| b0 | output | signal | met3 | LSB of the binary code |
| vdd | inout | power | met4 | 1.2 V supply |
| vss | inout | ground | met4 | ground and substrate |

## Size and area

Boundary 79.720 x 52.260 um = 4166.2 um2 (layout generator; LEF SIZE); area row 4166.2 um2.

## How to instantiate

xschem: place `views/flash3/flash3.sym` (transistors, subcircuit embedded) or `flash3_va.sym` (Verilog-A model); example bench `xschem/tb_flash3.sch`. SPICE deck:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/flash3/flash3.spice
x1 vin vrefh vrefl clk b2 b1 b0 vdd vss flash3
```

Details: [views/flash3/README.md](../views/flash3/README.md).

## Open items (spec/unmet.toml)

| kind | measure | corner | view | cause |
|---|---|---|---|---|
| spec | dnl_mc_worst | tt | schematic | 2.49 LSB > 0.5 over 40 runs, seed 1 (make sim: python -m signlatchport.sim.flash --view schematic --runs 40; one T(7) beyond its +-2.5 LSB bracket, so a lower bound): the transition spread grows with the latch's input common mode, sigma of T(1..7) = 3.5 / 4.6 / 4.7 / 5.5 / 5.7 / 17.8 / 65.7 mV at 0.675 .. 1.125 V; worst \|DNL(k)\| 0.17 / 0.24 / 0.26 / 0.31 / 0.78 / 2.49 for k = 1..6: only the steps into T(6) and T(7) fail. The lone StrongARM's offset grows with common mode too, but far less (40 runs, make info vcm sweep: 3.34 / 4.11 / 5.55 / 9.14 mV at 0.8 / 0.9 / 1.0 / 1.125 V, tt): the tile's spread at T(6)/T(7) is not the latch's offset alone; its inputs' networks (vin 1 kOhm + 500 fF shared by seven latches, each inn behind RI/CT) under each latch's kickback at high common mode are the suspect, not yet analysed. The nominal tile passes at tt/ss/ff. Open. |
| spec | inl_mc_worst | tt | schematic | 2.61 LSB > 0.5 over 40 runs (same run and cause as dnl_mc_worst): worst \|INL(k)\| 0.12 / 0.16 / 0.28 / 0.38 / 0.43 / 1.00 / 2.61 for k = 1..7; T(1..5) stay within 0.5 LSB in every run. Open. |
| spec | dnl_max | ss | extracted | not measurable: on the RC-extracted tile at ss -40 C the nominal bisection reads codes outside k-1..k (code 0 while bisecting T(2), codes 2 and 6 while bisecting T(4), 4 while bisecting T(6); python -m signlatchport.sim.flash --view extracted --only tp --netlist build/checks/flash3/pex/flash3.pex.spice, session 5), so the bench stops and no extracted row is written at any corner of that run. Located (h-dt): not the latch, not the extraction (hold-latch devices and supplies complete) but the hold-latch + encoder timing: when the second decision flips T<k>, latch output -> t<k> fall -> tb<k> rise (the NOR's series lvt PMOS pair charging tb2/tb4/tb6, 13 to 17 fF of extracted wire to the encoder) -> encoder (min nfet_01v8 stacks at ss -40 C) took > 3.2 ns (schematic 1.14 ns), so the code was in transit at the read 3.9 ns after the edge (vin 0.75 V: cn2 up 0.69 ns after the edge, tb2 1.12 V, b1 0.43 V, b0 -0.05 V at the read: code 0). Fix (h-dt): logic NMOS nfet_01v8_lvt 0.84 um, encoder PMOS 1.68 um, hold-latch PMOS 3.36 um (FlashParams.gates / .hold): chain from the latch output to the settled code 1.63 to 1.66 ns at ss (tt 1.26 to 1.30 ns) on the re-extracted tile, under the 3.9 ns read less the 2 ns evaluation phase; an intermediate step (hold PMOS 1.68 um, chain 2.0 ns) cut the ss bisection to one wrong code (4 at T(6), a decision 1.98 ns after the edge). The full extracted ss bisection of the fixed tile is still to be run. Open. |
| spec | inl_max | ss | extracted | not measurable: same run and cause as dnl_max ss extracted. Open. |

## How each measure was taken (bench notes, tt rows)

- **antenna_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **area** (extracted): 79.72 x 52.26 um boundary; heights um: ladder 9.07; filters 9.17; latches 15.59; logic 13.36
- **dnl_max** (schematic): max |DNL(k)|, k=1..6; DNL [0.025, 0.055, 0.076, 0.072, -0.018, -0.107]
- **dnl_mc_p99** (schematic): 99th percentile of the per-run worst |DNL|, 40 runs (tt_mm), seed 1; 4 T(k) beyond +-2.5 LSB of nominal (clipped: the worst is a lower bound)
- **dnl_mc_worst** (schematic): worst |DNL| over 40 runs (tt_mm), seed 1; 4 T(k) beyond +-2.5 LSB of nominal (clipped: the worst is a lower bound)
- **drc_klayout** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **drc_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **fmax** (schematic): highest rate of [250.0, 400.0, 500.0, 625.0, 800.0, 1000.0] MHz with every rate below it right too, mid-code vin, 3 periods per code: 250 MHz ok; 400 MHz ok; 500 MHz ok; 625 MHz code 6: read 5; code 7: read 6; code 7: read 6; 800 MHz code 5: read 4; code 5: read 4; code 6: read 5; code 6: read 5; 1000 MHz code 3: read 2; code 4: read 3; code 4: read 3; code 5: read 4
- **function_ok** (schematic): slow ramp, 4 periods per code at 250 MHz: codes in order: 0 1 2 3 4 5 6 7
- **guard_ring_gaps** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **inl_max** (schematic): max |INL(k)|, k=1..7; T(k) V: 0.6771 0.7540 0.8331 0.9138 0.9943 1.0679 1.1349
- **inl_mc_p99** (schematic): 99th percentile of the per-run worst |INL|, 40 runs (tt_mm), seed 1; 4 T(k) beyond +-2.5 LSB of nominal (clipped: the worst is a lower bound)
- **inl_mc_worst** (schematic): worst |INL| over 40 runs (tt_mm), seed 1; 4 T(k) beyond +-2.5 LSB of nominal (clipped: the worst is a lower bound)
- **kickback_latch_inn** (schematic): same at the latches' inn (after the tap filters; information): [85.0, 113.4, 130.9, 149.4, 162.8, 167.0, 164.6]; vin 106.2 mV
- **kickback_peak** (schematic): max |v(vr_k) - its value before the edge| over the 4th period, ladder taps k=1..7, vin mid code 3: [35.18, 62.43, 80.92, 90.7, 90.29, 77.28, 48.68]
- **klayout_lvs_match** (extracted): kit deck sky130.lvs
- **lvs_agree** (extracted): netgen match, KLayout match
- **openroad_pin_access** (extracted): 7 signal pins, 16 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): vrefh
- **pex_ok** (extracted): build/checks/flash3/pex/flash3.pex.spice
- **power_comparators_100MHz** (schematic): comparators (vin steps through every code, 2 periods each); encoder = hold latches + encoder
- **power_comparators_250MHz** (schematic): comparators (vin steps through every code, 2 periods each); encoder = hold latches + encoder
- **power_encoder_100MHz** (schematic): encoder (vin steps through every code, 2 periods each); encoder = hold latches + encoder
- **power_encoder_250MHz** (schematic): encoder (vin steps through every code, 2 periods each); encoder = hold latches + encoder
- **power_ladder_100MHz** (schematic): ladder (vin steps through every code, 2 periods each); encoder = hold latches + encoder
- **power_ladder_250MHz** (schematic): ladder (vin steps through every code, 2 periods each); encoder = hold latches + encoder
- **power_total_100MHz** (schematic): ladder (vrefh and vrefl sources) + comparators + hold latches and encoder; the vin driver's power is the bench's
- **power_total_250MHz** (schematic): ladder (vrefh and vrefl sources) + comparators + hold latches and encoder; the vin driver's power is the bench's
- **t1** (schematic): transition point (information; seed 002 Table III)
- **t2** (schematic): transition point (information; seed 002 Table III)
- **t3** (schematic): transition point (information; seed 002 Table III)
- **t4** (schematic): transition point (information; seed 002 Table III)
- **t5** (schematic): transition point (information; seed 002 Table III)
- **t6** (schematic): transition point (information; seed 002 Table III)
- **t7** (schematic): transition point (information; seed 002 Table III)

## Figures

### Code against vin, slow ramp (schematic, tt)
![Code against vin, slow ramp (schematic, tt)](img/flash3_schematic_staircase.png)

### DNL and INL (schematic, tt/ss/ff)
![DNL and INL (schematic, tt/ss/ff)](img/flash3_schematic_dnl_inl.png)

### Layout
![Layout](img/layout_flash3.png)

