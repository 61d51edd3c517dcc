# signlatchport datasheet

StrongARM latch comparator and bootstrapped sample-and-hold, SKY130 at 1.2 V.
Every number below is measured by `make` (rows of build/summary.json; command per row in that file); this file is written by `make datasheet`.

## StrongARM latch (`strongarm`)

### Pins

| pin | direction | use | description |
|---|---|---|---|
| clk | input | clock | high = evaluate, low = precharge (outputs low) |
| inp | input | analog | positive input (gate of MINP) |
| inn | input | analog | negative input (gate of MINN) |
| outp | output | signal | high when v(inp) > v(inn) after the clock rises |
| outn | output | signal | high when v(inn) > v(inp) after the clock rises |
| vdd | inout | power | 1.2 V supply |
| vss | inout | ground | ground and substrate |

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
| area | extracted | tt (27 C) | 116.6 | um2 | max | 120 | +3.36 | pass |
| delay_10mV | extracted | tt (27 C) | 471.1 | ps | max | 700 | +229 | pass |
| delay_10mV | extracted | ss (-40 C) | 611.7 | ps | max | 700 | +88.3 | pass |
| delay_10mV | extracted | ff (125 C) | 397.3 | ps | max | 700 | +303 | pass |
| delay_10mV | schematic | tt (27 C) | 280 | ps | max | 300 | +20 | pass |
| delay_10mV | schematic | ss (-40 C) | 342.2 | ps | info | - | | |
| delay_10mV | schematic | ff (125 C) | 267.5 | ps | info | - | | |
| delay_300mV | extracted | tt (27 C) | 316.8 | ps | info | - | | |
| delay_300mV | extracted | ss (-40 C) | 387.5 | ps | info | - | | |
| delay_300mV | extracted | ff (125 C) | 277.1 | ps | info | - | | |
| delay_300mV | schematic | tt (27 C) | 205.5 | ps | info | - | | |
| delay_300mV | schematic | ss (-40 C) | 245 | ps | info | - | | |
| delay_300mV | schematic | ff (125 C) | 197.3 | ps | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| energy | extracted | tt (27 C) | 107.5 | fJ | max | 100 | -7.47 | **FAIL** |
| energy | extracted | ss (-40 C) | 97.74 | fJ | max | 100 | +2.26 | pass |
| energy | extracted | ff (125 C) | 134.2 | fJ | max | 100 | -34.2 | **FAIL** |
| energy | schematic | tt (27 C) | 85.44 | fJ | max | 80 | -5.44 | **FAIL** |
| energy | schematic | ss (-40 C) | 76.66 | fJ | max | 80 | +3.34 | pass |
| energy | schematic | ff (125 C) | 109.7 | fJ | max | 80 | -29.7 | **FAIL** |
| kickback_peak | extracted | tt (27 C) | 15.92 | mV | max | 20 | +4.08 | pass |
| kickback_peak | extracted | ss (-40 C) | 12.68 | mV | max | 20 | +7.32 | pass |
| kickback_peak | extracted | ff (125 C) | 19.29 | mV | max | 20 | +0.714 | pass |
| kickback_peak | schematic | tt (27 C) | 16.69 | mV | max | 20 | +3.31 | pass |
| kickback_peak | schematic | ss (-40 C) | 13.7 | mV | max | 20 | +6.3 | pass |
| kickback_peak | schematic | ff (125 C) | 19.27 | mV | max | 20 | +0.728 | pass |
| leakage | extracted | tt (27 C) | 17.27 | nA | max | 50 | +32.7 | pass |
| leakage | extracted | ss (-40 C) | 0.01138 | nA | info | - | | |
| leakage | extracted | ff (125 C) | 3937 | nA | info | - | | |
| leakage | schematic | tt (27 C) | 17.27 | nA | max | 50 | +32.7 | pass |
| leakage | schematic | ss (-40 C) | 0.01019 | nA | info | - | | |
| leakage | schematic | ff (125 C) | 3955 | nA | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| metastability_slope | schematic | tt (27 C) | 96.33 | ps/dec | info | - | | |
| metastability_slope | schematic | ss (-40 C) | 120.7 | ps/dec | info | - | | |
| metastability_slope | schematic | ff (125 C) | 69.3 | ps/dec | info | - | | |
| noise_sigma | schematic | tt (27 C) | 0.3617 | mV | info | - | | |
| noise_sigma | schematic | ss (-40 C) | 0.2482 | mV | info | - | | |
| noise_sigma | schematic | ff (125 C) | 0.3729 | mV | info | - | | |
| offset_mean | extracted | tt (27 C) | -1.385 | mV | info | - | | |
| offset_mean | schematic | tt (27 C) | 0.3784 | mV | info | - | | |
| offset_mean | schematic | ss (-40 C) | 0.2588 | mV | info | - | | |
| offset_sigma | extracted | tt (27 C) | 3.899 | mV | max | 4 | +0.101 | pass |
| offset_sigma | schematic | tt (27 C) | 3.583 | mV | max | 4 | +0.417 | pass |
| offset_sigma | schematic | ss (-40 C) | 3.47 | mV | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| ref_delay_10mV | schematic | tt (27 C) | 342.1 | ps | info | - | | |
| ref_power | schematic | tt (27 C) | 22.87 | uW | info | - | | |

