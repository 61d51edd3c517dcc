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
| area | extracted | um2 | 114.8 | 114.8 | 114.8 | max 120 (tt) | - | 5.2 | pass |
| delay_10mV | extracted | ps | 379 | 486 | 689 | max 700 (tt, ss, ff) | 700 | 11 | pass |
| delay_10mV | schematic | ps | 233 | 277 | 392 | max 300 (tt) | 300 | 23 | pass |
| delay_300mV | extracted | ps | 246 | 314 | 459 | information | - |  |  |
| delay_300mV | schematic | ps | 166 | 203 | 301 | information | - |  |  |
| drc_klayout | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| drc_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| energy | extracted | fJ | 70.5 | 81.9 | 99.2 | max 100 (tt, ss, ff) | 80 | 0.767 | pass |
| energy | schematic | fJ | 55.6 | 64.8 | 78.2 | max 80 (tt, ss, ff) | none | 1.8 | pass |
| guard_ring_gaps | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| kickback_peak | extracted | mV | 9.81 | 13.38 | 16.90 | max 20 (tt, ss, ff) | 20 | 3.10 | pass |
| kickback_peak | schematic | mV | 10.86 | 14.32 | 17.80 | max 20 (tt, ss, ff) | 20 | 2.20 | pass |
| leakage | extracted | nA | 0.00613 | 2.62 | 660 | max 50 (tt) | 50 | 47.4 | pass |
| leakage | schematic | nA | 0.00613 | 2.62 | 662 | max 50 (tt) | - | 47.4 | pass |
| lvs_match | extracted | bool | 1 | 1 | 1 | min 1 (tt) | 1 | 0 | pass |
| metastability_slope | schematic | ps/dec | 80.6 | 108.8 | 139.3 | information | - |  |  |
| noise_sigma | schematic | mV | 0.26 | 0.34 | 0.37 | information | - |  |  |
| offset_history | extracted | mV | 0.00 | 0.00 | 0.0977 | abs_max 2 (tt, ss, ff) | none | 1.90 | pass |
| offset_history | schematic | mV | -0.15 | 0.0488 | 0.0488 | abs_max 2 (tt, ss, ff) | none | 1.85 | pass |
| offset_mc_mean | schematic | mV | 0.22 | 0.22 | 0.25 | information | - |  |  |
| offset_mean | extracted | mV | -0.0366 | -0.0366 | 0.18 | abs_max 0.5 (tt, ss, ff) | none | 0.32 | pass |
| offset_mean | schematic | mV | 0.0366 | 0.0366 | 0.0366 | abs_max 0.5 (tt, ss) | none | 0.46 | pass |
| offset_sigma | extracted | mV | 4.79 | 4.79 | 4.79 | max 4 (tt) | 4 | -0.79 | **FAIL tt** |
| offset_sigma | schematic | mV | 3.26 | 3.34 | 3.34 | max 4 (tt) | - | 0.66 | pass |

## Schematic against extracted

| measure | corner | schematic | extracted | change | unit |
|---|---|---|---|---|---|
| delay_10mV | tt | 277 | 486 | +75 % | ps |
| delay_10mV | ss | 392 | 689 | +76 % | ps |
| delay_10mV | ff | 233 | 379 | +63 % | ps |
| delay_300mV | tt | 203 | 314 | +55 % | ps |
| delay_300mV | ss | 301 | 459 | +53 % | ps |
| delay_300mV | ff | 166 | 246 | +49 % | ps |
| energy | tt | 64.8 | 81.9 | +26 % | fJ |
| energy | ss | 55.6 | 70.5 | +27 % | fJ |
| energy | ff | 78.2 | 99.2 | +27 % | fJ |
| kickback_peak | tt | 14.32 | 13.38 | -7 % | mV |
| kickback_peak | ss | 10.86 | 9.81 | -10 % | mV |
| kickback_peak | ff | 17.80 | 16.90 | -5 % | mV |
| leakage | tt | 2.62 | 2.62 | -0 % | nA |
| leakage | ss | 0.00613 | 0.00613 | +0 % | nA |
| leakage | ff | 662 | 660 | -0 % | nA |
| offset_history | tt | 0.0488 | 0.00 | -0.0488 mV | mV |
| offset_history | ss | -0.0488 | 0.0488 | +0.0977 mV | mV |
| offset_history | ff | -0.15 | 0.0977 | -167 % | mV |
| offset_mc_mean | tt | 0.22 | 0.52 | +132 % | mV |
| offset_mean | tt | 0.0366 | -0.0366 | -0.0732 mV | mV |
| offset_mean | ss | 0.0366 | 0.18 | +0.146 mV | mV |
| offset_sigma | tt | 3.34 | 4.79 | +44 % | mV |
| ref18_delay_10mV | tt | 213 | 366 | +72 % | ps |
| ref18_power | tt | 50.8 | 74.5 | +47 % | uW |

