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
| corners | tt 27 C, ss -40 C, ff 125 C (spec); sf 27 C, fs 27 C (information) |

## Measures over tt / ss / ff

min / typ / max over the spec corners that have a row; `spec` gives the bound, limit and the corners it applies to; `brief` is the project brief's figure where the line was revised (else -); margin is the worst spec corner's distance to the limit.

| measure | view | unit | min | typ (tt) | max | spec | brief | margin | result |
|---|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| bandwidth | extracted | MHz | 1517 | 1651 | 1681 | information | - |  |  |
| bandwidth | schematic | MHz | 2122 | 2404 | 2567 | information | - |  |  |
| drc_klayout | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| drc_magic | extracted | count | 0 | 0 | 0 | max 0 (tt) | 0 | 0 | pass |
| droop | extracted | mV | 0.0718 | 0.0718 | 0.61 | information | - |  |  |
| droop | schematic | mV | 0.000235 | 0.00118 | 0.68 | information | - |  |  |
| feedthrough | extracted | dB | -46.5 | -46.5 | -46.5 | information | - |  |  |
| feedthrough | schematic | dB | -95.0 | -92.3 | -77.9 | information | - |  |  |
| guard_ring_gaps | extracted | count | 0 | 0 | 0 | max 0 (tt) | none | 0 | pass |
| ktc_noise | extracted | uV | 76.2 | 95.5 | 112.8 | information | - |  |  |
| ktc_noise | schematic | uV | 62.1 | 80.2 | 96.0 | information | - |  |  |
| lvs_match | extracted | bool | 1 | 1 | 1 | min 1 (tt) | 1 | 0 | pass |
| pedestal | extracted | mV | 28.44 | 28.99 | 29.31 | information | - |  |  |
| pedestal | schematic | mV | 27.86 | 28.12 | 28.61 | information | - |  |  |
| ron_mean | extracted | ohm | 173.3 | 177.6 | 193.0 | information | - |  |  |
| ron_mean | schematic | ohm | 120.6 | 129.0 | 145.8 | information | - |  |  |
| ron_variation | extracted | % | 10.2 | 10.2 | 11.5 | max 15 (tt, ss, ff) | 15 | 3.5 | pass |
| ron_variation | schematic | % | 6.7 | 6.7 | 7.3 | max 15 (tt, ss, ff) | - | 7.7 | pass |
| sfdr | extracted | dB | 63.0 | 65.0 | 65.5 | min 60 (tt, ss, ff) | 60 | 3.0 | pass |
| sfdr | schematic | dB | 64.4 | 65.4 | 65.4 | min 60 (tt, ss, ff) | - | 4.4 | pass |
| sndr | extracted | dB | 62.0 | 63.9 | 64.4 | information | - |  |  |
| sndr | schematic | dB | 63.5 | 64.8 | 64.8 | information | - |  |  |
| snr_ktc | extracted | dB | 76.0 | 77.2 | 78.7 | information | - |  |  |
| snr_ktc | schematic | dB | 76.9 | 78.6 | 81.0 | information | - |  |  |
| snr_noiseless | extracted | dB | 83.3 | 85.7 | 85.7 | information | - |  |  |
| snr_noiseless | schematic | dB | 89.4 | 93.8 | 93.8 | information | - |  |  |

### Findings beside the table

- **feedthrough** (measured: extracted tt -46.5 dB, extracted ss -46.5 dB, extracted ff -46.5 dB, schematic tt -92.3 dB, schematic ss -95.0 dB, schematic ff -77.9 dB). Cause: hold feed-through on the extracted view: Magic's C-only extraction puts about 2.55 fF between vin and vout (the switch's interleaved source/drain columns and the vin via stacks beside the vout bar), 0.5 % of a 500 fF hold capacitor; schematic about -90 dB (docs/spec.md, finding of issue 7).

## Schematic against extracted

