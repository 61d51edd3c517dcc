# signlatchport datasheets

SKY130 decision cells at 1.2 V. One datasheet per block (written by `make datasheet`):

- [StrongARM latch comparator (`strongarm`)](datasheet_latch.md): 20 spec lines, 1 line-corner(s) failing or missing
- [Double-tail latch comparator (`doubletail`)](datasheet_doubletail.md): 20 spec lines, 15 line-corner(s) failing or missing
- [Bootstrapped sample-and-hold (`bootstrap_sh`)](datasheet_sh.md): 13 spec lines, 4 line-corner(s) failing or missing
- [3-bit flash tile (`flash3`)](datasheet_flash3.md): 16 spec lines, 8 line-corner(s) failing or missing

## The comparators side by side

Same pins and the same benches (sim/latch.py, vcm 0.8 V, 5 fF load, 250 MHz; offsets from the 40-run sample of `make`); the vcm sweep of both is plotted in img/info_comparators_schematic_vcm_sweep.png.

| measure | view | corner | latch | doubletail | limit |
|---|---|---|---|---|---|
| delay_10mV | schematic | tt | 277 ps | 521 ps **fail** | max 300 ps |
| delay_10mV | schematic | ss | 392 ps | 617 ps | info |
| delay_10mV | schematic | ff | 233 ps | 437 ps | info |
| delay_10mV | extracted | tt | 486 ps | 999 ps **fail** | max 700 ps |
| delay_10mV | extracted | ss | 689 ps | 1243 ps **fail** | max 700 ps |
| delay_10mV | extracted | ff | 379 ps | 781 ps **fail** | max 700 ps |
| delay_300mV | schematic | tt | 203 ps | 369 ps | info |
| delay_300mV | schematic | ss | 301 ps | 440 ps | info |
| delay_300mV | schematic | ff | 166 ps | 334 ps | info |
| delay_300mV | extracted | tt | 314 ps | 667 ps | info |
| delay_300mV | extracted | ss | 459 ps | 837 ps | info |
| delay_300mV | extracted | ff | 246 ps | 579 ps | info |
| energy | schematic | tt | 64.8 fJ | 142.2 fJ **fail** | max 80 fJ |
| energy | schematic | ss | 55.6 fJ | 123.6 fJ **fail** | max 80 fJ |
| energy | schematic | ff | 78.2 fJ | 182.3 fJ **fail** | max 80 fJ |
| energy | extracted | tt | 81.9 fJ | 209.5 fJ **fail** | max 100 fJ |
| energy | extracted | ss | 70.5 fJ | 187.2 fJ **fail** | max 100 fJ |
| energy | extracted | ff | 99.2 fJ | 259.7 fJ **fail** | max 100 fJ |
| kickback_peak | schematic | tt | 14.32 mV | 13.62 mV | max 20 mV |
| kickback_peak | schematic | ss | 10.86 mV | 11.01 mV | max 20 mV |
| kickback_peak | schematic | ff | 17.80 mV | 16.47 mV | max 20 mV |
| kickback_peak | extracted | tt | 13.38 mV | 13.03 mV | max 20 mV |
| kickback_peak | extracted | ss | 9.81 mV | 9.81 mV | max 20 mV |
| kickback_peak | extracted | ff | 16.90 mV | 16.20 mV | max 20 mV |
| leakage | schematic | tt | 2.62 nA | 21.4 nA | max 50 nA |
| leakage | schematic | ss | 0.00613 nA | 0.0146 nA | info |
| leakage | schematic | ff | 662 nA | 4870 nA | info |
| leakage | extracted | tt | 2.62 nA | 20.4 nA | max 50 nA |
| leakage | extracted | ss | 0.00613 nA | 0.0163 nA | info |
| leakage | extracted | ff | 660 nA | 5040 nA | info |
| offset_sigma | schematic | tt | 3.34 mV | 4.04 mV **fail** | max 4 mV |
| offset_sigma | schematic | ss | 3.26 mV | 4.39 mV | info |
| offset_sigma | extracted | tt | 4.79 mV **fail** | 4.97 mV **fail** | max 4 mV |
| offset_mean | schematic | tt | 0.0366 mV | -0.0366 mV | abs_max 0.5 mV |
| offset_mean | schematic | ss | 0.0366 mV | 0.0366 mV | abs_max 0.5 mV |
| offset_mean | extracted | tt | -0.0366 mV | -0.0366 mV | abs_max 0.5 mV |
| offset_mean | extracted | ss | 0.18 mV | 1.35 mV **fail** | abs_max 0.5 mV |
| offset_mean | extracted | ff | -0.0366 mV | -0.0366 mV | abs_max 0.5 mV |
| offset_history | schematic | tt | 0.0488 mV | 0.0488 mV | abs_max 2 mV |
| offset_history | schematic | ss | -0.0488 mV | 0.0488 mV | abs_max 2 mV |
| offset_history | schematic | ff | -0.15 mV | -0.0488 mV | abs_max 2 mV |
| offset_history | extracted | tt | 0.00 mV | -0.0977 mV | abs_max 2 mV |
| offset_history | extracted | ss | 0.0488 mV | 2.25 mV **fail** | abs_max 2 mV |
| offset_history | extracted | ff | 0.0977 mV | 0.0488 mV | abs_max 2 mV |
| noise_sigma | schematic | tt | 0.34 mV | 0.33 mV | info |
| noise_sigma | schematic | ss | 0.26 mV | - | info |
| noise_sigma | schematic | ff | 0.37 mV | 0.35 mV | info |
| metastability_slope | schematic | tt | 108.8 ps/dec | 190.5 ps/dec | info |
| metastability_slope | schematic | ss | 139.3 ps/dec | 406.2 ps/dec | info |
| metastability_slope | schematic | ff | 80.6 ps/dec | 65.1 ps/dec | info |
| area | extracted | tt | 114.8 um2 | 224.9 um2 **fail** | max 120 um2 |