## Information rows (no spec line)

### Supply (tt 27 C, schematic)

| measure | 1.08 V | 1.2 V | 1.32 V | unit |
|---|---|---|---|---|
| delay_10mV | 365 | 277 | 232 | ps |
| energy | 53.6 | 64.8 | 76.2 | fJ |
| kickback_peak | 12.95 | 14.32 | 15.10 | mV |
| leakage | 2.36 | 2.62 | 2.89 | nA |

### Cross corners (27 C, schematic)

| measure | tt | sf | fs | unit |
|---|---|---|---|---|
| delay_10mV | 277 | 285 | 294 | ps |
| energy | 64.8 | 66.4 | 63.0 | fJ |
| kickback_peak | 14.32 | 16.15 | 12.41 | mV |
| leakage | 2.62 | 0.0425 | 141 | nA |

- fs: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x0.83, pfet_01v8_lvt x1.25, nfet_01v8 x0.81, pfet_01v8 x1.27
- sf: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x1.17, pfet_01v8_lvt x0.73, nfet_01v8 x1.20, pfet_01v8 x0.74

### Other information rows

| measure | view | corner | value | unit | how |
|---|---|---|---|---|---|
| cin_evaluate | schematic | tt | 36.4 | fF | inp, small signal at 100 MHz, clock high after a +10 mV decision |
| cin_precharge | schematic | tt | 9.0 | fF | inp, small signal at 100 MHz, clock low, vcm 0.8 V |
| energy_vcm0.65 | schematic | tt | 51.6 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.65 | schematic | ss | 42.5 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.7 | schematic | tt | 55.9 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.7 | schematic | ss | 46.8 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.8 | schematic | tt | 64.8 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.8 | schematic | ss | 55.6 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.9 | schematic | tt | 73.6 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.9 | schematic | ss | 64.3 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1 | schematic | tt | 81.2 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1 | schematic | ss | 70.4 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1.125 | schematic | tt | 86.0 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1.125 | schematic | ss | 73.5 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| fclk_max | schematic | tt | 0.75 | GHz | +-10 mV alternating every cycle, 6 cycles, 20 ps edges, 5 fF loads; at 1 GHz cycle 1: v(outn) 0.90 V, v(outp) 0.01 V at the end of evaluation |
| offset_sigma_vcm0.65 | schematic | tt | 2.95 | mV | 40 runs (tt_mm), 95 % CI 2.42..3.79 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.65 | schematic | ss | 2.93 | mV | 40 runs (ss_mm), 95 % CI 2.40..3.76 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.7 | schematic | tt | 3.02 | mV | 40 runs (tt_mm), 95 % CI 2.47..3.88 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.7 | schematic | ss | 2.98 | mV | 40 runs (ss_mm), 95 % CI 2.44..3.83 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.8 | schematic | tt | 3.34 | mV | 40 runs (tt_mm), 95 % CI 2.74..4.29 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.8 | schematic | ss | 3.26 | mV | 40 runs (ss_mm), 95 % CI 2.67..4.19 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.9 | schematic | tt | 4.11 | mV | 40 runs (tt_mm), 95 % CI 3.37..5.28 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.9 | schematic | ss | 4.12 | mV | 40 runs (ss_mm), 95 % CI 3.37..5.29 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1 | schematic | tt | 5.55 | mV | 40 runs (tt_mm), 95 % CI 4.55..7.13 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1 | schematic | ss | 5.95 | mV | 40 runs (ss_mm), 95 % CI 4.88..7.64 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1.125 | schematic | tt | 9.14 | mV | 40 runs (tt_mm), 95 % CI 7.49..11.74 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1.125 | schematic | ss | 11.85 | mV | 40 runs (ss_mm), 95 % CI 9.71..15.22 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| vcm_max | schematic | tt | 1.20 | V | +-10 mV decisions right within the evaluation half period, 0.1 V steps |
| vcm_min | schematic | tt | 0.60 | V | +-10 mV decisions right within the evaluation half period, 0.1 V steps |

