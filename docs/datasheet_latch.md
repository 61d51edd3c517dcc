# StrongARM latch comparator (`strongarm`): datasheet

SKY130, 1.2 V. Every number below is a row of build/summary.json (written by `make`; the command that measured it is in the row); this file is written by `make datasheet` (signlatchport/blocksheet.py). Figures are rounded to what their benches resolve.

## Operating conditions (spec/signlatchport.toml)

| condition | value |
|---|---|
| vdd_v | 1.2 |
| fclk_hz | 2.5e+08 |
| vcm_v | 0.8 |
| cload_f | 5e-15 |
| tclk_edge_s | 2e-11 |
| rsource_ohm | 1000 |
| csource_f | 5e-13 |
| vin_diff_v | 0.01 |
| corners | tt 27 C, ss -40 C, ff 125 C (spec); sf 27 C, fs 27 C (information) |

## Measures over tt / ss / ff

min / typ / max over the spec corners that have a row; `spec` gives the bound, limit and the corners it applies to; `brief` is the project brief's figure where the line was revised (else -); margin is the worst spec corner's distance to the limit.

| measure | view | unit | min | typ (tt) | max | spec | brief | margin | result |
|---|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| area | extracted | um2 | 116.6 | 116.6 | 116.6 | max 120 (tt) | - | 3.4 | pass |
| delay_10mV | extracted | ps | 397 | 471 | 612 | max 700 (tt, ss, ff) | 700 | 88 | pass |
| delay_10mV | schematic | ps | 273 | 288 | 356 | max 300 (tt) | 300 | 12 | pass |
| delay_300mV | extracted | ps | 277 | 317 | 387 | information | - |  |  |
| delay_300mV | schematic | ps | 199 | 209 | 250 | information | - |  |  |
| drc_klayout | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| drc_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| energy | extracted | fJ | 97.7 | 107.5 | 134.2 | max 100 (tt, ss, ff) | 80 | -34.2 | **FAIL tt, ff** |
| energy | schematic | fJ | 76.1 | 84.8 | 108.9 | max 80 (tt, ss, ff) | none | -28.9 | **FAIL tt, ff** |
| guard_ring_gaps | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| kickback_peak | extracted | mV | 12.68 | 15.92 | 19.29 | max 20 (tt, ss, ff) | 20 | 0.71 | pass |
| kickback_peak | schematic | mV | 13.26 | 16.22 | 18.77 | max 20 (tt, ss, ff) | 20 | 1.23 | pass |
| leakage | extracted | nA | 0.0114 | 17.3 | 3940 | max 50 (tt) | 50 | 32.7 | pass |
| leakage | schematic | nA | 0.0102 | 17.3 | 3950 | max 50 (tt) | - | 32.7 | pass |
| lvs_match | extracted | bool | 1 | 1 | 1 | min 1 (tt) | 1 | 0 | pass |
| metastability_slope | schematic | ps/dec | 69.6 | 97.0 | 121.1 | information | - |  |  |
| noise_sigma | schematic | mV | 0.24 | 0.37 | 0.37 | information | - |  |  |
| offset_mc_mean | schematic | mV | 0.26 | 0.37 | 0.37 | information | - |  |  |
| offset_mean | schematic | mV | -0.0366 | -0.0366 | -0.0366 | abs_max 0.5 (tt, ss) | none | 0.46 | pass |
| offset_sigma | extracted | mV | 3.90 | 3.90 | 3.90 | max 4 (tt) | 4 | 0.10 | pass |
| offset_sigma | schematic | mV | 3.49 | 3.57 | 3.57 | max 4 (tt) | - | 0.43 | pass |

## Schematic against extracted

