# Double-tail latch comparator (`doubletail`): datasheet

SKY130, 1.2 V. Every number below is a row of build/summary.json (written by `make`; the command that measured it is in the row); this file is written by `make datasheet` (signlatchport/blocksheet.py). Figures are rounded to what their benches resolve.

## Operating conditions (spec/signlatchport.toml)

| condition | value |
|---|---|
| corners | tt 27 C, ss -40 C, ff 125 C (spec); sf 27 C, fs 27 C (information) |

## Measures over tt / ss / ff

min / typ / max over the spec corners that have a row; `spec` gives the bound, limit and the corners it applies to; `brief` is the project brief's figure where the line was revised (else -); margin is the worst spec corner's distance to the limit.

| measure | view | unit | min | typ (tt) | max | spec | brief | margin | result |
|---|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| area | extracted | um2 | 224.9 | 224.9 | 224.9 | max 120 (tt) | 120 | -104.9 | **FAIL tt** |
| delay_10mV | extracted | ps | 781 | 999 | 1243 | max 700 (tt, ss, ff) | 700 | -543 | **FAIL tt, ss, ff** |
| delay_10mV | schematic | ps | 437 | 521 | 617 | max 300 (tt) | 300 | -221 | **FAIL tt** |
| delay_300mV | extracted | ps | 579 | 667 | 837 | information | - |  |  |
| delay_300mV | schematic | ps | 334 | 369 | 440 | information | - |  |  |
| drc_klayout | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| drc_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| energy | extracted | fJ | 187.2 | 209.5 | 259.7 | max 100 (tt, ss, ff) | 100 | -159.7 | **FAIL tt, ss, ff** |
| energy | schematic | fJ | 123.6 | 142.2 | 182.3 | max 80 (tt, ss, ff) | 80 | -102.3 | **FAIL tt, ss, ff** |
| guard_ring_gaps | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| kickback_peak | extracted | mV | 9.81 | 13.03 | 16.20 | max 20 (tt, ss, ff) | 20 | 3.80 | pass |
| kickback_peak | schematic | mV | 11.01 | 13.62 | 16.47 | max 20 (tt, ss, ff) | 20 | 3.53 | pass |
| leakage | extracted | nA | 0.0163 | 20.4 | 5040 | max 50 (tt) | 50 | 29.6 | pass |
| leakage | schematic | nA | 0.0146 | 21.4 | 4870 | max 50 (tt) | 50 | 28.6 | pass |
| lvs_match | extracted | bool | 1 | 1 | 1 | min 1 (tt) | 1 | 0 | pass |
| metastability_slope | schematic | ps/dec | 65.1 | 190.5 | 406.2 | information | - |  |  |
| noise_sigma | schematic | mV | 0.33 | 0.33 | 0.35 | information | - |  |  |
| offset_history | extracted | mV | -0.0977 | -0.0977 | 2.25 | abs_max 2 (tt, ss, ff) | none | -0.25 | **FAIL ss** |
| offset_history | schematic | mV | -0.0488 | 0.0488 | 0.0488 | abs_max 2 (tt, ss, ff) | none | 1.95 | pass |
| offset_mc_mean | schematic | mV | 0.68 | 0.68 | 0.87 | information | - |  |  |
| offset_mean | extracted | mV | -0.0366 | -0.0366 | 1.35 | abs_max 0.5 (tt, ss, ff) | none | -0.85 | **FAIL ss** |
| offset_mean | schematic | mV | -0.0366 | -0.0366 | 0.0366 | abs_max 0.5 (tt, ss) | 0.5 | 0.46 | pass |
| offset_sigma | extracted | mV | 4.97 | 4.97 | 4.97 | max 4 (tt) | 4 | -0.97 | **FAIL tt** |
| offset_sigma | schematic | mV | 4.04 | 4.04 | 4.39 | max 4 (tt) | 4 | -0.0394 | **FAIL tt** |

## Schematic against extracted