| measure | corner | schematic | extracted | change | unit |
|---|---|---|---|---|---|
| bandwidth | tt | 2404 | 1651 | -31 % | MHz |
| bandwidth | ss | 2567 | 1681 | -35 % | MHz |
| bandwidth | ff | 2122 | 1517 | -29 % | MHz |
| droop | tt | 0.00118 | 0.0718 | +0.0706 mV | mV |
| droop | ss | 0.000235 | 0.0856 | +0.0854 mV | mV |
| droop | ff | 0.68 | 0.61 | -11 % | mV |
| feedthrough | tt | -92.3 | -46.5 | -50 % | dB |
| feedthrough | ss | -95.0 | -46.5 | -51 % | dB |
| feedthrough | ff | -77.9 | -46.5 | -40 % | dB |
| ktc_noise | tt | 80.2 | 95.5 | +19 % | uV |
| ktc_noise | ss | 62.1 | 76.2 | +23 % | uV |
| ktc_noise | ff | 96.0 | 112.8 | +18 % | uV |
| pedestal | tt | 28.12 | 28.99 | +3 % | mV |
| pedestal | ss | 27.86 | 28.44 | +2 % | mV |
| pedestal | ff | 28.61 | 29.31 | +2 % | mV |
| ron_mean | tt | 129.0 | 177.6 | +38 % | ohm |
| ron_mean | ss | 120.6 | 173.3 | +44 % | ohm |
| ron_mean | ff | 145.8 | 193.0 | +32 % | ohm |
| ron_variation | tt | 6.7 | 10.2 | +52 % | % |
| ron_variation | ss | 6.9 | 11.5 | +66 % | % |
| ron_variation | ff | 7.3 | 10.5 | +43 % | % |
| sfdr | tt | 65.4 | 65.0 | -1 % | dB |
| sfdr | ss | 65.1 | 65.5 | +0 % | dB |
| sfdr | ff | 64.4 | 63.0 | -2 % | dB |
| sndr | tt | 64.8 | 63.9 | -1 % | dB |
| sndr | ss | 64.6 | 64.4 | -0 % | dB |
| sndr | ff | 63.5 | 62.0 | -2 % | dB |
| snr_ktc | tt | 78.6 | 77.2 | -2 % | dB |
| snr_ktc | ss | 81.0 | 78.7 | -3 % | dB |
| snr_ktc | ff | 76.9 | 76.0 | -1 % | dB |
| snr_noiseless | tt | 93.8 | 85.7 | -9 % | dB |
| snr_noiseless | ss | 92.7 | 84.7 | -9 % | dB |
| snr_noiseless | ff | 89.4 | 83.3 | -7 % | dB |

## Information rows (no spec line)

### Supply (tt 27 C, schematic)

| measure | 1.08 V | 1.2 V | 1.32 V | unit |
|---|---|---|---|---|
| ron_mean | 168.5 | 129.0 | 106.4 | ohm |
| ron_variation | 9.6 | 6.7 | 5.1 | % |
| sfdr | 65.0 | 65.4 | 65.6 | dB |

### Cross corners (27 C, schematic)

| measure | tt | sf | fs | unit |
|---|---|---|---|---|
| ron_mean | 129.0 | 115.5 | 147.4 | ohm |
| ron_variation | 6.7 | 5.8 | 8.0 | % |
| sfdr | 65.4 | 67.2 | 63.8 | dB |

- fs: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x0.83, pfet_01v8_lvt x1.25, nfet_01v8 x0.81, pfet_01v8 x1.27
- sf: drain current against tt (|Vgs| = |Vds| = vdd): nfet_01v8_lvt x1.17, pfet_01v8_lvt x0.73, nfet_01v8 x1.20, pfet_01v8 x0.74

### Other information rows

| measure | view | corner | value | unit | how |
|---|---|---|---|---|---|
| acquisition_time | schematic | tt | 1014 | ps | 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until \|vout - vin\| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction |
| acquisition_time | schematic | ss | 1230 | ps | 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until \|vout - vin\| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction |
| acquisition_time | schematic | ff | 968 | ps | 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until \|vout - vin\| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction |
| area | extracted | tt | 3603.5 | um2 | layout boundary (views/bootstrap_sh/bootstrap_sh.lef SIZE) |
| power | schematic | tt | 13.3 | uW | vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor |
| power | schematic | ss | 11.8 | uW | vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor |
| power | schematic | ff | 15.8 | uW | vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor |

## Hand-over checks

| check | result | note |
|---|---|---|
| KLayout DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um |
| Magic DRC violations | 0 | rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um |
| LVS, netgen | yes |  |
| LVS, KLayout kit deck | yes | kit deck sky130.lvs; bodies of MB4, MK1, MS, MX4 compared on the substrate net (the deck has no isolated p-well) |
| the two LVS agree | yes | netgen match, KLayout match |
| OpenROAD macro placement, pin access | yes | 3 signal pins, 16 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): none |

## Pins

| pin | direction | use | layer | description |
|---|---|---|---|---|
| vin | input | analog | met2 | analog input |
| vout | output | analog | met2 | hold-capacitor node |
| clk | input | clock | met2 | high = track, low = hold |
| vdd | inout | power | met2 | 1.2 V supply |
| vss | inout | ground | met2 | ground and substrate |