## The 10 mV delays in this project

One bench definition; the rows differ by the design or view they run on.

| row | view | value | what it is |
|---|---|---|---|
| delay_10mV | schematic | 277 ps | the block, schematic netlist, spec conditions; clock 50 % to the winning output 50 % in the third clock cycle (steady state), worse polarity; templates/latch_tran.cir.j2 |
| view_delay_10mV | schematic | 283 ps | the committed view (drawn form: input pair in 0.95 um fingers with end dummies), same bench; the xschem bench gives the same |
| va_delay_10mV | schematic | 277 ps | the Verilog-A model with its committed defaults, same bench |
| delay_10mV | extracted | 486 ps | the block, RC-extracted layout, same bench |
| ref_delay_10mV | schematic | 342 ps | NOT this design: seed-001 sizes at 1.2 V, 500 MHz, 1.01/1.00 V inputs (compare only) |
| ref18_delay_10mV | schematic | 213 ps | NOT this design: seed-001 design at its own 1.8 V, 500 MHz (seed: 153 ps) |
| ref18_delay_10mV | extracted | 366 ps | NOT this design: seed-001 layout drawn here, extracted, 1.8 V, 500 MHz (seed: 287 ps) |

## Hand-over checks

| check | result | note |
|---|---|---|
| KLayout DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um |
| Magic DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um |
| LVS, netgen | yes |  |
| LVS, KLayout kit deck | yes | kit deck sky130.lvs |
| the two LVS agree | yes | netgen match, KLayout match |
| OpenROAD macro placement, pin access | yes | 5 signal pins, 5 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): inp, inn |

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