### How each measure was taken (bench notes, tt rows)

- **area** (extracted): 11.04 x 10.56 um boundary; reference 50.54 um2 (x2.31); heights um: tail 0.72; input 2.95; row_n 1.00; channel 1.59; row_p 1.50; top 0.74
- **delay_10mV** (schematic, extracted): worse of both polarities, 3rd cycle
- **delay_300mV** (schematic, extracted): worse of both polarities
- **energy** (schematic, extracted): vdd supply over 2 whole periods / 2, 10 mV
- **kickback_peak** (schematic, extracted): max |v(in) - DC| in cycle 3, 1000 ohm + 5e-13 F source
- **leakage** (schematic, extracted): mean vdd current 35-40 ns after decision, clk high
- **metastability_slope** (schematic): fit of delay vs log10(vd), 2 to 10 mV (4 points); info: at 0.3 mV the losing output peaks at 0.174 V (metastable glitch; not a delay point)
- **noise_sigma** (schematic): transient noise: input-pair thermal noise (4kT/gm, gamma 1.0) as seeded PWL noise at the gates, other devices and flicker not included; each decision a fresh transient from the precharged op point; probit fit over 30 decisions x 7 levels (about +-11 % one sigma); 0 metastable decision(s) counted by sign
- **offset_mean** (schematic, extracted): 40 runs (tt_mm)
- **offset_sigma** (schematic): 40 runs (tt_mm), 95 % CI 2.935..4.601 mV, bisection to 0.08 mV
- **offset_sigma** (extracted): 40 runs (tt_mm), 95 % CI 3.194..5.007 mV, bisection to 0.08 mV
- **pex_ok** (extracted): build/checks/strongarm/pex/strongarm.pex.spice
- **ref_delay_10mV** (schematic): seed-001 sizes, 500 MHz, 1.01/1.00 V inputs, 10 ps edge, 1.2 V: compare only
- **ref_power** (schematic): seed-001 reference bench: compare only

## Bootstrapped sample-and-hold (`bootstrap_sh`)

### Pins

