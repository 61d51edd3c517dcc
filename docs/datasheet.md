# signlatchport datasheets

SKY130 decision cells at 1.2 V. One datasheet per block (written by `make datasheet`):

- [StrongARM latch comparator (`strongarm`)](datasheet_latch.md): 17 spec lines, 4 line-corner(s) failing or missing
- [Bootstrapped sample-and-hold (`bootstrap_sh`)](datasheet_sh.md): 9 spec lines, 0 line-corner(s) failing or missing

The port from the reference design: [port_report.md](port_report.md).

## Every row

Every number below is measured by `make` (rows of build/summary.json; command per row in that file).

### latch

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| area | extracted | tt (27 C) | 116.6 | um2 | max | 120 | +3.4 | pass |
| cin_evaluate | schematic | tt (27 C) | 36.4 | fF | info | - | | |
| cin_precharge | schematic | tt (27 C) | 10.3 | fF | info | - | | |
| delay_10mV | extracted | tt (27 C) | 471 | ps | max | 700 | +229 | pass |
| delay_10mV | extracted | ss (-40 C) | 612 | ps | max | 700 | +88 | pass |
| delay_10mV | extracted | ff (125 C) | 397 | ps | max | 700 | +303 | pass |
| delay_10mV | schematic | tt (27 C) | 288 | ps | max | 300 | +12 | pass |
| delay_10mV | schematic | ss (-40 C) | 356 | ps | info | - | | |
| delay_10mV | schematic | ff (125 C) | 273 | ps | info | - | | |
| delay_10mV | schematic | sf (27 C) | 283 | ps | info | - | | |
| delay_10mV | schematic | fs (27 C) | 322 | ps | info | - | | |
| delay_10mV_vcm0.6 | schematic | tt (27 C) | 781 | ps | info | - | | |
| delay_10mV_vcm0.7 | schematic | tt (27 C) | 390 | ps | info | - | | |
| delay_10mV_vcm0.8 | schematic | tt (27 C) | 288 | ps | info | - | | |
| delay_10mV_vcm0.9 | schematic | tt (27 C) | 256 | ps | info | - | | |
| delay_10mV_vcm1 | schematic | tt (27 C) | 245 | ps | info | - | | |
| delay_10mV_vcm1.1 | schematic | tt (27 C) | 244 | ps | info | - | | |
| delay_10mV_vcm1.2 | schematic | tt (27 C) | 247 | ps | info | - | | |
| delay_10mV_vdd1.08 | schematic | tt (27 C) | 341 | ps | info | - | | |
| delay_10mV_vdd1.32 | schematic | tt (27 C) | 260 | ps | info | - | | |
| delay_300mV | extracted | tt (27 C) | 317 | ps | info | - | | |
| delay_300mV | extracted | ss (-40 C) | 387 | ps | info | - | | |
| delay_300mV | extracted | ff (125 C) | 277 | ps | info | - | | |
| delay_300mV | schematic | tt (27 C) | 209 | ps | info | - | | |
| delay_300mV | schematic | ss (-40 C) | 250 | ps | info | - | | |
| delay_300mV | schematic | ff (125 C) | 199 | ps | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| energy | extracted | tt (27 C) | 107.5 | fJ | max | 100 | -7.5 | **FAIL** |
| energy | extracted | ss (-40 C) | 97.7 | fJ | max | 100 | +2.3 | pass |
| energy | extracted | ff (125 C) | 134.2 | fJ | max | 100 | -34.2 | **FAIL** |
| energy | schematic | tt (27 C) | 84.8 | fJ | max | 80 | -4.8 | **FAIL** |
| energy | schematic | ss (-40 C) | 76.1 | fJ | max | 80 | +3.9 | pass |
| energy | schematic | ff (125 C) | 108.9 | fJ | max | 80 | -28.9 | **FAIL** |
| energy | schematic | sf (27 C) | 83.2 | fJ | info | - | | |
| energy | schematic | fs (27 C) | 88.0 | fJ | info | - | | |
| energy_vdd1.08 | schematic | tt (27 C) | 71.3 | fJ | info | - | | |
| energy_vdd1.32 | schematic | tt (27 C) | 99.4 | fJ | info | - | | |
| fclk_max | schematic | tt (27 C) | 1.00 | GHz | info | - | | |
| guard_ring_gaps | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| kickback_peak | extracted | tt (27 C) | 15.92 | mV | max | 20 | +4.08 | pass |
| kickback_peak | extracted | ss (-40 C) | 12.68 | mV | max | 20 | +7.32 | pass |
| kickback_peak | extracted | ff (125 C) | 19.29 | mV | max | 20 | +0.71 | pass |
| kickback_peak | schematic | tt (27 C) | 16.22 | mV | max | 20 | +3.78 | pass |
| kickback_peak | schematic | ss (-40 C) | 13.26 | mV | max | 20 | +6.74 | pass |
| kickback_peak | schematic | ff (125 C) | 18.77 | mV | max | 20 | +1.23 | pass |
| kickback_peak | schematic | sf (27 C) | 18.30 | mV | info | - | | |
| kickback_peak | schematic | fs (27 C) | 14.41 | mV | info | - | | |
| kickback_peak_vdd1.08 | schematic | tt (27 C) | 15.35 | mV | info | - | | |
| kickback_peak_vdd1.32 | schematic | tt (27 C) | 16.88 | mV | info | - | | |
| klayout_lvs_match | extracted | tt (27 C) | 1 | bool | info | - | | |
| leakage | extracted | tt (27 C) | 17.3 | nA | max | 50 | +32.7 | pass |
| leakage | extracted | ss (-40 C) | 0.0114 | nA | info | - | | |
| leakage | extracted | ff (125 C) | 3940 | nA | info | - | | |
| leakage | schematic | tt (27 C) | 17.3 | nA | max | 50 | +32.7 | pass |
| leakage | schematic | ss (-40 C) | 0.0102 | nA | info | - | | |
| leakage | schematic | ff (125 C) | 3950 | nA | info | - | | |
| leakage | schematic | sf (27 C) | 0.256 | nA | info | - | | |
| leakage | schematic | fs (27 C) | 734 | nA | info | - | | |
| leakage_vdd1.08 | schematic | tt (27 C) | 15.8 | nA | info | - | | |
| leakage_vdd1.32 | schematic | tt (27 C) | 18.7 | nA | info | - | | |
| lvs_agree | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| metastability_slope | schematic | tt (27 C) | 97.0 | ps/dec | info | - | | |
| metastability_slope | schematic | ss (-40 C) | 121.1 | ps/dec | info | - | | |
| metastability_slope | schematic | ff (125 C) | 69.6 | ps/dec | info | - | | |
| noise_sigma | schematic | tt (27 C) | 0.37 | mV | info | - | | |
| noise_sigma | schematic | ss (-40 C) | 0.24 | mV | info | - | | |
| noise_sigma | schematic | ff (125 C) | 0.34 | mV | info | - | | |
| offset_mc_mean | extracted | tt (27 C) | -1.39 | mV | info | - | | |
| offset_mc_mean | schematic | tt (27 C) | 0.37 | mV | info | - | | |
| offset_mc_mean | schematic | ss (-40 C) | 0.26 | mV | info | - | | |
| offset_mean | extracted | tt (27 C) | -1.87 | mV | info | - | | |
| offset_mean | schematic | tt (27 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | schematic | ss (-40 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_sigma | extracted | tt (27 C) | 3.90 | mV | max | 4 | +0.10 | pass |
| offset_sigma | schematic | tt (27 C) | 3.57 | mV | max | 4 | +0.43 | pass |
| offset_sigma | schematic | ss (-40 C) | 3.49 | mV | info | - | | |
| openroad_pin_access | extracted | tt (27 C) | 1 | bool | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| ref18_area | extracted | tt (27 C) | 90.8 | um2 | info | - | | |
| ref18_delay_10mV | extracted | tt (27 C) | 366 | ps | info | - | | |
| ref18_delay_10mV | schematic | tt (27 C) | 213 | ps | info | - | | |
| ref18_power | extracted | tt (27 C) | 74.5 | uW | info | - | | |
| ref18_power | schematic | tt (27 C) | 50.8 | uW | info | - | | |
| ref_delay_10mV | schematic | tt (27 C) | 342 | ps | info | - | | |
| ref_power | schematic | tt (27 C) | 22.9 | uW | info | - | | |
| va_delay_10mV | schematic | tt (27 C) | 288 | ps | info | - | | |
| va_delay_300mV | schematic | tt (27 C) | 209 | ps | info | - | | |
| va_delay_30mV | schematic | tt (27 C) | 262 | ps | info | - | | |
| vcm_max | schematic | tt (27 C) | 1.20 | V | info | - | | |
| vcm_min | schematic | tt (27 C) | 0.60 | V | info | - | | |
| view_delay_10mV | schematic | tt (27 C) | 308 | ps | info | - | | |

### sh

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| acquisition_time | schematic | tt (27 C) | 1014 | ps | info | - | | |
| acquisition_time | schematic | ss (-40 C) | 1230 | ps | info | - | | |
| acquisition_time | schematic | ff (125 C) | 968 | ps | info | - | | |
| antenna_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| area | extracted | tt (27 C) | 3603.5 | um2 | info | - | | |
| bandwidth | extracted | tt (27 C) | 1651 | MHz | info | - | | |
| bandwidth | extracted | ss (-40 C) | 1681 | MHz | info | - | | |
| bandwidth | extracted | ff (125 C) | 1517 | MHz | info | - | | |
| bandwidth | schematic | tt (27 C) | 2404 | MHz | info | - | | |
| bandwidth | schematic | ss (-40 C) | 2567 | MHz | info | - | | |
| bandwidth | schematic | ff (125 C) | 2122 | MHz | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| droop | extracted | tt (27 C) | 0.0718 | mV | info | - | | |
| droop | extracted | ss (-40 C) | 0.0856 | mV | info | - | | |
| droop | extracted | ff (125 C) | 0.61 | mV | info | - | | |
| droop | schematic | tt (27 C) | 0.00118 | mV | info | - | | |
| droop | schematic | ss (-40 C) | 0.000235 | mV | info | - | | |
| droop | schematic | ff (125 C) | 0.68 | mV | info | - | | |
| feedthrough | extracted | tt (27 C) | -46.5 | dB | info | - | | |
| feedthrough | extracted | ss (-40 C) | -46.5 | dB | info | - | | |
| feedthrough | extracted | ff (125 C) | -46.5 | dB | info | - | | |
| feedthrough | schematic | tt (27 C) | -92.3 | dB | info | - | | |
| feedthrough | schematic | ss (-40 C) | -95.0 | dB | info | - | | |
| feedthrough | schematic | ff (125 C) | -77.9 | dB | info | - | | |
| guard_ring_gaps | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| klayout_lvs_match | extracted | tt (27 C) | 1 | bool | info | - | | |
| ktc_noise | extracted | tt (27 C) | 95.5 | uV | info | - | | |
| ktc_noise | extracted | ss (-40 C) | 76.2 | uV | info | - | | |
| ktc_noise | extracted | ff (125 C) | 112.8 | uV | info | - | | |
| ktc_noise | schematic | tt (27 C) | 80.2 | uV | info | - | | |
| ktc_noise | schematic | ss (-40 C) | 62.1 | uV | info | - | | |
| ktc_noise | schematic | ff (125 C) | 96.0 | uV | info | - | | |
| lvs_agree | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| openroad_pin_access | extracted | tt (27 C) | 1 | bool | info | - | | |
| pedestal | extracted | tt (27 C) | 28.99 | mV | info | - | | |
| pedestal | extracted | ss (-40 C) | 28.44 | mV | info | - | | |
| pedestal | extracted | ff (125 C) | 29.31 | mV | info | - | | |
| pedestal | schematic | tt (27 C) | 28.12 | mV | info | - | | |
| pedestal | schematic | ss (-40 C) | 27.86 | mV | info | - | | |
| pedestal | schematic | ff (125 C) | 28.61 | mV | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| power | schematic | tt (27 C) | 13.3 | uW | info | - | | |
| power | schematic | ss (-40 C) | 11.8 | uW | info | - | | |
| power | schematic | ff (125 C) | 15.8 | uW | info | - | | |
| ron_mean | extracted | tt (27 C) | 177.6 | ohm | info | - | | |
| ron_mean | extracted | ss (-40 C) | 173.3 | ohm | info | - | | |
| ron_mean | extracted | ff (125 C) | 193.0 | ohm | info | - | | |
| ron_mean | schematic | tt (27 C) | 129.0 | ohm | info | - | | |
| ron_mean | schematic | ss (-40 C) | 120.6 | ohm | info | - | | |
| ron_mean | schematic | ff (125 C) | 145.8 | ohm | info | - | | |
| ron_mean | schematic | sf (27 C) | 115.5 | ohm | info | - | | |
| ron_mean | schematic | fs (27 C) | 147.4 | ohm | info | - | | |
| ron_mean_vdd1.08 | schematic | tt (27 C) | 168.5 | ohm | info | - | | |
| ron_mean_vdd1.32 | schematic | tt (27 C) | 106.4 | ohm | info | - | | |
| ron_variation | extracted | tt (27 C) | 10.2 | % | max | 15 | +4.8 | pass |
| ron_variation | extracted | ss (-40 C) | 11.5 | % | max | 15 | +3.5 | pass |
| ron_variation | extracted | ff (125 C) | 10.5 | % | max | 15 | +4.5 | pass |
| ron_variation | schematic | tt (27 C) | 6.7 | % | max | 15 | +8.3 | pass |
| ron_variation | schematic | ss (-40 C) | 6.9 | % | max | 15 | +8.1 | pass |
| ron_variation | schematic | ff (125 C) | 7.3 | % | max | 15 | +7.7 | pass |
| ron_variation | schematic | sf (27 C) | 5.8 | % | info | - | | |
| ron_variation | schematic | fs (27 C) | 8.0 | % | info | - | | |
| ron_variation_vdd1.08 | schematic | tt (27 C) | 9.6 | % | info | - | | |
| ron_variation_vdd1.32 | schematic | tt (27 C) | 5.1 | % | info | - | | |
| sfdr | extracted | tt (27 C) | 65.0 | dB | min | 60 | +5.0 | pass |
| sfdr | extracted | ss (-40 C) | 65.5 | dB | min | 60 | +5.5 | pass |
| sfdr | extracted | ff (125 C) | 63.0 | dB | min | 60 | +3.0 | pass |
| sfdr | schematic | tt (27 C) | 65.4 | dB | min | 60 | +5.4 | pass |
| sfdr | schematic | ss (-40 C) | 65.1 | dB | min | 60 | +5.1 | pass |
| sfdr | schematic | ff (125 C) | 64.4 | dB | min | 60 | +4.4 | pass |
| sfdr | schematic | sf (27 C) | 67.2 | dB | info | - | | |
| sfdr | schematic | fs (27 C) | 63.8 | dB | info | - | | |
| sfdr_vdd1.08 | schematic | tt (27 C) | 65.0 | dB | info | - | | |
| sfdr_vdd1.32 | schematic | tt (27 C) | 65.6 | dB | info | - | | |
| sndr | extracted | tt (27 C) | 63.9 | dB | info | - | | |
| sndr | extracted | ss (-40 C) | 64.4 | dB | info | - | | |
| sndr | extracted | ff (125 C) | 62.0 | dB | info | - | | |
| sndr | schematic | tt (27 C) | 64.8 | dB | info | - | | |
| sndr | schematic | ss (-40 C) | 64.6 | dB | info | - | | |
| sndr | schematic | ff (125 C) | 63.5 | dB | info | - | | |
| snr_ktc | extracted | tt (27 C) | 77.2 | dB | info | - | | |
| snr_ktc | extracted | ss (-40 C) | 78.7 | dB | info | - | | |
| snr_ktc | extracted | ff (125 C) | 76.0 | dB | info | - | | |
| snr_ktc | schematic | tt (27 C) | 78.6 | dB | info | - | | |
| snr_ktc | schematic | ss (-40 C) | 81.0 | dB | info | - | | |
| snr_ktc | schematic | ff (125 C) | 76.9 | dB | info | - | | |
| snr_noiseless | extracted | tt (27 C) | 85.7 | dB | info | - | | |
| snr_noiseless | extracted | ss (-40 C) | 84.7 | dB | info | - | | |
| snr_noiseless | extracted | ff (125 C) | 83.3 | dB | info | - | | |
| snr_noiseless | schematic | tt (27 C) | 93.8 | dB | info | - | | |
| snr_noiseless | schematic | ss (-40 C) | 92.7 | dB | info | - | | |
| snr_noiseless | schematic | ff (125 C) | 89.4 | dB | info | - | | |

