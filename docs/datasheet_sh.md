# Bootstrapped sample-and-hold (`bootstrap_sh`): datasheet

SKY130, 1.2 V. Every number below is a row of build/summary.json (written by `make`; the command that measured it is in the row); this file is written by `make datasheet` (signlatchport/blocksheet.py). Figures are rounded to what their benches resolve.

## Operating conditions (spec/signlatchport.toml)

| condition | value |
|---|---|
| vdd_v | 1.2 |
| fs_hz | 5e+07 |
| chold_f | 5e-13 |
| vin_min_v | 0 |
| vin_max_v | 1.2 |
| fft_points | 64 |
| rsource_ohm | 50 |
| corners | tt 27 C, ss -40 C, ff 125 C (spec); sf 27 C, fs 27 C (information) |

## Measures over tt / ss / ff

min / typ / max over the spec corners that have a row; `spec` gives the bound, limit and the corners it applies to; `brief` is the project brief's figure where the line was revised (else -); margin is the worst spec corner's distance to the limit.

| measure | view | unit | min | typ (tt) | max | spec | brief | margin | result |
|---|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| bandwidth | extracted | MHz | 1417 | 1529 | 1533 | information | - |  |  |
| bandwidth | schematic | MHz | 2089 | 2361 | 2514 | information | - |  |  |
| drc_klayout | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| drc_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| droop | extracted | mV | 0.59 | 1.74 | 5.09 | information | - |  |  |
| droop | schematic | mV | 0.000271 | 0.00118 | 0.68 | information | - |  |  |
| guard_ring_gaps | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| hold_feedthrough | extracted | dB | -46.2 | -41.6 | -40.9 | max -70 (tt, ss, ff) | none | -29.1 | **FAIL tt, ss, ff** |
| hold_feedthrough | schematic | dB | -98.5 | -80.8 | -66.2 | max -70 (tt, ss, ff) | none | -3.8 | **FAIL ff** |
| ktc_noise | extracted | uV | 82.4 | 95.5 | 112.9 | information | - |  |  |
| ktc_noise | schematic | uV | 68.2 | 80.1 | 96.2 | information | - |  |  |
| lvs_match | extracted | bool | 1 | 1 | 1 | min 1 (tt) | 1 | 0 | pass |
| pedestal | extracted | mV | 22.18 | 22.83 | 24.12 | information | - |  |  |
| pedestal | schematic | mV | 27.88 | 28.19 | 28.68 | information | - |  |  |
| ron_mean | extracted | ohm | 187.7 | 189.7 | 204.3 | information | - |  |  |
| ron_mean | schematic | ohm | 122.9 | 131.0 | 147.9 | information | - |  |  |
| ron_variation | extracted | % | 13.0 | 13.0 | 14.5 | max 15 (tt, ss, ff) | 15 | 0.472 | pass |
| ron_variation | schematic | % | 7.4 | 7.4 | 8.1 | max 15 (tt, ss, ff) | - | 6.9 | pass |
| sfdr | extracted | dB | 61.6 | 65.5 | 68.4 | min 60 (tt, ss, ff) | 60 | 1.6 | pass |
| sfdr | schematic | dB | 63.9 | 64.7 | 64.8 | min 60 (tt, ss, ff) | - | 3.9 | pass |
| sfdr_50ohm | extracted | dB | 63.9 | 68.5 | 69.5 | min 60 (tt, ss, ff) | none | 3.9 | pass |
| sfdr_50ohm | schematic | dB | 70.5 | 74.7 | 74.7 | min 60 (tt, ss, ff) | none | 10.5 | pass |
| sndr | extracted | dB | 60.8 | 64.2 | 66.3 | information | - |  |  |
| sndr | schematic | dB | 63.1 | 64.0 | 64.3 | information | - |  |  |
| snr_ktc | extracted | dB | 74.2 | 77.6 | 77.6 | information | - |  |  |
| snr_ktc | schematic | dB | 77.0 | 78.6 | 80.1 | information | - |  |  |
| snr_noiseless | extracted | dB | 75.8 | 86.3 | 86.3 | information | - |  |  |
| snr_noiseless | schematic | dB | 90.3 | 94.4 | 94.4 | information | - |  |  |