| measure | corner | schematic | extracted | change | unit |
|---|---|---|---|---|---|
| delay_10mV | tt | 288 | 471 | +63 % | ps |
| delay_10mV | ss | 356 | 612 | +72 % | ps |
| delay_10mV | ff | 273 | 397 | +46 % | ps |
| delay_300mV | tt | 209 | 317 | +52 % | ps |
| delay_300mV | ss | 250 | 387 | +55 % | ps |
| delay_300mV | ff | 199 | 277 | +39 % | ps |
| energy | tt | 84.8 | 107.5 | +27 % | fJ |
| energy | ss | 76.1 | 97.7 | +28 % | fJ |
| energy | ff | 108.9 | 134.2 | +23 % | fJ |
| kickback_peak | tt | 16.22 | 15.92 | -2 % | mV |
| kickback_peak | ss | 13.26 | 12.68 | -4 % | mV |
| kickback_peak | ff | 18.77 | 19.29 | +3 % | mV |
| leakage | tt | 17.3 | 17.3 | -0 % | nA |
| leakage | ss | 0.0102 | 0.0114 | +12 % | nA |
| leakage | ff | 3950 | 3940 | -0 % | nA |
| offset_mc_mean | tt | 0.37 | -1.39 | -473 % | mV |
| offset_mean | tt | -0.0366 | -1.87 | -1.83 mV | mV |
| offset_sigma | tt | 3.57 | 3.90 | +9 % | mV |
| ref18_delay_10mV | tt | 213 | 366 | +72 % | ps |
| ref18_power | tt | 50.8 | 74.5 | +47 % | uW |

## Information rows (no spec line)

### Supply (tt 27 C, schematic)

| measure | 1.08 V | 1.2 V | 1.32 V | unit |
|---|---|---|---|---|
| delay_10mV | 341 | 288 | 260 | ps |
| energy | 71.3 | 84.8 | 99.4 | fJ |
| kickback_peak | 15.35 | 16.22 | 16.88 | mV |
| leakage | 15.8 | 17.3 | 18.7 | nA |

### Cross corners (27 C, schematic)

| measure | tt | sf | fs | unit |
|---|---|---|---|---|
| delay_10mV | 288 | 283 | 322 | ps |
| energy | 84.8 | 83.2 | 88.0 | fJ |
| kickback_peak | 16.22 | 18.30 | 14.41 | mV |
| leakage | 17.3 | 0.256 | 734 | nA |

- fs: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x0.83, pfet_01v8_lvt x1.25, nfet_01v8 x0.81, pfet_01v8 x1.27
- sf: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x1.17, pfet_01v8_lvt x0.73, nfet_01v8 x1.20, pfet_01v8 x0.74

### Other information rows

| measure | view | corner | value | unit | how |
|---|---|---|---|---|---|
| cin_evaluate | schematic | tt | 36.4 | fF | inp, small signal at 100 MHz, clock high after a +10 mV decision |
| cin_precharge | schematic | tt | 10.3 | fF | inp, small signal at 100 MHz, clock low, vcm 0.8 V |
| fclk_max | schematic | tt | 1.00 | GHz | +-10 mV alternating every cycle, 6 cycles, 20 ps edges, 5 fF loads; at 1.25 GHz cycle 1: v(outn) 1.05 V, v(outp) 0.00 V at the end of evaluation |
| vcm_max | schematic | tt | 1.20 | V | +-10 mV decisions right within the evaluation half period, 0.1 V steps |
| vcm_min | schematic | tt | 0.60 | V | +-10 mV decisions right within the evaluation half period, 0.1 V steps |

## The 10 mV delays in this project

One bench definition; the rows differ by the design or view they run on.

| row | view | value | what it is |
|---|---|---|---|
| delay_10mV | schematic | 288 ps | the block, schematic netlist, spec conditions; clock 50 % to the winning output 50 % in the third clock cycle (steady state), worse polarity; templates/latch_tran.cir.j2 |
| view_delay_10mV | schematic | 308 ps | the committed view (drawn form: input pair in 0.95 um fingers with end dummies), same bench; the xschem bench gives the same |
| va_delay_10mV | schematic | 288 ps | the Verilog-A model with its committed defaults, same bench |
| delay_10mV | extracted | 471 ps | the block, RC-extracted layout, same bench |
| ref_delay_10mV | schematic | 342 ps | NOT this design: seed-001 sizes at 1.2 V, 500 MHz, 1.01/1.00 V inputs (compare only) |
| ref18_delay_10mV | schematic | 213 ps | NOT this design: seed-001 design at its own 1.8 V, 500 MHz (seed: 153 ps) |
| ref18_delay_10mV | extracted | 366 ps | NOT this design: seed-001 layout drawn here, extracted, 1.8 V, 500 MHz (seed: 287 ps) |

## Hand-over checks

| check | result | note |
|---|---|---|
| KLayout DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.527 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um |
| Magic DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.527 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um |
| LVS, netgen | yes |  |
| LVS, KLayout kit deck | yes | kit deck sky130.lvs |
| the two LVS agree | yes | netgen match, KLayout match |
| OpenROAD macro placement, pin access | yes | 5 signal pins, 5 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): clk, inn |

## Pins