| measure | corner | schematic | extracted | change | unit |
|---|---|---|---|---|---|
| delay_10mV | tt | 521 | 999 | +92 % | ps |
| delay_10mV | ss | 617 | 1243 | +101 % | ps |
| delay_10mV | ff | 437 | 781 | +79 % | ps |
| delay_300mV | tt | 369 | 667 | +81 % | ps |
| delay_300mV | ss | 440 | 837 | +90 % | ps |
| delay_300mV | ff | 334 | 579 | +73 % | ps |
| energy | tt | 142.2 | 209.5 | +47 % | fJ |
| energy | ss | 123.6 | 187.2 | +51 % | fJ |
| energy | ff | 182.3 | 259.7 | +42 % | fJ |
| kickback_peak | tt | 13.62 | 13.03 | -4 % | mV |
| kickback_peak | ss | 11.01 | 9.81 | -11 % | mV |
| kickback_peak | ff | 16.47 | 16.20 | -2 % | mV |
| leakage | tt | 21.4 | 20.4 | -5 % | nA |
| leakage | ss | 0.0146 | 0.0163 | +11 % | nA |
| leakage | ff | 4870 | 5040 | +3 % | nA |
| offset_history | tt | 0.0488 | -0.0977 | -0.146 mV | mV |
| offset_history | ss | 0.0488 | 2.25 | +2.2 mV | mV |
| offset_history | ff | -0.0488 | 0.0488 | +0.0977 mV | mV |
| offset_mc_mean | tt | 0.68 | 0.30 | -55 % | mV |
| offset_mean | tt | -0.0366 | -0.0366 | +0 mV | mV |
| offset_mean | ss | 0.0366 | 1.35 | +1.32 mV | mV |
| offset_sigma | tt | 4.04 | 4.97 | +23 % | mV |

## Information rows (no spec line)

### Supply (tt 27 C, schematic)

| measure | 1.08 V | 1.2 V | 1.32 V | unit |
|---|---|---|---|---|
| delay_10mV | 654 | 521 | 437 | ps |
| energy | 114.9 | 142.2 | 173.7 | fJ |
| kickback_peak | 12.37 | 13.62 | 14.52 | mV |
| leakage | 19.6 | 21.4 | 23.3 | nA |

### Cross corners (27 C, schematic)

| measure | tt | sf | fs | unit |
|---|---|---|---|---|
| delay_10mV | 521 | 572 | 518 | ps |
| energy | 142.2 | 131.7 | 155.8 | fJ |
| kickback_peak | 13.62 | 15.48 | 12.79 | mV |
| leakage | 21.4 | 0.382 | 893 | nA |

- fs: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x0.83, pfet_01v8_lvt x1.25, nfet_01v8 x0.81, pfet_01v8 x1.27
- sf: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x1.17, pfet_01v8_lvt x0.73, nfet_01v8 x1.20, pfet_01v8 x0.74

### Other information rows

| measure | view | corner | value | unit | how |
|---|---|---|---|---|---|
| cin_evaluate | schematic | tt | 36.3 | fF | inp, small signal at 100 MHz, clock high after a +10 mV decision |
| cin_precharge | schematic | tt | 10.1 | fF | inp, small signal at 100 MHz, clock low, vcm 0.8 V |
| energy_vcm0.65 | schematic | tt | 148.4 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.65 | schematic | ss | 138.9 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.7 | schematic | tt | 142.2 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.7 | schematic | ss | 125.7 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.8 | schematic | tt | 142.2 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.8 | schematic | ss | 123.6 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.9 | schematic | tt | 148.0 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm0.9 | schematic | ss | 129.7 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1 | schematic | tt | 155.8 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1 | schematic | ss | 137.9 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1.125 | schematic | tt | 166.6 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| energy_vcm1.125 | schematic | ss | 148.9 | fJ | +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| fclk_max | schematic | tt | 0.50 | GHz | +-10 mV alternating every cycle, 6 cycles, 20 ps edges, 5 fF loads; at 0.75 GHz cycle 1: outputs not reset (1.16 V) at the end of precharge |
| offset_sigma_vcm0.65 | schematic | tt | 3.45 | mV | 40 runs (tt_mm), 95 % CI 2.83..4.43 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.65 | schematic | ss | 3.45 | mV | 40 runs (ss_mm), 95 % CI 2.83..4.44 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.7 | schematic | tt | 3.53 | mV | 40 runs (tt_mm), 95 % CI 2.89..4.53 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.7 | schematic | ss | 3.52 | mV | 40 runs (ss_mm), 95 % CI 2.88..4.52 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.8 | schematic | tt | 4.04 | mV | 40 runs (tt_mm), 95 % CI 3.31..5.19 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.8 | schematic | ss | 4.39 | mV | 40 runs (ss_mm), 95 % CI 3.59..5.63 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.9 | schematic | tt | 5.05 | mV | 40 runs (tt_mm), 95 % CI 4.14..6.49 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm0.9 | schematic | ss | 6.38 | mV | 40 runs (ss_mm), 95 % CI 5.23..8.20 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1 | schematic | tt | 6.16 | mV | 40 runs (tt_mm), 95 % CI 5.05..7.91 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1 | schematic | ss | 8.45 | mV | 40 runs (ss_mm), 95 % CI 6.92..10.85 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1.125 | schematic | tt | 7.03 | mV | 40 runs (tt_mm), 95 % CI 5.75..9.02 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| offset_sigma_vcm1.125 | schematic | ss | 9.78 | mV | 40 runs (ss_mm), 95 % CI 8.01..12.56 mV; +-10 mV, other conditions as the spec (sim/info.vcm_sweep; python -m signlatchport.sim.info --vcm-sweep) |
| vcm_max | schematic | tt | 1.20 | V | +-10 mV decisions right within the evaluation half period, 0.1 V steps |
| vcm_min | schematic | tt | 0.60 | V | +-10 mV decisions right within the evaluation half period, 0.1 V steps |