| pin | direction | use | description |
|---|---|---|---|
| vin | input | analog | analog input |
| vout | output | analog | hold-capacitor node |
| clk | input | clock | high = track, low = hold |
| vdd | inout | power | 1.2 V supply |
| vss | inout | ground | ground and substrate |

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
| bandwidth | extracted | tt (27 C) | 1651 | MHz | info | - | | |
| bandwidth | extracted | ss (-40 C) | 1681 | MHz | info | - | | |
| bandwidth | extracted | ff (125 C) | 1517 | MHz | info | - | | |
| bandwidth | schematic | tt (27 C) | 2518 | MHz | info | - | | |
| bandwidth | schematic | ss (-40 C) | 2807 | MHz | info | - | | |
| bandwidth | schematic | ff (125 C) | 2086 | MHz | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| droop | extracted | tt (27 C) | 0.07176 | mV | info | - | | |
| droop | extracted | ss (-40 C) | 0.08565 | mV | info | - | | |
| droop | extracted | ff (125 C) | 0.6067 | mV | info | - | | |
| droop | schematic | tt (27 C) | 0.001882 | mV | info | - | | |
| droop | schematic | ss (-40 C) | 0.0002353 | mV | info | - | | |
| droop | schematic | ff (125 C) | 0.9394 | mV | info | - | | |
| feedthrough | extracted | tt (27 C) | -46.47 | dB | info | - | | |
| feedthrough | extracted | ss (-40 C) | -46.48 | dB | info | - | | |
| feedthrough | extracted | ff (125 C) | -46.5 | dB | info | - | | |
| feedthrough | schematic | tt (27 C) | -90.14 | dB | info | - | | |
| feedthrough | schematic | ss (-40 C) | -94.87 | dB | info | - | | |
| feedthrough | schematic | ff (125 C) | -76.27 | dB | info | - | | |
| ktc_noise | extracted | tt (27 C) | 95.5 | uV | info | - | | |
| ktc_noise | extracted | ss (-40 C) | 76.25 | uV | info | - | | |
| ktc_noise | extracted | ff (125 C) | 112.8 | uV | info | - | | |
| ktc_noise | schematic | tt (27 C) | 80.37 | uV | info | - | | |
| ktc_noise | schematic | ss (-40 C) | 64.89 | uV | info | - | | |
| ktc_noise | schematic | ff (125 C) | 96.25 | uV | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| pedestal | extracted | tt (27 C) | 28.99 | mV | info | - | | |
| pedestal | extracted | ss (-40 C) | 28.44 | mV | info | - | | |
| pedestal | extracted | ff (125 C) | 29.31 | mV | info | - | | |
| pedestal | schematic | tt (27 C) | 28.35 | mV | info | - | | |
| pedestal | schematic | ss (-40 C) | 28.03 | mV | info | - | | |
| pedestal | schematic | ff (125 C) | 28.8 | mV | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| ron_mean | extracted | tt (27 C) | 177.6 | ohm | info | - | | |
| ron_mean | extracted | ss (-40 C) | 173.3 | ohm | info | - | | |
| ron_mean | extracted | ff (125 C) | 193 | ohm | info | - | | |
| ron_mean | schematic | tt (27 C) | 123.3 | ohm | info | - | | |
| ron_mean | schematic | ss (-40 C) | 110.4 | ohm | info | - | | |
| ron_mean | schematic | ff (125 C) | 148.6 | ohm | info | - | | |
| ron_variation | extracted | tt (27 C) | 10.24 | % | max | 15 | +4.76 | pass |
| ron_variation | extracted | ss (-40 C) | 11.51 | % | max | 15 | +3.49 | pass |
| ron_variation | extracted | ff (125 C) | 10.5 | % | max | 15 | +4.5 | pass |
| ron_variation | schematic | tt (27 C) | 6.248 | % | max | 15 | +8.75 | pass |
| ron_variation | schematic | ss (-40 C) | 6.286 | % | max | 15 | +8.71 | pass |
| ron_variation | schematic | ff (125 C) | 6.958 | % | max | 15 | +8.04 | pass |
| sfdr | extracted | tt (27 C) | 65.07 | dB | min | 60 | +5.07 | pass |
| sfdr | extracted | ss (-40 C) | 65.37 | dB | min | 60 | +5.37 | pass |
| sfdr | extracted | ff (125 C) | 63.01 | dB | min | 60 | +3.01 | pass |
| sfdr | schematic | tt (27 C) | 65.17 | dB | min | 60 | +5.17 | pass |
| sfdr | schematic | ss (-40 C) | 64.81 | dB | min | 60 | +4.81 | pass |
| sfdr | schematic | ff (125 C) | 64.18 | dB | min | 60 | +4.18 | pass |
| sndr | extracted | tt (27 C) | 63.87 | dB | info | - | | |
| sndr | extracted | ss (-40 C) | 64.38 | dB | info | - | | |
| sndr | extracted | ff (125 C) | 61.98 | dB | info | - | | |
| sndr | schematic | tt (27 C) | 64.52 | dB | info | - | | |
| sndr | schematic | ss (-40 C) | 64.28 | dB | info | - | | |
| sndr | schematic | ff (125 C) | 63.3 | dB | info | - | | |
| snr_ktc | extracted | tt (27 C) | 77.19 | dB | info | - | | |
| snr_ktc | extracted | ss (-40 C) | 78.65 | dB | info | - | | |
| snr_ktc | extracted | ff (125 C) | 75.98 | dB | info | - | | |
| snr_ktc | schematic | tt (27 C) | 78.52 | dB | info | - | | |
| snr_ktc | schematic | ss (-40 C) | 80.64 | dB | info | - | | |
| snr_ktc | schematic | ff (125 C) | 76.88 | dB | info | - | | |
| snr_noiseless | extracted | tt (27 C) | 85.79 | dB | info | - | | |
| snr_noiseless | extracted | ss (-40 C) | 83.73 | dB | info | - | | |
| snr_noiseless | extracted | ff (125 C) | 83.6 | dB | info | - | | |
| snr_noiseless | schematic | tt (27 C) | 93.53 | dB | info | - | | |
| snr_noiseless | schematic | ss (-40 C) | 91.18 | dB | info | - | | |
| snr_noiseless | schematic | ff (125 C) | 89.28 | dB | info | - | | |