Boundary 7.360 x 15.595 um = 114.8 um2 (layout generator; LEF SIZE); area row 114.8 um2.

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
| spec | offset_sigma | tt | extracted | 4.50 mV > 4 on 200 runs (python -m signlatchport.sim.latch --view extracted --netlist build/checks/strongarm/pex/strongarm.pex.spice --only offset --corners tt --runs 200; CI's 40 runs: 4.79 mV) against 3.92 mV on 500 runs for the schematic. Per-device sensitivity (a DC source in each gate shifted by its own +-1 sigma of delvto, offset bisected to 0.01 mV; linear to 2 sigma) gives an expected 4.25 mV extracted against 3.99 mV schematic: the input pair's share is unchanged (12.5 mV^2), the latch NMOS MNP/MNN share rises from 3.2 to 5.5 mV^2 (sensitivity 0.090 -> 0.118) through the lp/ln wiring C, mostly the 1.12 fF lp-ln coupling (removed alone: 0.092); the seed-1 draws add the rest (4.54 predicted from the drawn values, 4.50 measured). Bound on this layout within 100 fJ ff and 700 ps ss: w_ln 1.3 um, w_tail 3.4 um gives 3.95 mV expected (3.91 on 200 runs) at 4.6 ps of schematic delay margin and 0.4 fJ of ff energy margin; under ~3.8 mV needs lp/ln wiring C cut by well over 30 % (a floorplan change). Open (issue 12). |

## How each measure was taken (bench notes, tt rows)

- **antenna_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **area** (extracted): 7.36 x 15.60 um boundary; reference 50.54 um2 (x2.27); heights um: tail 0.72; input 5.80; row_n 1.00; row_p 2.00; channel 3.00; top 0.74
- **cin_evaluate** (schematic): inp, small signal at 100 MHz, clock high after a +10 mV decision
- **cin_precharge** (schematic): inp, small signal at 100 MHz, clock low, vcm 0.8 V
- **delay_10mV** (schematic, extracted): worse of both polarities, 3rd cycle
- **delay_300mV** (schematic, extracted): worse of both polarities
- **drc_klayout** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **drc_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **energy** (schematic, extracted): vdd supply over 2 whole periods / 2, 10 mV
- **fclk_max** (schematic): +-10 mV alternating every cycle, 6 cycles, 20 ps edges, 5 fF loads; at 1 GHz cycle 1: v(outn) 0.90 V, v(outp) 0.01 V at the end of evaluation
- **guard_ring_gaps** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.41 um
- **kickback_peak** (schematic, extracted): max |v(in) - DC| in cycle 3, 1000 ohm + 5e-13 F source
- **klayout_lvs_match** (extracted): kit deck sky130.lvs
- **leakage** (schematic, extracted): mean vdd current 35-40 ns after decision, clk high
- **lvs_agree** (extracted): netgen match, KLayout match
- **metastability_slope** (schematic): fit of delay vs log10(vd), 2 to 10 mV (4 points); info: at 0.3 mV the losing output peaks at 0.006 V (metastable glitch; not a delay point)
- **noise_sigma** (schematic): transient noise: input-pair thermal noise (4kT/gm, gamma 1.0) as seeded PWL noise at the gates, other devices and flicker not included; each decision a fresh transient from the precharged op point; probit fit over 30 decisions x 7 levels (about +-11 % one sigma); 0 metastable decision(s) counted by sign
- **offset_history** (schematic, extracted): threshold after a +300 mV decision minus after a -300 mV one, input stepped T/8 into the precharge between them, 250 MHz, bisection to 0.08 mV
- **offset_mc_mean** (schematic, extracted): 40 runs (tt_mm), information (sampling error sigma/sqrt(runs))
- **offset_mean** (schematic, extracted): systematic: bisection on the nominal models (tt, no mismatch) to 0.08 mV
- **offset_sigma** (schematic): 40 runs (tt_mm), 95 % CI 2.736..4.288 mV, bisection to 0.08 mV
- **offset_sigma** (extracted): 40 runs (tt_mm), 95 % CI 3.926..6.154 mV, bisection to 0.08 mV
- **openroad_pin_access** (extracted): 5 signal pins, 5 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): inp, inn
- **pex_ok** (extracted): build/checks/strongarm/pex/strongarm.pex.spice
- **ref18_area** (extracted): seed-001 sizes drawn by this project's layout generator
- **ref18_delay_10mV** (schematic, extracted): seed-001 design (SEED001 sizes, drawn 9.20 x 9.87 um) at 1.8 V, 500 MHz, 1.01/1.0 V inputs, 10 ps to 50 %, 5 fF loads: compare only
- **ref18_power** (schematic, extracted): seed-001 design (SEED001 sizes, drawn 9.20 x 9.87 um) at 1.8 V, 500 MHz, 1.01/1.0 V inputs, 10 ps to 50 %, 5 fF loads: compare only
- **ref_delay_10mV** (schematic): seed-001 sizes, 500 MHz, 1.01/1.00 V inputs, 10 ps edge, 1.2 V: compare only
- **ref_power** (schematic): seed-001 reference bench: compare only
- **va_delay_10mV** (schematic): Verilog-A model (committed defaults); transistor 277.4 ps
- **va_delay_300mV** (schematic): Verilog-A model (committed defaults); transistor 203.1 ps
- **va_delay_30mV** (schematic): Verilog-A model (committed defaults); transistor 245.0 ps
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

### Delay, energy and offset against vcm (schematic, tt/ss; information rows)
![Delay, energy and offset against vcm (schematic, tt/ss; information rows)](img/info_latch_vcm_sweep.png)

### Layout (mirror image of itself with the twin nets swapped)
![Layout (mirror image of itself with the twin nets swapped)](img/layout_strongarm.png)

### Delay against input common mode (schematic, tt)
![Delay against input common mode (schematic, tt)](img/info_latch_delay_vs_vcm.png)

### Layout
![Layout](img/layout_strongarm.png)

