# signlatchport datasheet

StrongARM latch comparator and bootstrapped sample-and-hold, SKY130 at 1.2 V.
Every number below is measured by `make` (rows of build/summary.json; command per row in that file); this file is written by `make datasheet`.

## StrongARM latch (`strongarm`)

### Pins

| pin | direction | use | description |
|---|---|---|---|
| clk | input | clock |  |
| inp | input | analog |  |
| inn | input | analog |  |
| outp | output | signal |  |
| outn | output | signal |  |
| vdd | inout | power |  |
| vss | inout | ground |  |

### Operating conditions (spec/signlatchport.toml)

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

### Measured against the specification

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| area | extracted | tt (27 C) | 111 | um2 | max | 120 | +8.96 | pass |
| delay_10mV | extracted | tt (27 C) | 632.1 | ps | max | 700 | +67.9 | pass |
| delay_10mV | schematic | tt (27 C) | 280 | ps | max | 300 | +20 | pass |
| delay_10mV | schematic | ss (-40 C) | 341.1 | ps | info | - | | |
| delay_10mV | schematic | ff (125 C) | 263.4 | ps | info | - | | |
| delay_300mV | extracted | tt (27 C) | 405.6 | ps | info | - | | |
| delay_300mV | schematic | tt (27 C) | 205.4 | ps | info | - | | |
| delay_300mV | schematic | ss (-40 C) | 244.7 | ps | info | - | | |
| delay_300mV | schematic | ff (125 C) | 194.7 | ps | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| energy | extracted | tt (27 C) | 158.3 | fJ | max | 100 | -58.3 | **FAIL** |
| energy | schematic | tt (27 C) | 99.06 | fJ | max | 80 | -19.1 | **FAIL** |
| energy | schematic | ss (-40 C) | 88.64 | fJ | max | 80 | -8.64 | **FAIL** |
| energy | schematic | ff (125 C) | 127.7 | fJ | max | 80 | -47.7 | **FAIL** |
| kickback_peak | extracted | tt (27 C) | 14.64 | mV | max | 20 | +5.36 | pass |
| kickback_peak | schematic | tt (27 C) | 20.17 | mV | max | 20 | -0.175 | **FAIL** |
| kickback_peak | schematic | ss (-40 C) | 16.41 | mV | max | 20 | +3.59 | pass |
| kickback_peak | schematic | ff (125 C) | 23.05 | mV | max | 20 | -3.05 | **FAIL** |
| leakage | extracted | tt (27 C) | 11.67 | nA | max | 50 | +38.3 | pass |
| leakage | schematic | tt (27 C) | 11.67 | nA | max | 50 | +38.3 | pass |
| leakage | schematic | ss (-40 C) | 0.009176 | nA | info | - | | |
| leakage | schematic | ff (125 C) | 3254 | nA | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| metastability_slope | extracted | tt (27 C) | 64.22 | ps/dec | info | - | | |
| metastability_slope | schematic | tt (27 C) | 110.6 | ps/dec | info | - | | |
| metastability_slope | schematic | ss (-40 C) | 164.2 | ps/dec | info | - | | |
| metastability_slope | schematic | ff (125 C) | 62.92 | ps/dec | info | - | | |
| noise_sigma | schematic | tt (27 C) | 0.257 | mV | info | - | | |
| noise_sigma | schematic | ss (-40 C) | 0.1752 | mV | info | - | | |
| noise_sigma | schematic | ff (125 C) | 0.3176 | mV | info | - | | |
| offset_mean | schematic | tt (27 C) | 0.3833 | mV | info | - | | |
| offset_mean | schematic | ss (-40 C) | 0.2942 | mV | info | - | | |
| offset_sigma | schematic | tt (27 C) | 3.464 | mV | max | 4 | +0.536 | pass |
| offset_sigma | schematic | ss (-40 C) | 3.243 | mV | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| ref_delay_10mV | schematic | tt (27 C) | 342.1 | ps | info | - | | |
| ref_power | schematic | tt (27 C) | 22.87 | uW | info | - | | |

## Bootstrapped sample-and-hold (`bootstrap_sh`)

### Pins

| pin | direction | use | description |
|---|---|---|---|
| vin | input | analog | analog input |
| vout | output | analog | hold-capacitor node |
| clk | input | clock | high = track, low = hold |
| vdd | inout | power |  |
| vss | inout | ground |  |

### Operating conditions (spec/signlatchport.toml)