The port from the reference design: [port_report.md](port_report.md).

## Every row

Every number below is measured by `make` (rows of build/summary.json; command per row in that file).

### doubletail

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| area | extracted | tt (27 C) | 224.9 | um2 | max | 120 | -104.9 | **FAIL** |
| cin_evaluate | schematic | tt (27 C) | 36.3 | fF | info | - | | |
| cin_precharge | schematic | tt (27 C) | 10.1 | fF | info | - | | |
| delay_10mV | extracted | tt (27 C) | 999 | ps | max | 700 | -299 | **FAIL** |
| delay_10mV | extracted | ss (-40 C) | 1243 | ps | max | 700 | -543 | **FAIL** |
| delay_10mV | extracted | ff (125 C) | 781 | ps | max | 700 | -81 | **FAIL** |
| delay_10mV | schematic | tt (27 C) | 521 | ps | max | 300 | -221 | **FAIL** |
| delay_10mV | schematic | ss (-40 C) | 617 | ps | info | - | | |
| delay_10mV | schematic | ff (125 C) | 437 | ps | info | - | | |
| delay_10mV | schematic | sf (27 C) | 572 | ps | info | - | | |
| delay_10mV | schematic | fs (27 C) | 518 | ps | info | - | | |
| delay_10mV_vcm0.65 | schematic | tt (27 C) | 604 | ps | info | - | | |
| delay_10mV_vcm0.65 | schematic | ss (-40 C) | 801 | ps | info | - | | |
| delay_10mV_vcm0.7 | schematic | tt (27 C) | 547 | ps | info | - | | |
| delay_10mV_vcm0.7 | schematic | ss (-40 C) | 653 | ps | info | - | | |
| delay_10mV_vcm0.8 | schematic | tt (27 C) | 521 | ps | info | - | | |
| delay_10mV_vcm0.8 | schematic | ss (-40 C) | 617 | ps | info | - | | |
| delay_10mV_vcm0.9 | schematic | tt (27 C) | 529 | ps | info | - | | |
| delay_10mV_vcm0.9 | schematic | ss (-40 C) | 662 | ps | info | - | | |
| delay_10mV_vcm1 | schematic | tt (27 C) | 541 | ps | info | - | | |
| delay_10mV_vcm1 | schematic | ss (-40 C) | 708 | ps | info | - | | |
| delay_10mV_vcm1.125 | schematic | tt (27 C) | 549 | ps | info | - | | |
| delay_10mV_vcm1.125 | schematic | ss (-40 C) | 734 | ps | info | - | | |
| delay_10mV_vdd1.08 | schematic | tt (27 C) | 654 | ps | info | - | | |
| delay_10mV_vdd1.32 | schematic | tt (27 C) | 437 | ps | info | - | | |
| delay_300mV | extracted | tt (27 C) | 667 | ps | info | - | | |
| delay_300mV | extracted | ss (-40 C) | 837 | ps | info | - | | |
| delay_300mV | extracted | ff (125 C) | 579 | ps | info | - | | |
| delay_300mV | schematic | tt (27 C) | 369 | ps | info | - | | |
| delay_300mV | schematic | ss (-40 C) | 440 | ps | info | - | | |
| delay_300mV | schematic | ff (125 C) | 334 | ps | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| energy | extracted | tt (27 C) | 209.5 | fJ | max | 100 | -109.5 | **FAIL** |
| energy | extracted | ss (-40 C) | 187.2 | fJ | max | 100 | -87.2 | **FAIL** |
| energy | extracted | ff (125 C) | 259.7 | fJ | max | 100 | -159.7 | **FAIL** |
| energy | schematic | tt (27 C) | 142.2 | fJ | max | 80 | -62.2 | **FAIL** |
| energy | schematic | ss (-40 C) | 123.6 | fJ | max | 80 | -43.6 | **FAIL** |
| energy | schematic | ff (125 C) | 182.3 | fJ | max | 80 | -102.3 | **FAIL** |
| energy | schematic | sf (27 C) | 131.7 | fJ | info | - | | |
| energy | schematic | fs (27 C) | 155.8 | fJ | info | - | | |
| energy_vcm0.65 | schematic | tt (27 C) | 148.4 | fJ | info | - | | |
| energy_vcm0.65 | schematic | ss (-40 C) | 138.9 | fJ | info | - | | |
| energy_vcm0.7 | schematic | tt (27 C) | 142.2 | fJ | info | - | | |
| energy_vcm0.7 | schematic | ss (-40 C) | 125.7 | fJ | info | - | | |
| energy_vcm0.8 | schematic | tt (27 C) | 142.2 | fJ | info | - | | |
| energy_vcm0.8 | schematic | ss (-40 C) | 123.6 | fJ | info | - | | |
| energy_vcm0.9 | schematic | tt (27 C) | 148.0 | fJ | info | - | | |
| energy_vcm0.9 | schematic | ss (-40 C) | 129.7 | fJ | info | - | | |
| energy_vcm1 | schematic | tt (27 C) | 155.8 | fJ | info | - | | |
| energy_vcm1 | schematic | ss (-40 C) | 137.9 | fJ | info | - | | |
| energy_vcm1.125 | schematic | tt (27 C) | 166.6 | fJ | info | - | | |
| energy_vcm1.125 | schematic | ss (-40 C) | 148.9 | fJ | info | - | | |
| energy_vdd1.08 | schematic | tt (27 C) | 114.9 | fJ | info | - | | |
| energy_vdd1.32 | schematic | tt (27 C) | 173.7 | fJ | info | - | | |
| fclk_max | schematic | tt (27 C) | 0.50 | GHz | info | - | | |
| guard_ring_gaps | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| kickback_peak | extracted | tt (27 C) | 13.03 | mV | max | 20 | +6.97 | pass |
| kickback_peak | extracted | ss (-40 C) | 9.81 | mV | max | 20 | +10.19 | pass |
| kickback_peak | extracted | ff (125 C) | 16.20 | mV | max | 20 | +3.80 | pass |
| kickback_peak | schematic | tt (27 C) | 13.62 | mV | max | 20 | +6.38 | pass |
| kickback_peak | schematic | ss (-40 C) | 11.01 | mV | max | 20 | +8.99 | pass |
| kickback_peak | schematic | ff (125 C) | 16.47 | mV | max | 20 | +3.53 | pass |
| kickback_peak | schematic | sf (27 C) | 15.48 | mV | info | - | | |
| kickback_peak | schematic | fs (27 C) | 12.79 | mV | info | - | | |
| kickback_peak_vdd1.08 | schematic | tt (27 C) | 12.37 | mV | info | - | | |
| kickback_peak_vdd1.32 | schematic | tt (27 C) | 14.52 | mV | info | - | | |
| klayout_lvs_match | extracted | tt (27 C) | 1 | bool | info | - | | |
| leakage | extracted | tt (27 C) | 20.4 | nA | max | 50 | +29.6 | pass |
| leakage | extracted | ss (-40 C) | 0.0163 | nA | info | - | | |
| leakage | extracted | ff (125 C) | 5040 | nA | info | - | | |
| leakage | schematic | tt (27 C) | 21.4 | nA | max | 50 | +28.6 | pass |
| leakage | schematic | ss (-40 C) | 0.0146 | nA | info | - | | |
| leakage | schematic | ff (125 C) | 4870 | nA | info | - | | |
| leakage | schematic | sf (27 C) | 0.382 | nA | info | - | | |
| leakage | schematic | fs (27 C) | 893 | nA | info | - | | |
| leakage_vdd1.08 | schematic | tt (27 C) | 19.6 | nA | info | - | | |
| leakage_vdd1.32 | schematic | tt (27 C) | 23.3 | nA | info | - | | |
| lvs_agree | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| metastability_slope | schematic | tt (27 C) | 190.5 | ps/dec | info | - | | |
| metastability_slope | schematic | ss (-40 C) | 406.2 | ps/dec | info | - | | |
| metastability_slope | schematic | ff (125 C) | 65.1 | ps/dec | info | - | | |
| noise_sigma | schematic | tt (27 C) | 0.33 | mV | info | - | | |
| noise_sigma | schematic | ff (125 C) | 0.35 | mV | info | - | | |
| noise_undecided | schematic | ss (-40 C) | 19.5 | % | info | - | | |
| offset_history | extracted | tt (27 C) | -0.0977 | mV | abs_max | 2 | +1.90 | pass |
| offset_history | extracted | ss (-40 C) | 2.25 | mV | abs_max | 2 | -0.25 | **FAIL** |
| offset_history | extracted | ff (125 C) | 0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_history | schematic | tt (27 C) | 0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_history | schematic | ss (-40 C) | 0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_history | schematic | ff (125 C) | -0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_mc_mean | extracted | tt (27 C) | 0.30 | mV | info | - | | |
| offset_mc_mean | schematic | tt (27 C) | 0.68 | mV | info | - | | |
| offset_mc_mean | schematic | ss (-40 C) | 0.87 | mV | info | - | | |
| offset_mean | extracted | tt (27 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | extracted | ss (-40 C) | 1.35 | mV | abs_max | 0.5 | -0.85 | **FAIL** |
| offset_mean | extracted | ff (125 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | schematic | tt (27 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | schematic | ss (-40 C) | 0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_sigma | extracted | tt (27 C) | 4.97 | mV | max | 4 | -0.97 | **FAIL** |
| offset_sigma | schematic | tt (27 C) | 4.04 | mV | max | 4 | -0.0394 | **FAIL** |
| offset_sigma | schematic | ss (-40 C) | 4.39 | mV | info | - | | |
| offset_sigma_vcm0.65 | schematic | tt (27 C) | 3.45 | mV | info | - | | |
| offset_sigma_vcm0.65 | schematic | ss (-40 C) | 3.45 | mV | info | - | | |
| offset_sigma_vcm0.7 | schematic | tt (27 C) | 3.53 | mV | info | - | | |
| offset_sigma_vcm0.7 | schematic | ss (-40 C) | 3.52 | mV | info | - | | |
| offset_sigma_vcm0.8 | schematic | tt (27 C) | 4.04 | mV | info | - | | |
| offset_sigma_vcm0.8 | schematic | ss (-40 C) | 4.39 | mV | info | - | | |
| offset_sigma_vcm0.9 | schematic | tt (27 C) | 5.05 | mV | info | - | | |
| offset_sigma_vcm0.9 | schematic | ss (-40 C) | 6.38 | mV | info | - | | |
| offset_sigma_vcm1 | schematic | tt (27 C) | 6.16 | mV | info | - | | |
| offset_sigma_vcm1 | schematic | ss (-40 C) | 8.45 | mV | info | - | | |
| offset_sigma_vcm1.125 | schematic | tt (27 C) | 7.03 | mV | info | - | | |
| offset_sigma_vcm1.125 | schematic | ss (-40 C) | 9.78 | mV | info | - | | |
| openroad_pin_access | extracted | tt (27 C) | 1 | bool | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| vcm_max | schematic | tt (27 C) | 1.20 | V | info | - | | |
| vcm_min | schematic | tt (27 C) | 0.60 | V | info | - | | |

### flash3

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| area | extracted | tt (27 C) | 4166.2 | um2 | max | 5000 | +833.8 | pass |
| dnl_max | schematic | tt (27 C) | 0.107 | LSB | max | 0.5 | +0.393 | pass |
| dnl_max | schematic | ss (-40 C) | 0.0976 | LSB | max | 0.5 | +0.402 | pass |
| dnl_max | schematic | ff (125 C) | 0.125 | LSB | max | 0.5 | +0.375 | pass |
| dnl_mc_p99 | schematic | tt (27 C) | 2.53 | LSB | info | - | | |
| dnl_mc_worst | schematic | tt (27 C) | 2.54 | LSB | max | 0.5 | -2.04 | **FAIL** |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| fmax | schematic | tt (27 C) | 500 | MHz | min | 250 | +250 | pass |
| fmax | schematic | ss (-40 C) | 250 | MHz | min | 250 | +0 | pass |
| fmax | schematic | ff (125 C) | 800 | MHz | min | 250 | +550 | pass |
| function_ok | schematic | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| function_ok | schematic | ss (-40 C) | 1 | bool | min | 1 | +0 | pass |
| function_ok | schematic | ff (125 C) | 1 | bool | min | 1 | +0 | pass |
| guard_ring_gaps | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| inl_max | schematic | tt (27 C) | 0.257 | LSB | max | 0.5 | +0.243 | pass |
| inl_max | schematic | ss (-40 C) | 0.269 | LSB | max | 0.5 | +0.231 | pass |
| inl_max | schematic | ff (125 C) | 0.265 | LSB | max | 0.5 | +0.235 | pass |
| inl_mc_p99 | schematic | tt (27 C) | 2.67 | LSB | info | - | | |
| inl_mc_worst | schematic | tt (27 C) | 2.68 | LSB | max | 0.5 | -2.18 | **FAIL** |
| kickback_latch_inn | schematic | tt (27 C) | 167.01 | mV | info | - | | |
| kickback_latch_inn | schematic | ss (-40 C) | 139.18 | mV | info | - | | |
| kickback_latch_inn | schematic | ff (125 C) | 194.97 | mV | info | - | | |
| kickback_peak | schematic | tt (27 C) | 90.70 | mV | info | - | | |
| kickback_peak | schematic | ss (-40 C) | 74.97 | mV | info | - | | |
| kickback_peak | schematic | ff (125 C) | 107.92 | mV | info | - | | |
| klayout_lvs_match | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_agree | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| openroad_pin_access | extracted | tt (27 C) | 1 | bool | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| power_comparators_100MHz | schematic | tt (27 C) | 55.1 | uW | info | - | | |
| power_comparators_250MHz | schematic | tt (27 C) | 127.7 | uW | info | - | | |
| power_encoder_100MHz | schematic | tt (27 C) | 3.9 | uW | info | - | | |
| power_encoder_250MHz | schematic | tt (27 C) | 11.0 | uW | info | - | | |
| power_ladder_100MHz | schematic | tt (27 C) | 45.2 | uW | info | - | | |
| power_ladder_250MHz | schematic | tt (27 C) | 45.8 | uW | info | - | | |
| power_total_100MHz | schematic | tt (27 C) | 104.1 | uW | max | 200 | +95.9 | pass |
| power_total_250MHz | schematic | tt (27 C) | 184.5 | uW | max | 500 | +315.5 | pass |
| t1 | schematic | tt (27 C) | 677.12 | mV | info | - | | |
| t1 | schematic | ss (-40 C) | 678.74 | mV | info | - | | |
| t1 | schematic | ff (125 C) | 674.34 | mV | info | - | | |
| t2 | schematic | tt (27 C) | 754.03 | mV | info | - | | |
| t2 | schematic | ss (-40 C) | 754.61 | mV | info | - | | |
| t2 | schematic | ff (125 C) | 752.86 | mV | info | - | | |
| t3 | schematic | tt (27 C) | 833.13 | mV | info | - | | |
| t3 | schematic | ss (-40 C) | 833.57 | mV | info | - | | |
| t3 | schematic | ff (125 C) | 833.13 | mV | info | - | | |
| t4 | schematic | tt (27 C) | 913.84 | mV | info | - | | |
| t4 | schematic | ss (-40 C) | 915.45 | mV | info | - | | |
| t4 | schematic | ff (125 C) | 914.14 | mV | info | - | | |
| t5 | schematic | tt (27 C) | 994.26 | mV | info | - | | |
| t5 | schematic | ss (-40 C) | 995.14 | mV | info | - | | |
| t5 | schematic | ff (125 C) | 994.85 | mV | info | - | | |
| t6 | schematic | tt (27 C) | 1067.94 | mV | info | - | | |
| t6 | schematic | ss (-40 C) | 1067.94 | mV | info | - | | |
| t6 | schematic | ff (125 C) | 1068.24 | mV | info | - | | |
| t7 | schematic | tt (27 C) | 1134.89 | mV | info | - | | |
| t7 | schematic | ss (-40 C) | 1135.62 | mV | info | - | | |
| t7 | schematic | ff (125 C) | 1133.86 | mV | info | - | | |

### latch

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| antenna_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| area | extracted | tt (27 C) | 114.8 | um2 | max | 120 | +5.2 | pass |
| cin_evaluate | schematic | tt (27 C) | 36.4 | fF | info | - | | |
| cin_precharge | schematic | tt (27 C) | 9.0 | fF | info | - | | |
| delay_10mV | extracted | tt (27 C) | 486 | ps | max | 700 | +214 | pass |
| delay_10mV | extracted | ss (-40 C) | 689 | ps | max | 700 | +11 | pass |
| delay_10mV | extracted | ff (125 C) | 379 | ps | max | 700 | +321 | pass |
| delay_10mV | schematic | tt (27 C) | 277 | ps | max | 300 | +23 | pass |
| delay_10mV | schematic | ss (-40 C) | 392 | ps | info | - | | |
| delay_10mV | schematic | ff (125 C) | 233 | ps | info | - | | |
| delay_10mV | schematic | sf (27 C) | 285 | ps | info | - | | |
| delay_10mV | schematic | fs (27 C) | 294 | ps | info | - | | |
| delay_10mV_vcm0.65 | schematic | tt (27 C) | 404 | ps | info | - | | |
| delay_10mV_vcm0.65 | schematic | ss (-40 C) | 764 | ps | info | - | | |
| delay_10mV_vcm0.7 | schematic | tt (27 C) | 328 | ps | info | - | | |
| delay_10mV_vcm0.7 | schematic | ss (-40 C) | 517 | ps | info | - | | |
| delay_10mV_vcm0.8 | schematic | tt (27 C) | 277 | ps | info | - | | |
| delay_10mV_vcm0.8 | schematic | ss (-40 C) | 392 | ps | info | - | | |
| delay_10mV_vcm0.9 | schematic | tt (27 C) | 266 | ps | info | - | | |
| delay_10mV_vcm0.9 | schematic | ss (-40 C) | 373 | ps | info | - | | |
| delay_10mV_vcm1 | schematic | tt (27 C) | 261 | ps | info | - | | |
| delay_10mV_vcm1 | schematic | ss (-40 C) | 369 | ps | info | - | | |
| delay_10mV_vcm1.125 | schematic | tt (27 C) | 278 | ps | info | - | | |
| delay_10mV_vcm1.125 | schematic | ss (-40 C) | 438 | ps | info | - | | |
| delay_10mV_vdd1.08 | schematic | tt (27 C) | 365 | ps | info | - | | |
| delay_10mV_vdd1.32 | schematic | tt (27 C) | 232 | ps | info | - | | |
| delay_300mV | extracted | tt (27 C) | 314 | ps | info | - | | |
| delay_300mV | extracted | ss (-40 C) | 459 | ps | info | - | | |
| delay_300mV | extracted | ff (125 C) | 246 | ps | info | - | | |
| delay_300mV | schematic | tt (27 C) | 203 | ps | info | - | | |
| delay_300mV | schematic | ss (-40 C) | 301 | ps | info | - | | |
| delay_300mV | schematic | ff (125 C) | 166 | ps | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| energy | extracted | tt (27 C) | 81.9 | fJ | max | 100 | +18.1 | pass |
| energy | extracted | ss (-40 C) | 70.5 | fJ | max | 100 | +29.5 | pass |
| energy | extracted | ff (125 C) | 99.2 | fJ | max | 100 | +0.767 | pass |
| energy | schematic | tt (27 C) | 64.8 | fJ | max | 80 | +15.2 | pass |
| energy | schematic | ss (-40 C) | 55.6 | fJ | max | 80 | +24.4 | pass |
| energy | schematic | ff (125 C) | 78.2 | fJ | max | 80 | +1.8 | pass |
| energy | schematic | sf (27 C) | 66.4 | fJ | info | - | | |
| energy | schematic | fs (27 C) | 63.0 | fJ | info | - | | |
| energy_vcm0.65 | schematic | tt (27 C) | 51.6 | fJ | info | - | | |
| energy_vcm0.65 | schematic | ss (-40 C) | 42.5 | fJ | info | - | | |
| energy_vcm0.7 | schematic | tt (27 C) | 55.9 | fJ | info | - | | |
| energy_vcm0.7 | schematic | ss (-40 C) | 46.8 | fJ | info | - | | |
| energy_vcm0.8 | schematic | tt (27 C) | 64.8 | fJ | info | - | | |
| energy_vcm0.8 | schematic | ss (-40 C) | 55.6 | fJ | info | - | | |
| energy_vcm0.9 | schematic | tt (27 C) | 73.6 | fJ | info | - | | |
| energy_vcm0.9 | schematic | ss (-40 C) | 64.3 | fJ | info | - | | |
| energy_vcm1 | schematic | tt (27 C) | 81.2 | fJ | info | - | | |
| energy_vcm1 | schematic | ss (-40 C) | 70.4 | fJ | info | - | | |
| energy_vcm1.125 | schematic | tt (27 C) | 86.0 | fJ | info | - | | |
| energy_vcm1.125 | schematic | ss (-40 C) | 73.5 | fJ | info | - | | |
| energy_vdd1.08 | schematic | tt (27 C) | 53.6 | fJ | info | - | | |
| energy_vdd1.32 | schematic | tt (27 C) | 76.2 | fJ | info | - | | |
| fclk_max | schematic | tt (27 C) | 0.75 | GHz | info | - | | |
| guard_ring_gaps | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| kickback_peak | extracted | tt (27 C) | 13.38 | mV | max | 20 | +6.62 | pass |
| kickback_peak | extracted | ss (-40 C) | 9.81 | mV | max | 20 | +10.19 | pass |
| kickback_peak | extracted | ff (125 C) | 16.90 | mV | max | 20 | +3.10 | pass |
| kickback_peak | schematic | tt (27 C) | 14.32 | mV | max | 20 | +5.68 | pass |
| kickback_peak | schematic | ss (-40 C) | 10.86 | mV | max | 20 | +9.14 | pass |
| kickback_peak | schematic | ff (125 C) | 17.80 | mV | max | 20 | +2.20 | pass |
| kickback_peak | schematic | sf (27 C) | 16.15 | mV | info | - | | |
| kickback_peak | schematic | fs (27 C) | 12.41 | mV | info | - | | |
| kickback_peak_vdd1.08 | schematic | tt (27 C) | 12.95 | mV | info | - | | |
| kickback_peak_vdd1.32 | schematic | tt (27 C) | 15.10 | mV | info | - | | |
| klayout_lvs_match | extracted | tt (27 C) | 1 | bool | info | - | | |
| leakage | extracted | tt (27 C) | 2.62 | nA | max | 50 | +47.4 | pass |
| leakage | extracted | ss (-40 C) | 0.00613 | nA | info | - | | |
| leakage | extracted | ff (125 C) | 660 | nA | info | - | | |
| leakage | schematic | tt (27 C) | 2.62 | nA | max | 50 | +47.4 | pass |
| leakage | schematic | ss (-40 C) | 0.00613 | nA | info | - | | |
| leakage | schematic | ff (125 C) | 662 | nA | info | - | | |
| leakage | schematic | sf (27 C) | 0.0425 | nA | info | - | | |
| leakage | schematic | fs (27 C) | 141 | nA | info | - | | |
| leakage_vdd1.08 | schematic | tt (27 C) | 2.36 | nA | info | - | | |
| leakage_vdd1.32 | schematic | tt (27 C) | 2.89 | nA | info | - | | |
| lvs_agree | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| metastability_slope | schematic | tt (27 C) | 108.8 | ps/dec | info | - | | |
| metastability_slope | schematic | ss (-40 C) | 139.3 | ps/dec | info | - | | |
| metastability_slope | schematic | ff (125 C) | 80.6 | ps/dec | info | - | | |
| noise_sigma | schematic | tt (27 C) | 0.34 | mV | info | - | | |
| noise_sigma | schematic | ss (-40 C) | 0.26 | mV | info | - | | |
| noise_sigma | schematic | ff (125 C) | 0.37 | mV | info | - | | |
| offset_history | extracted | tt (27 C) | 0.00 | mV | abs_max | 2 | +2.00 | pass |
| offset_history | extracted | ss (-40 C) | 0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_history | extracted | ff (125 C) | 0.0977 | mV | abs_max | 2 | +1.90 | pass |
| offset_history | schematic | tt (27 C) | 0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_history | schematic | ss (-40 C) | -0.0488 | mV | abs_max | 2 | +1.95 | pass |
| offset_history | schematic | ff (125 C) | -0.15 | mV | abs_max | 2 | +1.85 | pass |
| offset_mc_mean | extracted | tt (27 C) | 0.52 | mV | info | - | | |
| offset_mc_mean | schematic | tt (27 C) | 0.22 | mV | info | - | | |
| offset_mc_mean | schematic | ss (-40 C) | 0.25 | mV | info | - | | |
| offset_mean | extracted | tt (27 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | extracted | ss (-40 C) | 0.18 | mV | abs_max | 0.5 | +0.32 | pass |
| offset_mean | extracted | ff (125 C) | -0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | schematic | tt (27 C) | 0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_mean | schematic | ss (-40 C) | 0.0366 | mV | abs_max | 0.5 | +0.46 | pass |
| offset_sigma | extracted | tt (27 C) | 4.79 | mV | max | 4 | -0.79 | **FAIL** |
| offset_sigma | schematic | tt (27 C) | 3.34 | mV | max | 4 | +0.66 | pass |
| offset_sigma | schematic | ss (-40 C) | 3.26 | mV | info | - | | |
| offset_sigma_vcm0.65 | schematic | tt (27 C) | 2.95 | mV | info | - | | |
| offset_sigma_vcm0.65 | schematic | ss (-40 C) | 2.93 | mV | info | - | | |
| offset_sigma_vcm0.7 | schematic | tt (27 C) | 3.02 | mV | info | - | | |
| offset_sigma_vcm0.7 | schematic | ss (-40 C) | 2.98 | mV | info | - | | |
| offset_sigma_vcm0.8 | schematic | tt (27 C) | 3.34 | mV | info | - | | |
| offset_sigma_vcm0.8 | schematic | ss (-40 C) | 3.26 | mV | info | - | | |
| offset_sigma_vcm0.9 | schematic | tt (27 C) | 4.11 | mV | info | - | | |
| offset_sigma_vcm0.9 | schematic | ss (-40 C) | 4.12 | mV | info | - | | |
| offset_sigma_vcm1 | schematic | tt (27 C) | 5.55 | mV | info | - | | |
| offset_sigma_vcm1 | schematic | ss (-40 C) | 5.95 | mV | info | - | | |
| offset_sigma_vcm1.125 | schematic | tt (27 C) | 9.14 | mV | info | - | | |
| offset_sigma_vcm1.125 | schematic | ss (-40 C) | 11.85 | mV | info | - | | |
| openroad_pin_access | extracted | tt (27 C) | 1 | bool | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| ref18_area | extracted | tt (27 C) | 90.8 | um2 | info | - | | |
| ref18_delay_10mV | extracted | tt (27 C) | 366 | ps | info | - | | |
| ref18_delay_10mV | schematic | tt (27 C) | 213 | ps | info | - | | |
| ref18_power | extracted | tt (27 C) | 74.5 | uW | info | - | | |
| ref18_power | schematic | tt (27 C) | 50.8 | uW | info | - | | |
| ref_delay_10mV | schematic | tt (27 C) | 342 | ps | info | - | | |
| ref_power | schematic | tt (27 C) | 22.9 | uW | info | - | | |
| va_delay_10mV | schematic | tt (27 C) | 277 | ps | info | - | | |
| va_delay_300mV | schematic | tt (27 C) | 203 | ps | info | - | | |
| va_delay_30mV | schematic | tt (27 C) | 252 | ps | info | - | | |
| vcm_max | schematic | tt (27 C) | 1.20 | V | info | - | | |
| vcm_min | schematic | tt (27 C) | 0.60 | V | info | - | | |
| view_delay_10mV | schematic | tt (27 C) | 283 | ps | info | - | | |

### sh

| measure | view | corner | value | unit | bound | limit | margin | result |
|---|---|---|---|---|---|---|---|---|
| acquisition_time | schematic | tt (27 C) | 1045 | ps | info | - | | |
| acquisition_time | schematic | ss (-40 C) | 1261 | ps | info | - | | |
| acquisition_time | schematic | ff (125 C) | 986 | ps | info | - | | |
| antenna_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| area | extracted | tt (27 C) | 3658.4 | um2 | info | - | | |
| bandwidth | extracted | tt (27 C) | 1529 | MHz | info | - | | |
| bandwidth | extracted | ss (-40 C) | 1533 | MHz | info | - | | |
| bandwidth | extracted | ff (125 C) | 1417 | MHz | info | - | | |
| bandwidth | schematic | tt (27 C) | 2361 | MHz | info | - | | |
| bandwidth | schematic | ss (-40 C) | 2514 | MHz | info | - | | |
| bandwidth | schematic | ff (125 C) | 2089 | MHz | info | - | | |
| drc_klayout | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| drc_magic | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| droop | extracted | tt (27 C) | 1.74 | mV | info | - | | |
| droop | extracted | ss (-40 C) | 5.09 | mV | info | - | | |
| droop | extracted | ff (125 C) | 0.59 | mV | info | - | | |
| droop | schematic | tt (27 C) | 0.00118 | mV | info | - | | |
| droop | schematic | ss (-40 C) | 0.000271 | mV | info | - | | |
| droop | schematic | ff (125 C) | 0.68 | mV | info | - | | |
| guard_ring_gaps | extracted | tt (27 C) | 0 | count | max | 0 | +0 | pass |
| hold_feedthrough | extracted | tt (27 C) | -41.6 | dB | max | -70 | -28.4 | **FAIL** |
| hold_feedthrough | extracted | ss (-40 C) | -40.9 | dB | max | -70 | -29.1 | **FAIL** |
| hold_feedthrough | extracted | ff (125 C) | -46.2 | dB | max | -70 | -23.8 | **FAIL** |
| hold_feedthrough | schematic | tt (27 C) | -80.8 | dB | max | -70 | +10.8 | pass |
| hold_feedthrough | schematic | ss (-40 C) | -98.5 | dB | max | -70 | +28.5 | pass |
| hold_feedthrough | schematic | ff (125 C) | -66.2 | dB | max | -70 | -3.8 | **FAIL** |
| klayout_lvs_match | extracted | tt (27 C) | 1 | bool | info | - | | |
| ktc_noise | extracted | tt (27 C) | 95.5 | uV | info | - | | |
| ktc_noise | extracted | ss (-40 C) | 82.4 | uV | info | - | | |
| ktc_noise | extracted | ff (125 C) | 112.9 | uV | info | - | | |
| ktc_noise | schematic | tt (27 C) | 80.1 | uV | info | - | | |
| ktc_noise | schematic | ss (-40 C) | 68.2 | uV | info | - | | |
| ktc_noise | schematic | ff (125 C) | 96.2 | uV | info | - | | |
| lvs_agree | extracted | tt (27 C) | 1 | bool | info | - | | |
| lvs_match | extracted | tt (27 C) | 1 | bool | min | 1 | +0 | pass |
| openroad_pin_access | extracted | tt (27 C) | 1 | bool | info | - | | |
| pedestal | extracted | tt (27 C) | 22.83 | mV | info | - | | |
| pedestal | extracted | ss (-40 C) | 22.18 | mV | info | - | | |
| pedestal | extracted | ff (125 C) | 24.12 | mV | info | - | | |
| pedestal | schematic | tt (27 C) | 28.19 | mV | info | - | | |
| pedestal | schematic | ss (-40 C) | 27.88 | mV | info | - | | |
| pedestal | schematic | ff (125 C) | 28.68 | mV | info | - | | |
| pex_ok | extracted | tt (27 C) | 1 | bool | info | - | | |
| power | schematic | tt (27 C) | 13.2 | uW | info | - | | |
| power | schematic | ss (-40 C) | 11.6 | uW | info | - | | |
| power | schematic | ff (125 C) | 16.0 | uW | info | - | | |
| ron_mean | extracted | tt (27 C) | 189.7 | ohm | info | - | | |
| ron_mean | extracted | ss (-40 C) | 187.7 | ohm | info | - | | |
| ron_mean | extracted | ff (125 C) | 204.3 | ohm | info | - | | |
| ron_mean | schematic | tt (27 C) | 131.0 | ohm | info | - | | |
| ron_mean | schematic | ss (-40 C) | 122.9 | ohm | info | - | | |
| ron_mean | schematic | ff (125 C) | 147.9 | ohm | info | - | | |
| ron_mean | schematic | sf (27 C) | 117.1 | ohm | info | - | | |
| ron_mean | schematic | fs (27 C) | 150.2 | ohm | info | - | | |
| ron_mean_vdd1.08 | schematic | tt (27 C) | 172.1 | ohm | info | - | | |
| ron_mean_vdd1.32 | schematic | tt (27 C) | 107.7 | ohm | info | - | | |
| ron_variation | extracted | tt (27 C) | 13.0 | % | max | 15 | +2.0 | pass |
| ron_variation | extracted | ss (-40 C) | 14.5 | % | max | 15 | +0.472 | pass |
| ron_variation | extracted | ff (125 C) | 13.5 | % | max | 15 | +1.5 | pass |
| ron_variation | schematic | tt (27 C) | 7.4 | % | max | 15 | +7.6 | pass |
| ron_variation | schematic | ss (-40 C) | 7.6 | % | max | 15 | +7.4 | pass |
| ron_variation | schematic | ff (125 C) | 8.1 | % | max | 15 | +6.9 | pass |
| ron_variation | schematic | sf (27 C) | 6.3 | % | info | - | | |
| ron_variation | schematic | fs (27 C) | 8.8 | % | info | - | | |
| ron_variation_vdd1.08 | schematic | tt (27 C) | 10.6 | % | info | - | | |
| ron_variation_vdd1.32 | schematic | tt (27 C) | 5.6 | % | info | - | | |
| sfdr | extracted | tt (27 C) | 65.5 | dB | min | 60 | +5.5 | pass |
| sfdr | extracted | ss (-40 C) | 68.4 | dB | min | 60 | +8.4 | pass |
| sfdr | extracted | ff (125 C) | 61.6 | dB | min | 60 | +1.6 | pass |
| sfdr | schematic | tt (27 C) | 64.7 | dB | min | 60 | +4.7 | pass |
| sfdr | schematic | ss (-40 C) | 64.8 | dB | min | 60 | +4.8 | pass |
| sfdr | schematic | ff (125 C) | 63.9 | dB | min | 60 | +3.9 | pass |
| sfdr | schematic | sf (27 C) | 66.3 | dB | info | - | | |
| sfdr | schematic | fs (27 C) | 63.3 | dB | info | - | | |
| sfdr_50ohm | extracted | tt (27 C) | 68.5 | dB | min | 60 | +8.5 | pass |
| sfdr_50ohm | extracted | ss (-40 C) | 69.5 | dB | min | 60 | +9.5 | pass |
| sfdr_50ohm | extracted | ff (125 C) | 63.9 | dB | min | 60 | +3.9 | pass |
| sfdr_50ohm | schematic | tt (27 C) | 74.7 | dB | min | 60 | +14.7 | pass |
| sfdr_50ohm | schematic | ss (-40 C) | 70.5 | dB | min | 60 | +10.5 | pass |
| sfdr_50ohm | schematic | ff (125 C) | 71.7 | dB | min | 60 | +11.7 | pass |
| sfdr_vdd1.08 | schematic | tt (27 C) | 64.8 | dB | info | - | | |
| sfdr_vdd1.32 | schematic | tt (27 C) | 64.4 | dB | info | - | | |
| sndr | extracted | tt (27 C) | 64.2 | dB | info | - | | |
| sndr | extracted | ss (-40 C) | 66.3 | dB | info | - | | |
| sndr | extracted | ff (125 C) | 60.8 | dB | info | - | | |
| sndr | schematic | tt (27 C) | 64.0 | dB | info | - | | |
| sndr | schematic | ss (-40 C) | 64.3 | dB | info | - | | |
| sndr | schematic | ff (125 C) | 63.1 | dB | info | - | | |
| snr_ktc | extracted | tt (27 C) | 77.6 | dB | info | - | | |
| snr_ktc | extracted | ss (-40 C) | 74.2 | dB | info | - | | |
| snr_ktc | extracted | ff (125 C) | 75.8 | dB | info | - | | |
| snr_ktc | schematic | tt (27 C) | 78.6 | dB | info | - | | |
| snr_ktc | schematic | ss (-40 C) | 80.1 | dB | info | - | | |
| snr_ktc | schematic | ff (125 C) | 77.0 | dB | info | - | | |
| snr_noiseless | extracted | tt (27 C) | 86.3 | dB | info | - | | |
| snr_noiseless | extracted | ss (-40 C) | 75.8 | dB | info | - | | |
| snr_noiseless | extracted | ff (125 C) | 83.4 | dB | info | - | | |
| snr_noiseless | schematic | tt (27 C) | 94.4 | dB | info | - | | |
| snr_noiseless | schematic | ss (-40 C) | 93.2 | dB | info | - | | |
| snr_noiseless | schematic | ff (125 C) | 90.3 | dB | info | - | | |