## The 10 mV delays in this project

One bench definition; the rows differ by the design or view they run on.

| row | view | value | what it is |
|---|---|---|---|
| delay_10mV | schematic | 521 ps | the block, schematic netlist, spec conditions; clock 50 % to the winning output 50 % in the third clock cycle (steady state), worse polarity; templates/latch_tran.cir.j2 |
| delay_10mV | extracted | 999 ps | the block, RC-extracted layout, same bench |

## Hand-over checks

| check | result | note |
|---|---|---|
| KLayout DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.654 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.4 um |
| Magic DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.654 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.4 um |
| LVS, netgen | yes |  |
| LVS, KLayout kit deck | yes | kit deck sky130.lvs |
| the two LVS agree | yes | netgen match, KLayout match |
| OpenROAD macro placement, pin access | yes | 5 signal pins, 5 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): inp, inn, outp |

## Pins

| pin | direction | use | layer | description |
|---|---|---|---|---|
| clk | input | clock | met3 | high = evaluate, low = reset (outputs low) |
| inp | input | analog | met3 | positive input (gate of MINP) |
| inn | input | analog | met3 | negative input (gate of MINN) |
| outp | output | signal | met3 | high when v(inp) > v(inn) after the clock rises |
| outn | output | signal | met3 | high when v(inn) > v(inp) after the clock rises |
| vdd | inout | power | met1 | 1.2 V supply |
| vss | inout | ground | met1 | ground and substrate |

## Size and area

Boundary 15.640 x 14.380 um = 224.9 um2 (layout generator; LEF SIZE); area row 224.9 um2.

## How to instantiate