### How each measure was taken (bench notes, tt rows)

- **bandwidth** (schematic, extracted): 1/(2 pi tau), 10 mV step in track, worst of 0.1, 0.6, 1.1 V
- **droop** (schematic, extracted): worst over held value, vin moved to the far rail during hold, per 10 ns hold phase
- **feedthrough** (schematic, extracted): hold, 1.18 Vpp at 24.22 MHz
- **ktc_noise** (schematic): .noise integrated 1 kHz..20 GHz on vout, equivalent C 642 fF
- **ktc_noise** (extracted): .noise integrated 1 kHz..20 GHz on vout, equivalent C 454 fF
- **pedestal** (schematic): worst |vout - vin| after sampling; range -28.35..-12.56 mV
- **pedestal** (extracted): worst |vout - vin| after sampling; range -28.99..-11.33 mV
- **pex_ok** (extracted): build/checks/bootstrap_sh/pex/bootstrap_sh.pex.spice
- **ron_mean** (schematic): min 118.7 max 126.4
- **ron_mean** (extracted): min 167.6 max 185.8
- **ron_variation** (schematic, extracted): (max-min)/mean, 13 points 0.0..1.2 V, 10 mV forced mid-track
- **sfdr** (schematic): noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V
- **sfdr** (extracted): noiseless run, fin bin 31/64 (24.22 MHz), 1.18 Vpp about 0.6 V, max step 50 ps
- **sndr** (schematic): with kT/C noise (seeded PWL); noiseless 65.1 dB
- **sndr** (extracted): with kT/C noise (seeded PWL); noiseless 64.6 dB
- **snr_ktc** (schematic, extracted): seeded Gaussian noise of the .noise rms on vin (PWL), one 64-point record; its noise at the sampling instants is 0.74 x that rms (a draw of 64: SNR +2.6 dB from the expected)
- **snr_noiseless** (schematic, extracted): no noise source: limited by numerical error

## Figures

### Latch delay against input difference (schematic)
![Latch delay against input difference (schematic)](img/latch_schematic_delay_vs_input.png)

### Latch offset histogram (Monte Carlo, schematic)
![Latch offset histogram (Monte Carlo, schematic)](img/latch_schematic_offset_hist.png)

### Latch decision waveform (schematic)
![Latch decision waveform (schematic)](img/latch_schematic_decision_waveform.png)

### Held-output spectrum, 64-point coherent FFT (schematic)
![Held-output spectrum, 64-point coherent FFT (schematic)](img/sh_schematic_spectrum.png)

### Held-output spectrum, 64-point coherent FFT (extracted)
![Held-output spectrum, 64-point coherent FFT (extracted)](img/sh_extracted_spectrum.png)

### Switch Ron against input (schematic)
![Switch Ron against input (schematic)](img/sh_schematic_ron.png)

### Latch layout
![Latch layout](img/layout_strongarm.png)

### Sample-and-hold layout
![Sample-and-hold layout](img/layout_bootstrap_sh.png)