| condition | value |
|---|---|
| vdd_v | 1.2 |
| fs_hz | 5e+07 |
| chold_f | 5e-13 |
| vin_min_v | 0 |
| vin_max_v | 1.2 |
| fft_points | 64 |

### Measured against the specification

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| bandwidth | schematic | tt (27 C) | 2518 | MHz | info | - | | |
| bandwidth | schematic | ss (-40 C) | 2807 | MHz | info | - | | |
| bandwidth | schematic | ff (125 C) | 2086 | MHz | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| droop | schematic | tt (27 C) | 0.001882 | mV | info | - | | |
| droop | schematic | ss (-40 C) | 0.0002353 | mV | info | - | | |
| droop | schematic | ff (125 C) | 0.9394 | mV | info | - | | |
| feedthrough | schematic | tt (27 C) | -90.14 | dB | info | - | | |
| feedthrough | schematic | ss (-40 C) | -94.87 | dB | info | - | | |
| feedthrough | schematic | ff (125 C) | -76.27 | dB | info | - | | |
| ktc_noise | schematic | tt (27 C) | 80.78 | uV | info | - | | |
| ktc_noise | schematic | ss (-40 C) | 65.25 | uV | info | - | | |
| ktc_noise | schematic | ff (125 C) | 97.09 | uV | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| pedestal | schematic | tt (27 C) | 28.35 | mV | info | - | | |
| pedestal | schematic | ss (-40 C) | 28.03 | mV | info | - | | |
| pedestal | schematic | ff (125 C) | 28.8 | mV | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| ron_mean | schematic | tt (27 C) | 123.3 | ohm | info | - | | |
| ron_mean | schematic | ss (-40 C) | 110.4 | ohm | info | - | | |
| ron_mean | schematic | ff (125 C) | 148.6 | ohm | info | - | | |
| ron_variation | schematic | tt (27 C) | 6.248 | % | max | 15 | +8.75 | pass |
| ron_variation | schematic | ss (-40 C) | 6.286 | % | max | 15 | +8.71 | pass |
| ron_variation | schematic | ff (125 C) | 6.958 | % | max | 15 | +8.04 | pass |
| sfdr | schematic | tt (27 C) | 65.17 | dB | min | 60 | +5.17 | pass |
| sfdr | schematic | ss (-40 C) | 64.81 | dB | min | 60 | +4.81 | pass |
| sfdr | schematic | ff (125 C) | 64.18 | dB | min | 60 | +4.18 | pass |
| sndr | schematic | tt (27 C) | 65.46 | dB | info | - | | |
| sndr | schematic | ss (-40 C) | 63.8 | dB | info | - | | |
| sndr | schematic | ff (125 C) | 63.79 | dB | info | - | | |
| snr_ktc | schematic | tt (27 C) | 74.21 | dB | info | - | | |
| snr_ktc | schematic | ss (-40 C) | 78.52 | dB | info | - | | |
| snr_ktc | schematic | ff (125 C) | 73.44 | dB | info | - | | |
| snr_noiseless | schematic | tt (27 C) | 93.53 | dB | info | - | | |
| snr_noiseless | schematic | ss (-40 C) | 91.18 | dB | info | - | | |
| snr_noiseless | schematic | ff (125 C) | 89.28 | dB | info | - | | |

## Figures

### Latch delay against input difference (schematic)
![Latch delay against input difference (schematic)](img/latch_schematic_delay_vs_input.png)

### Latch delay against input difference (extracted)
![Latch delay against input difference (extracted)](img/latch_extracted_delay_vs_input.png)

### Latch offset histogram (Monte Carlo, schematic)
![Latch offset histogram (Monte Carlo, schematic)](img/latch_schematic_offset_hist.png)

### Latch decision waveform (schematic)
![Latch decision waveform (schematic)](img/latch_schematic_decision_waveform.png)

### Held-output spectrum, 64-point coherent FFT (schematic)
![Held-output spectrum, 64-point coherent FFT (schematic)](img/sh_schematic_spectrum.png)

### Held-output spectrum, 64-point coherent FFT (extracted)
(not produced in this run: build/sh/extracted_spectrum.png missing)

### Switch Ron against input (schematic)
![Switch Ron against input (schematic)](img/sh_schematic_ron.png)

### Latch layout
![Latch layout](img/layout_strongarm.png)

### Sample-and-hold layout
![Sample-and-hold layout](img/layout_bootstrap_sh.png)