### Findings beside the table

- **hold_feedthrough** (measured: extracted tt -41.6 dB, extracted ss -40.9 dB, extracted ff -46.2 dB, schematic tt -80.8 dB, schematic ss -98.5 dB, schematic ff -66.2 dB). Cause: hold feed-through on the extracted view: Magic's C-only extraction puts 2.55 fF between vin and vout, 2.19 fF of it between the switch's own interleaved drain and source columns (tests/test_sh_layout.py extracts MS alone), 0.5 % of a 500 fF hold capacitor; at ff 125 C the schematic fails too (weak inversion when vin reaches 0 V in hold). A T pair with its middle held at vss (ShParams.mso_w) meets the line but doubles Ron (spec/unmet.toml, issue 19).

## Schematic against extracted

| measure | corner | schematic | extracted | change | unit |
|---|---|---|---|---|---|
| bandwidth | tt | 2361 | 1529 | -35 % | MHz |
| bandwidth | ss | 2514 | 1533 | -39 % | MHz |
| bandwidth | ff | 2089 | 1417 | -32 % | MHz |
| droop | tt | 0.00118 | 1.74 | +1.74 mV | mV |
| droop | ss | 0.000271 | 5.09 | +5.09 mV | mV |
| droop | ff | 0.68 | 0.59 | -14 % | mV |
| hold_feedthrough | tt | -80.8 | -41.6 | -48 % | dB |
| hold_feedthrough | ss | -98.5 | -40.9 | -58 % | dB |
| hold_feedthrough | ff | -66.2 | -46.2 | -30 % | dB |
| ktc_noise | tt | 80.1 | 95.5 | +19 % | uV |
| ktc_noise | ss | 68.2 | 82.4 | +21 % | uV |
| ktc_noise | ff | 96.2 | 112.9 | +17 % | uV |
| pedestal | tt | 28.19 | 22.83 | -19 % | mV |
| pedestal | ss | 27.88 | 22.18 | -20 % | mV |
| pedestal | ff | 28.68 | 24.12 | -16 % | mV |
| ron_mean | tt | 131.0 | 189.7 | +45 % | ohm |
| ron_mean | ss | 122.9 | 187.7 | +53 % | ohm |
| ron_mean | ff | 147.9 | 204.3 | +38 % | ohm |
| ron_variation | tt | 7.4 | 13.0 | +76 % | % |
| ron_variation | ss | 7.6 | 14.5 | +91 % | % |
| ron_variation | ff | 8.1 | 13.5 | +67 % | % |
| sfdr | tt | 64.7 | 65.5 | +1 % | dB |
| sfdr | ss | 64.8 | 68.4 | +5 % | dB |
| sfdr | ff | 63.9 | 61.6 | -3 % | dB |
| sfdr_50ohm | tt | 74.7 | 68.5 | -8 % | dB |
| sfdr_50ohm | ss | 70.5 | 69.5 | -2 % | dB |
| sfdr_50ohm | ff | 71.7 | 63.9 | -11 % | dB |
| sndr | tt | 64.0 | 64.2 | +0 % | dB |
| sndr | ss | 64.3 | 66.3 | +3 % | dB |
| sndr | ff | 63.1 | 60.8 | -4 % | dB |
| snr_ktc | tt | 78.6 | 77.6 | -1 % | dB |
| snr_ktc | ss | 80.1 | 74.2 | -7 % | dB |
| snr_ktc | ff | 77.0 | 75.8 | -2 % | dB |
| snr_noiseless | tt | 94.4 | 86.3 | -9 % | dB |
| snr_noiseless | ss | 93.2 | 75.8 | -19 % | dB |
| snr_noiseless | ff | 90.3 | 83.4 | -8 % | dB |