| pin | direction | use | layer | description |
|---|---|---|---|---|
| clk | input | clock | met3 | high = evaluate, low = precharge (outputs low) |
| inp | input | analog | met3 | positive input (gate of MINP) |
| inn | input | analog | met3 | negative input (gate of MINN) |
| outp | output | signal | met3 | high when v(inp) > v(inn) after the clock rises |
| outn | output | signal | met3 | high when v(inn) > v(inp) after the clock rises |
| vdd | inout | power | met1 | 1.2 V supply |
| vss | inout | ground | met1 | ground and substrate |

## Size and area

Boundary 11.040 x 10.565 um = 116.6 um2 (layout generator; LEF SIZE); area row 116.6 um2.

## How to instantiate

xschem: place `views/strongarm/strongarm.sym` (transistors, subcircuit embedded) or `strongarm_va.sym` (Verilog-A model); example bench `xschem/tb_strongarm.sch`. SPICE deck:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/strongarm/strongarm.spice
x1 clk inp inn outp outn vdd vss strongarm
```

Details: [views/strongarm/README.md](../views/strongarm/README.md).

## Open items (spec/unmet.toml)

| kind | measure | corner | view | cause |
|---|---|---|---|---|
| spec | energy | tt | schematic | 85 fJ > 80: in precharge the xp/xn precharge re-supplies the input pair's inverted channel charge Cox W L (vcm - Vt): ~10 fJ per um2 of pair W*L (sim/latch_sweep.py energy split), while sigma^2 = 66.3/(W L) + 0.92 mV^2; 80 fJ needs W*L ~ 4.25 um2 (sigma ~4.1 mV > 4). Open. |
| spec | energy | ff | schematic | 110 fJ > 80: same cause (11 fJ/um2 at ff: lower Vt), plus ~10 fJ of lvt PMOS leakage at 125 C after the decision and the losing inverter's partial switching (20 fJ vs 10 at tt). Open. |
| spec | energy | tt | extracted | 108 fJ > 100: the schematic's 85 fJ (same cause as the schematic line) plus ~5 fF of wiring on each of xp, xn, lp, ln (Magic C-only extraction), ~22 fJ. Open. |
| spec | energy | ff | extracted | 134 fJ > 100: schematic 110 fJ plus the same wiring. Open. |
| analysis | metastability_slope | tt | schematic | the analysis counts only the regeneration tau; the 2..10 mV fit also holds the input-dependent integration phase. Analysis model to be extended. |
| analysis | metastability_slope | ss | schematic | same as tt. |
| analysis | metastability_slope | ff | schematic | same as tt. |
| analysis | offset_sigma | tt | schematic | predicted 6.9 mV vs 3.6 measured (x1.9): the model refers the latch PMOS Vt mismatch through the phase-2 gain a_l only (most of it); the NMOS regeneration already under way when the PMOS turn on is not counted. Sweeps show the latch devices' own mismatch is negligible (L 0.15 -> 0.3 left sigma unchanged); the input pair alone gives 3.6 mV. |
| analysis-spec | latch.energy | tt | schematic | tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges |
| analysis-spec | latch.energy | tt | extracted | tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges |
| analysis-spec | latch.energy | ss | schematic | tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges |
| analysis-spec | latch.energy | ss | extracted | tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges |
| analysis-spec | latch.energy | ff | schematic | tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges |
| analysis-spec | latch.energy | ff | extracted | tail-node and input-pair channel charge (~20 fJ tt, 28 fJ ff) on top of the node charges |
| analysis-spec | latch.offset_sigma | tt | schematic | the corrected cross-coupled NMOS flavour (lvt, Avt 5.6 mV um) and the PMOS term referred through a_l only give 4.2 mV (the same model overpredicts the measured offset, see above) |
| analysis-spec | latch.offset_sigma | tt | extracted | the corrected cross-coupled NMOS flavour (lvt, Avt 5.6 mV um) and the PMOS term referred through a_l only give 4.2 mV (the same model overpredicts the measured offset, see above) |

## How each measure was taken (bench notes, tt rows)

- **antenna_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.527 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **area** (extracted): 11.04 x 10.56 um boundary; reference 50.54 um2 (x2.31); heights um: tail 0.72; input 2.95; row_n 1.00; channel 1.59; row_p 1.50; top 0.74
- **cin_evaluate** (schematic): inp, small signal at 100 MHz, clock high after a +10 mV decision
- **cin_precharge** (schematic): inp, small signal at 100 MHz, clock low, vcm 0.8 V
- **delay_10mV** (schematic, extracted): worse of both polarities, 3rd cycle
- **delay_300mV** (schematic, extracted): worse of both polarities
- **drc_klayout** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.527 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **drc_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.527 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **energy** (schematic, extracted): vdd supply over 2 whole periods / 2, 10 mV
- **fclk_max** (schematic): +-10 mV alternating every cycle, 6 cycles, 20 ps edges, 5 fF loads; at 1.25 GHz cycle 1: v(outn) 1.05 V, v(outp) 0.00 V at the end of evaluation
- **guard_ring_gaps** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.527 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **kickback_peak** (schematic, extracted): max |v(in) - DC| in cycle 3, 1000 ohm + 5e-13 F source
- **klayout_lvs_match** (extracted): kit deck sky130.lvs
- **leakage** (schematic, extracted): mean vdd current 35-40 ns after decision, clk high
- **lvs_agree** (extracted): netgen match, KLayout match
- **metastability_slope** (schematic): fit of delay vs log10(vd), 2 to 10 mV (4 points); info: at 0.3 mV the losing output peaks at 0.174 V (metastable glitch; not a delay point)
- **noise_sigma** (schematic): transient noise: input-pair thermal noise (4kT/gm, gamma 1.0) as seeded PWL noise at the gates, other devices and flicker not included; each decision a fresh transient from the precharged op point; probit fit over 30 decisions x 7 levels (about +-11 % one sigma); 0 metastable decision(s) counted by sign
- **offset_mc_mean** (schematic, extracted): 40 runs (tt_mm), information (sampling error sigma/sqrt(runs))
- **offset_mean** (schematic, extracted): systematic: bisection on the nominal models (tt, no mismatch) to 0.08 mV
- **offset_sigma** (schematic): 40 runs (tt_mm), 95 % CI 2.924..4.584 mV, bisection to 0.08 mV
- **offset_sigma** (extracted): 40 runs (tt_mm), 95 % CI 3.194..5.007 mV, bisection to 0.08 mV
- **openroad_pin_access** (extracted): 5 signal pins, 5 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): clk, inn
- **pex_ok** (extracted): build/checks/strongarm/pex/strongarm.pex.spice
- **ref18_area** (extracted): seed-001 sizes drawn by this project's layout generator
- **ref18_delay_10mV** (schematic, extracted): seed-001 design (SEED001 sizes, drawn 9.20 x 9.87 um) at 1.8 V, 500 MHz, 1.01/1.0 V inputs, 10 ps to 50 %, 5 fF loads: compare only
- **ref18_power** (schematic, extracted): seed-001 design (SEED001 sizes, drawn 9.20 x 9.87 um) at 1.8 V, 500 MHz, 1.01/1.0 V inputs, 10 ps to 50 %, 5 fF loads: compare only
- **ref_delay_10mV** (schematic): seed-001 sizes, 500 MHz, 1.01/1.00 V inputs, 10 ps edge, 1.2 V: compare only
- **ref_power** (schematic): seed-001 reference bench: compare only
- **va_delay_10mV** (schematic): Verilog-A model (committed defaults); transistor 288.5 ps
- **va_delay_300mV** (schematic): Verilog-A model (committed defaults); transistor 209.0 ps
- **va_delay_30mV** (schematic): Verilog-A model (committed defaults); transistor 267.5 ps
- **vcm_max** (schematic): +-10 mV decisions right within the evaluation half period, 0.1 V steps
- **vcm_min** (schematic): +-10 mV decisions right within the evaluation half period, 0.1 V steps
- **view_delay_10mV** (schematic): committed view (drawn form: 0.95 um input fingers, dummies), datasheet bench

## Figures

### Delay against input difference (schematic, tt/ss/ff)
![Delay against input difference (schematic, tt/ss/ff)](img/latch_schematic_delay_vs_input.png)

### Offset histogram with Gaussian fit (Monte Carlo, schematic)
![Offset histogram with Gaussian fit (Monte Carlo, schematic)](img/latch_schematic_offset_hist.png)

### Decision waveform (schematic, tt, +10 mV)
![Decision waveform (schematic, tt, +10 mV)](img/latch_schematic_decision_waveform.png)

### Delay against input common mode (schematic, tt)
![Delay against input common mode (schematic, tt)](img/info_latch_delay_vs_vcm.png)

### Layout
![Layout](img/layout_strongarm.png)