## Size and area

Boundary 77.980 x 46.210 um = 3603.5 um2 (layout generator; LEF SIZE); area row 3603.5 um2.

## How to instantiate

xschem: place `views/bootstrap_sh/bootstrap_sh.sym` (transistors, subcircuit embedded) or `bootstrap_sh_va.sym` (Verilog-A model); example bench `xschem/tb_bootstrap_sh.sch`. SPICE deck:

```
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include views/bootstrap_sh/bootstrap_sh.spice
x1 vin vout clk vdd vss bootstrap_sh
```

Details: [views/bootstrap_sh/README.md](../views/bootstrap_sh/README.md).

## Open items (spec/unmet.toml)

None in spec/unmet.toml.

## How each measure was taken (bench notes, tt rows)

- **acquisition_time** (schematic): 0.1 <-> 1.1 V step made in hold; from the track clock edge (50 %) until |vout - vin| < 2.34 mV (half an 8-bit LSB) for the rest of the track phase; worse direction
- **antenna_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **area** (extracted): layout boundary (views/bootstrap_sh/bootstrap_sh.lef SIZE)
- **bandwidth** (schematic, extracted): 1/(2 pi tau), 10 mV step in track, worst of 0.1, 0.6, 1.1 V
- **drc_klayout** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **drc_magic** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **droop** (schematic, extracted): worst over held value, vin moved to the far rail during hold, per 10 ns hold phase
- **feedthrough** (schematic, extracted): hold, 1.18 Vpp at 24.22 MHz
- **guard_ring_gaps** (extracted): rings: ptap/ndiff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.342 um; ntap/dnwell_diff: tap_open 0, contact_open 0, li_floating 0, max_gap 0.322 um
- **klayout_lvs_match** (extracted): kit deck sky130.lvs; bodies of MB4, MK1, MS, MX4 compared on the substrate net (the deck has no isolated p-well)
- **ktc_noise** (schematic): .noise integrated 1 kHz..20 GHz on vout, equivalent C 645 fF
- **ktc_noise** (extracted): .noise integrated 1 kHz..20 GHz on vout, equivalent C 454 fF
- **lvs_agree** (extracted): netgen match, KLayout match
- **openroad_pin_access** (extracted): 3 signal pins, 16 access points, 0 pins without; off the routing grid at this placement (DRT-0418, reached off-grid): none
- **pedestal** (schematic): worst |vout - vin| after sampling; range -28.12..-12.37 mV
- **pedestal** (extracted): worst |vout - vin| after sampling; range -28.99..-11.33 mV
- **pex_ok** (extracted): build/checks/bootstrap_sh/pex/bootstrap_sh.pex.spice
- **power** (schematic): vdd supply over 4 sampling periods, 1.18 Vpp sine at 24.22 MHz, 50 MS/s, 500 fF hold capacitor
- **ron_mean** (schematic): min 123.9 max 132.5
- **ron_mean** (extracted): min 167.6 max 185.8
- **ron_variation** (schematic, extracted): (max-min)/mean, 13 points 0.0..1.2 V, 10 mV forced mid-track
- **sfdr** (schematic): noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V
- **sfdr** (extracted): noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V, max step 50 ps
- **sndr** (schematic): with kT/C noise (seeded PWL); noiseless 65.4 dB
- **sndr** (extracted): with kT/C noise (seeded PWL); noiseless 64.5 dB
- **snr_ktc** (schematic, extracted): seeded Gaussian noise of the .noise rms on vin (PWL), one 64-point record; its noise at the sampling instants is 0.74 x that rms (a draw of 64: SNR +2.6 dB from the expected)
- **snr_noiseless** (schematic, extracted): no noise source: limited by numerical error

## Figures

### Switch Ron against input (schematic)
![Switch Ron against input (schematic)](img/sh_schematic_ron.png)

### Held-output spectrum, 64-point coherent FFT (schematic)
![Held-output spectrum, 64-point coherent FFT (schematic)](img/sh_schematic_spectrum.png)

### Held-output spectrum, 64-point coherent FFT (extracted)
![Held-output spectrum, 64-point coherent FFT (extracted)](img/sh_extracted_spectrum.png)

### Pedestal against input (hold bench)
![Pedestal against input (hold bench)](img/sh_pedestal_vs_vin.png)

### Layout
![Layout](img/layout_bootstrap_sh.png)