## Information rows (no spec line)

### Supply (tt 27 C, schematic)

| measure | 1.08 V | 1.2 V | 1.32 V | unit |
|---|---|---|---|---|
| ron_mean | 172.1 | 131.0 | 107.7 | ohm |
| ron_variation | 10.6 | 7.4 | 5.6 | % |
| sfdr | 64.8 | 64.7 | 64.4 | dB |

### Cross corners (27 C, schematic)

| measure | tt | sf | fs | unit |
|---|---|---|---|---|
| ron_mean | 131.0 | 117.1 | 150.2 | ohm |
| ron_variation | 7.4 | 6.3 | 8.8 | % |
| sfdr | 64.7 | 66.3 | 63.3 | dB |

- fs: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x0.83, pfet_01v8_lvt x1.25, nfet_01v8 x0.81, pfet_01v8 x1.27
- sf: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x1.17, pfet_01v8_lvt x0.73, nfet_01v8 x1.20, pfet_01v8 x0.74

### Other information rows

| measure | view | corner | value | unit | how |
|---|---|---|---|---|---|
| acquisition_time | schematic | tt | 1045 | ps | 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until \|vout - vin\| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction |
| acquisition_time | schematic | ss | 1261 | ps | 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until \|vout - vin\| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction |
| acquisition_time | schematic | ff | 986 | ps | 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until \|vout - vin\| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction |
| area | extracted | tt | 3658.4 | um2 | layout boundary (views/bootstrap_sh/bootstrap_sh.lef SIZE) |
| power | schematic | tt | 13.2 | uW | vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor |
| power | schematic | ss | 11.6 | uW | vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor |
| power | schematic | ff | 16.0 | uW | vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor |

## Hand-over checks

| check | result | note |
|---|---|---|
| KLayout DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um |
| Magic DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um |
| LVS, netgen | yes |  |
| LVS, KLayout kit deck | yes | kit deck sky130.lvs; bodies of MB4, MK1, MS, MX4 compared on the substrate net (the deck has no isolated p-well) |
| the two LVS agree | yes | netgen match, KLayout match |
| OpenROAD macro placement, pin access | yes | 3 signal pins, 21 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): none |

## Pins

| pin | direction | use | layer | description |
|---|---|---|---|---|
| vin | input | analog | met2 | analog input |
| vout | output | analog | met2 | hold-capacitor node |
| clk | input | clock | met2 | high = track, low = hold |
| vdd | inout | power | met2 | 1.2 V supply |
| vss | inout | ground | met2 | ground and substrate |

## Size and area

Boundary 79.170 x 46.210 um = 3658.4 um2 (layout generator; LEF SIZE); area row 3658.4 um2.

## How to instantiate