xschem: place `views/doubletail/doubletail.sym` (transistors, subcircuit embedded) or `doubletail_va.sym` (Verilog-A model); example bench `xschem/tb_doubletail.sch`. SPICE deck:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/doubletail/doubletail.spice
x1 clk inp inn outp outn vdd vss doubletail
```

Details: [views/doubletail/README.md](../views/doubletail/README.md).

## Open items (spec/unmet.toml)

| kind | measure | corner | view | cause |
|---|---|---|---|---|
| spec | delay_10mV | tt | schematic | 521 ps > 300: the latch stage regenerates near threshold at 1.2 V (lvt NMOS Vth ~0.6 V; MLPP 20 uA / gm 100 uS where lp and ln separate: tau ~120 ps, the StrongARM's ~25 ps). Sweeps of the latch, tail and coupling sizes found no buffered point below ~440 ps (sim/latch_sweep.py --block doubletail, docs/doubletail.md); the unbuffered form (290 ps) lets the losing output reach vdd/2 at ff. Open. |
| spec | energy | tt | schematic | 142 fJ > 80: fp/fn precharge (the pair's channel charge, ~10 fJ per um2 of W*L, and a full swing on both nodes) ~60 fJ, coupling NMOS 4 um (offset) and the latch stage's pull-up against them, clock inverter into the 4 um latch tail, the buffers into 5 fF. Lowest seen at any size with the StrongARM's pair: 93 fJ (docs/doubletail.md). Open. |
| spec | energy | ss | schematic | 124 fJ > 80: same cause as tt. Open. |
| spec | energy | ff | schematic | 182 fJ > 80: same cause, plus ~24 fJ of lvt leakage at 125 C (4.9 uA static with the clock high: clock inverter, latch, precharge, buffers; lvt is needed at ss -40 C). Open. |
| spec | offset_sigma | tt | schematic | 4.03 mV > 4 (40 runs, 95 % CI 3.30..5.17): the StrongARM's pair (~3.9 mV alone) plus the latch stage's mismatch referred through the coupling NMOS: w_r 1 / 2 / 3 / 4 um gave 5.95 / 4.75 / 4.40 / 4.19 mV (sim/latch_sweep.py offset --block doubletail) at +22 ps and +7 fJ per um; longer coupling or latch devices were worse (L 0.5: 8.5 mV). Open: w_r 5 um or a larger pair (both cost the failing delay and energy lines). |
| spec | area | tt | extracted | 224.9 um2 > 120 (15.64 x 14.38 um): 30 drawn devices against the StrongARM's 19 (clock inverter, latch tail halves, coupling NMOS 2 x 2 um fingers, 8 buffer devices), in five mirrored slots per row and an 11-net channel whose fp/fn and lp/ln cross in a shielded box (+1.16 um of height, 206.8 um2 before: python -m signlatchport.cells.doubletail_layout). Open. |
| spec | delay_10mV | tt | extracted | 1045 ps > 700: the schematic's 521 ps with ~7.4 fF of wiring on each latch node lp/ln and ~6 fF on fp/fn (Magic RC extraction): the near-threshold latch stage is slowed in proportion. Open. |
| spec | delay_10mV | ss | extracted | 1362 ps > 700: same cause (schematic ss 617 ps). Open. |
| spec | delay_10mV | ff | extracted | 767 ps > 700: same cause (schematic ff 437 ps). Open. |
| spec | energy | tt | extracted | 193 fJ > 100: the schematic's 142 fJ plus the wiring C on fp/fn, lp/ln, clkb, tail2 (full swings every cycle). Open. |
| spec | energy | ss | extracted | 171 fJ > 100: same cause. Open. |
| spec | energy | ff | extracted | 239 fJ > 100: same cause plus lvt leakage at 125 C. Open. |
| spec | offset_sigma | tt | extracted | 4.97 mV > 4 (40 runs; 4.87 mV on the same seeds before the crossing box): the schematic's latch-stage share (see the schematic row) with the wiring C (fp/fn 8.32 fF, lp/ln 8.43 fF on the RC netlist; the symmetric channel's crossing box and four fp/fn verticals cost 2.4 fF on fp/fn). The systematic offset is gone at tt/ff (-0.04 mV; it was -4.94 mV with fp 5.78 against fn 6.02 fF). Open: a larger pair or w_r (costs the failing delay and energy lines). |
| spec | offset_mean | ss | extracted | +1.36 mV, \|value\| > 0.5 (tests/test_doubletail.py extracted benches; tt and ff -0.04 mV, twin C within 0.1 % since the crossing box): not an imbalance but a dead zone. At ss -40 C the extracted cell leaves inputs within about +-1.8 mV undecided at the read time (end of evaluation, 1.975 ns after the edge; the sys deck's unresolved points: 0, 1.17, 1.32, 1.46, 1.76 mV), and an undecided output leans the wrong way (the falling lpb kicks outp below 0 through MB2's gate-drain C before outp rises: -18 mV at +1 mV input), so the bisection stops at the dead zone's edge, on a side set by tiny asymmetries (-1.36 / +1.36 / +1.50 mV for layouts differing by < 0.03 fF). Open: speed at ss (the failing delay lines). |
| spec | offset_history | ss | extracted | +2.25 mV, \|value\| > 2 (tests/test_doubletail.py extracted benches; the schematic passes; -2.73 mV before the crossing box): the threshold after a +300 mV decision minus after a -300 mV one at 250 MHz, ss -40 C; each threshold is bisected inside the ss dead zone of the offset_mean ss row (undecided within about +-1.8 mV at the read time, leaning the wrong way), so the difference is one of two dead-zone edges. Open: speed at ss (the failing delay lines). |

## How each measure was taken (bench notes, tt rows)

- **antenna_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.654 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.4 um
- **area** (extracted): 15.64 x 14.38 um boundary; heights um: tail 0.72; input 2.95; row_n 2.52; channel 4.07; row_p 2.00; top 0.74
- **cin_evaluate** (schematic): inp, small signal at 100 MHz, clock high after a +10 mV decision
- **cin_precharge** (schematic): inp, small signal at 100 MHz, clock low, vcm 0.8 V
- **delay_10mV** (schematic, extracted): worse of both polarities, 3rd cycle
- **delay_300mV** (schematic, extracted): worse of both polarities
- **drc_klayout** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.654 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.4 um
- **drc_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.654 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.4 um
- **energy** (schematic, extracted): vdd supply over 2 whole periods / 2, 10 mV
- **fclk_max** (schematic): +-10 mV alternating every cycle, 6 cycles, 20 ps edges, 5 fF loads; at 0.75 GHz cycle 1: outputs not reset (1.16 V) at the end of precharge
- **guard_ring_gaps** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.654 um; ntap/pdiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.4 um
- **kickback_peak** (schematic, extracted): max |v(in) - DC| in cycle 3, 1000 ohm + 5e-13 F source
- **klayout_lvs_match** (extracted): kit deck sky130.lvs
- **leakage** (schematic, extracted): mean vdd current 35-40 ns after decision, clk high
- **lvs_agree** (extracted): netgen match, KLayout match
- **metastability_slope** (schematic): fit of delay vs log10(vd), 2 to 10 mV (4 points); info: at 0.3 mV the losing output peaks at 0.176 V (metastable glitch; not a delay point)
- **noise_sigma** (schematic): transient noise: input-pair thermal noise (4kT/gm, gamma 1.0) as seeded PWL noise at the gates, other devices and flicker not included; each decision a fresh transient from the precharged op point; probit fit over 30 decisions x 7 levels (about +-11 % one sigma); 0 metastable decision(s) counted by sign
- **offset_history** (schematic, extracted): threshold after a +300 mV decision minus after a -300 mV one, input stepped T/8 into the precharge between them, 250 MHz, bisection to 0.08 mV
- **offset_mc_mean** (schematic, extracted): 40 runs (tt_mm), information (sampling error sigma/sqrt(runs))
- **offset_mean** (schematic, extracted): systematic: bisection on the nominal models (tt, no mismatch) to 0.08 mV
- **offset_sigma** (schematic): 40 runs (tt_mm), 95 % CI 3.309..5.187 mV, bisection to 0.08 mV
- **offset_sigma** (extracted): 40 runs (tt_mm), 95 % CI 4.067..6.376 mV, bisection to 0.08 mV
- **openroad_pin_access** (extracted): 5 signal pins, 5 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): inp, inn, outp
- **pex_ok** (extracted): build/checks/doubletail/pex/doubletail.pex.spice
- **vcm_max** (schematic): +-10 mV decisions right within the evaluation half period, 0.1 V steps
- **vcm_min** (schematic): +-10 mV decisions right within the evaluation half period, 0.1 V steps

## Figures

### Delay against input difference (schematic, tt/ss/ff)
![Delay against input difference (schematic, tt/ss/ff)](img/latch_doubletail_schematic_delay_vs_input.png)

### Offset histogram with Gaussian fit (Monte Carlo, schematic)
![Offset histogram with Gaussian fit (Monte Carlo, schematic)](img/latch_doubletail_schematic_offset_hist.png)

### Decision waveform (schematic, tt, +10 mV)
![Decision waveform (schematic, tt, +10 mV)](img/latch_doubletail_schematic_decision_waveform.png)

### Delay, energy and offset against vcm, both latches (schematic, tt/ss)
![Delay, energy and offset against vcm, both latches (schematic, tt/ss)](img/info_comparators_schematic_vcm_sweep.png)

### Delay against input common mode (schematic, tt)
![Delay against input common mode (schematic, tt)](img/info_doubletail_delay_vs_vcm.png)

### Layout
![Layout](img/layout_doubletail.png)