xschem: place `views/bootstrap_sh/bootstrap_sh.sym` (transistors, subcircuit embedded) or `bootstrap_sh_va.sym` (Verilog-A model); example bench `xschem/tb_bootstrap_sh.sch`. SPICE deck:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/bootstrap_sh/bootstrap_sh.spice
x1 vin vout clk vdd vss bootstrap_sh
```

Details: [views/bootstrap_sh/README.md](../views/bootstrap_sh/README.md).

## Open items (spec/unmet.toml)

| kind | measure | corner | view | cause |
|---|---|---|---|---|
| spec | hold_feedthrough | ff | schematic | -66.2 dB > -70 (python -m signlatchport.sim.sh): at 125 C the lvt switch MS with g = 0 is in weak inversion once vin reaches 0 V during hold, and BSIM takes part of the forming channel charge from vout (held 1.2 V, vin 1.2 -> 0 V: vout moves +0.37 mV in 0.8 ns; reltol 1e-6 gives the same). The T pair (ShParams mso_w > 0: mid held at vss in hold) measured -92 dB here but its extracted Ron (390 ohm) fails ron_variation and sfdr (issue 19 report). Open. |
| analysis-spec | sh.hold_feedthrough | tt | schematic | the hand estimate (Cds_off taken as 10 % of the switch's Cgd overlap, analysis/sh.py feedthrough_db) gives -59 dB for one switch: no model of the off switch's drain-source coupling; the schematic bench measures -81 dB. |
| analysis-spec | sh.hold_feedthrough | ss | schematic | the hand estimate (Cds_off taken as 10 % of the switch's Cgd overlap) gives -59 dB; the schematic bench measures -99 dB. |
| analysis-spec | sh.hold_feedthrough | ff | schematic | the hand estimate (Cds_off taken as 10 % of the switch's Cgd overlap) gives -59 dB; the schematic bench measures -66 dB (weak inversion at 125 C, see the spec row). |
| analysis-spec | sh.hold_feedthrough | tt | extracted | the hand estimate gives -59 dB; the extraction puts 2.55 fF from vin to vout, 2.19 fF of it between the switch's own interleaved drain and source columns (tests/test_sh_layout.py extracts MS alone). |
| analysis-spec | sh.hold_feedthrough | ss | extracted | the hand estimate gives -59 dB; the extraction puts 2.55 fF from vin to vout, 2.19 fF of it between the switch's own interleaved drain and source columns. |
| analysis-spec | sh.hold_feedthrough | ff | extracted | the hand estimate gives -59 dB; the extraction puts 2.55 fF from vin to vout, 2.19 fF of it between the switch's own interleaved drain and source columns. |
| spec | hold_feedthrough | tt | extracted | -41.6 dB > -70 (python -m signlatchport.sim.sh --view extracted --full): 2.55 fF from vin to vout, 2.19 fF of it between the switch's own interleaved drain and source columns (MS extracted alone, tests/test_sh_layout.py) and 0.36 fF of straps, so no strap separation or shield reaches the 160 aF the line allows; on top, the g-low chain (gs/gl on channel tracks) turns MB1/MK2 on ~1 ns late in the extracted view and bk/bot still settle in the read window. The T pair (ShParams mso_w > 0) cuts vin-vout to < 1 aF but fails extracted ron_variation and sfdr. Open. |
| spec | hold_feedthrough | ss | extracted | -40.9 dB > -70 (python -m signlatchport.sim.sh --view extracted --full): 2.55 fF from vin to vout, 2.19 fF of it between the switch's own interleaved drain and source columns (MS extracted alone, tests/test_sh_layout.py) and 0.36 fF of straps, so no strap separation or shield reaches the 160 aF the line allows; on top, the g-low chain (gs/gl on channel tracks) turns MB1/MK2 on ~1 ns late in the extracted view and bk/bot still settle in the read window. The T pair (ShParams mso_w > 0) cuts vin-vout to < 1 aF but fails extracted ron_variation and sfdr. Open. |
| spec | hold_feedthrough | ff | extracted | -46.2 dB > -70 (python -m signlatchport.sim.sh --view extracted --full): 2.55 fF from vin to vout, 2.19 fF of it between the switch's own interleaved drain and source columns (MS extracted alone, tests/test_sh_layout.py) and 0.36 fF of straps, so no strap separation or shield reaches the 160 aF the line allows; on top, the g-low chain (gs/gl on channel tracks) turns MB1/MK2 on ~1 ns late in the extracted view and bk/bot still settle in the read window. The T pair (ShParams mso_w > 0) cuts vin-vout to < 1 aF but fails extracted ron_variation and sfdr. Open. |

## How each measure was taken (bench notes, tt rows)

- **acquisition_time** (schematic): 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until |vout - vin| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction
- **antenna_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **area** (extracted): layout boundary (views/bootstrap_sh/bootstrap_sh.lef SIZE)
- **bandwidth** (schematic, extracted): 1/(2 pi tau), 10 mV step in track, worst of 0.1, 0.6, 1.1 V
- **drc_klayout** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **drc_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **droop** (schematic, extracted): worst over held value, vin moved to the far rail during hold, per 10 ns hold phase
- **guard_ring_gaps** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **hold_feedthrough** (schematic): held-output change / vin move during hold, worst of 0->1.2 V (-91.2), 1.2->0 V (-84.8), 0.6->1.2 V (-129.5), 0.6->0 V (-80.8); move 0.2 ns long, 1.5 ns after the sampling edge, vout read 0.1 ns before and 0.5 ns after
- **hold_feedthrough** (extracted): held-output change / vin move during hold, worst of 0->1.2 V (-46.4), 1.2->0 V (-41.6), 0.6->1.2 V (-52.3), 0.6->0 V (-43.1); move 0.2 ns long, 1.5 ns after the sampling edge, vout read 0.1 ns before and 0.5 ns after
- **klayout_lvs_match** (extracted): kit deck sky130.lvs; bodies of MB4, MK1, MS, MX4 compared on the substrate net (the deck has no isolated p-well)
- **ktc_noise** (schematic): .noise integrated 1 Hz..20 GHz on vout, equivalent C 647 fF
- **ktc_noise** (extracted): .noise integrated 1 Hz..20 GHz on vout, equivalent C 454 fF
- **lvs_agree** (extracted): netgen match, KLayout match
- **openroad_pin_access** (extracted): 3 signal pins, 21 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): none
- **pedestal** (schematic): worst |vout - vin| after sampling; range -28.19..-12.25 mV
- **pedestal** (extracted): worst |vout - vin| after sampling; range -22.83..-12.03 mV
- **pex_ok** (extracted): build/checks/bootstrap_sh/pex/bootstrap_sh.pex.spice
- **power** (schematic): vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor
- **ron_mean** (schematic): min 125.3 max 135.0
- **ron_mean** (extracted): min 175.7 max 200.3
- **ron_variation** (schematic, extracted): (max-min)/mean, 13 points 0.0..1.2 V, 10 mV forced mid-track
- **sfdr** (schematic): ideal source, noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V
- **sfdr** (extracted): ideal source, noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V, max step 50 ps
- **sfdr_50ohm** (schematic): 50 ohm in series with the ideal source (bench part), noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V; largest spur at bin 2
- **sfdr_50ohm** (extracted): 50 ohm in series with the ideal source (bench part), noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V, max step 50 ps; largest spur at bin 2
- **sndr** (schematic): with kT/C noise (seeded PWL); noiseless 64.6 dB
- **sndr** (extracted): with kT/C noise (seeded PWL); noiseless 64.9 dB
- **snr_ktc** (schematic, extracted): seeded Gaussian noise of the .noise rms on vin (PWL), one 64-point record; its noise at the sampling instants is 0.74 x that rms (a draw of 64: SNR +2.6 dB from the expected)
- **snr_noiseless** (schematic, extracted): no noise source: limited by numerical error

## Figures

### Switch Ron against input (schematic)
![Switch Ron against input (schematic)](img/sh_schematic_ron.png)

### Held-output spectrum, 64-point coherent FFT, ideal and 50 ohm source (schematic)
![Held-output spectrum, 64-point coherent FFT, ideal and 50 ohm source (schematic)](img/sh_schematic_spectrum.png)

### Held-output spectrum, 64-point coherent FFT, ideal and 50 ohm source (extracted)
![Held-output spectrum, 64-point coherent FFT, ideal and 50 ohm source (extracted)](img/sh_extracted_spectrum.png)

### Pedestal against input (hold bench)
![Pedestal against input (hold bench)](img/sh_pedestal_vs_vin.png)

### Layout
![Layout](img/layout_bootstrap_sh.png)

