# Schematic against extracted

Written by `make report` (signlatchport/postlayout.py) from build/summary.json and the
Magic RC-extracted netlists (`make pex`). Shift = extracted / schematic - 1.

## latch (strongarm)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| area | tt | - | 114.8 |  | um2 | max 120 |
| cin_evaluate | tt | 36.41 | - | | fF | |
| cin_precharge | tt | 9.035 | - | | fF | |
| delay_10mV | ff | 233 | 378.7 | +63 % | ps | max 700 |
| delay_10mV | fs | 294.1 | - | | ps | |
| delay_10mV | sf | 285.2 | - | | ps | |
| delay_10mV | ss | 392 | 689.3 | +76 % | ps | max 700 |
| delay_10mV | tt | 277.4 | 485.8 | +75 % | ps | max 700 |
| delay_10mV_vcm0.65 | ss | 764.1 | - | | ps | |
| delay_10mV_vcm0.65 | tt | 403.7 | - | | ps | |
| delay_10mV_vcm0.7 | ss | 517.2 | - | | ps | |
| delay_10mV_vcm0.7 | tt | 328.2 | - | | ps | |
| delay_10mV_vcm0.8 | ss | 392 | - | | ps | |
| delay_10mV_vcm0.8 | tt | 277.4 | - | | ps | |
| delay_10mV_vcm0.9 | ss | 372.7 | - | | ps | |
| delay_10mV_vcm0.9 | tt | 266 | - | | ps | |
| delay_10mV_vcm1 | ss | 369.4 | - | | ps | |
| delay_10mV_vcm1 | tt | 261.4 | - | | ps | |
| delay_10mV_vcm1.125 | ss | 438.1 | - | | ps | |
| delay_10mV_vcm1.125 | tt | 278.2 | - | | ps | |
| delay_10mV_vdd1.08 | tt | 365.1 | - | | ps | |
| delay_10mV_vdd1.32 | tt | 231.8 | - | | ps | |
| delay_300mV | ff | 165.5 | 246 | +49 % | ps |  |
| delay_300mV | ss | 301.2 | 459.4 | +53 % | ps |  |
| delay_300mV | tt | 203.1 | 314 | +55 % | ps |  |
| energy | ff | 78.2 | 99.23 | +27 % | fJ | max 100 |
| energy | fs | 62.99 | - | | fJ | |
| energy | sf | 66.45 | - | | fJ | |
| energy | ss | 55.63 | 70.49 | +27 % | fJ | max 100 |
| energy | tt | 64.78 | 81.87 | +26 % | fJ | max 100 |
| energy_vcm0.65 | ss | 42.52 | - | | fJ | |
| energy_vcm0.65 | tt | 51.57 | - | | fJ | |
| energy_vcm0.7 | ss | 46.79 | - | | fJ | |
| energy_vcm0.7 | tt | 55.9 | - | | fJ | |
| energy_vcm0.8 | ss | 55.63 | - | | fJ | |
| energy_vcm0.8 | tt | 64.78 | - | | fJ | |
| energy_vcm0.9 | ss | 64.28 | - | | fJ | |
| energy_vcm0.9 | tt | 73.65 | - | | fJ | |
| energy_vcm1 | ss | 70.38 | - | | fJ | |
| energy_vcm1 | tt | 81.21 | - | | fJ | |
| energy_vcm1.125 | ss | 73.53 | - | | fJ | |
| energy_vcm1.125 | tt | 85.96 | - | | fJ | |
| energy_vdd1.08 | tt | 53.62 | - | | fJ | |
| energy_vdd1.32 | tt | 76.22 | - | | fJ | |
| fclk_max | tt | 0.75 | - | | GHz | |
| kickback_peak | ff | 17.8 | 16.9 | -5 % | mV | max 20 |
| kickback_peak | fs | 12.41 | - | | mV | |
| kickback_peak | sf | 16.15 | - | | mV | |
| kickback_peak | ss | 10.86 | 9.813 | -10 % | mV | max 20 |
| kickback_peak | tt | 14.32 | 13.38 | -7 % | mV | max 20 |
| kickback_peak_vdd1.08 | tt | 12.95 | - | | mV | |
| kickback_peak_vdd1.32 | tt | 15.1 | - | | mV | |
| leakage | ff | 662.2 | 660 | -0 % | nA | max 50 |
| leakage | fs | 141.1 | - | | nA | |
| leakage | sf | 0.04248 | - | | nA | |
| leakage | ss | 0.006131 | 0.006132 | +0 % | nA | max 50 |
| leakage | tt | 2.616 | 2.615 | -0 % | nA | max 50 |
| leakage_vdd1.08 | tt | 2.359 | - | | nA | |
| leakage_vdd1.32 | tt | 2.889 | - | | nA | |
| metastability_slope | ff | 80.56 | - | | ps/dec | |
| metastability_slope | ss | 139.3 | - | | ps/dec | |
| metastability_slope | tt | 108.8 | - | | ps/dec | |
| noise_sigma | ff | 0.366 | - | | mV | |
| noise_sigma | ss | 0.2644 | - | | mV | |
| noise_sigma | tt | 0.337 | - | | mV | |
| offset_history | ff | -0.1465 | 0.09766 | -167 % | mV | abs_max 2 |
| offset_history | ss | -0.04883 | 0.04883 | -200 % | mV | abs_max 2 |
| offset_history | tt | 0.04883 | 0 | -100 % | mV | abs_max 2 |
| offset_mc_mean | ss | 0.249 | - | | mV | |
| offset_mc_mean | tt | 0.2234 | 0.5188 | +132 % | mV |  |
| offset_mean | ff | - | -0.03662 |  | mV | abs_max 0.5 |
| offset_mean | ss | 0.03662 | 0.1831 | +400 % | mV | abs_max 0.5 |
| offset_mean | tt | 0.03662 | -0.03662 | -200 % | mV | abs_max 0.5 |
| offset_sigma | ss | 3.264 | - | | mV | |
| offset_sigma | tt | 3.34 | 4.793 | +44 % | mV | max 4 |
| offset_sigma_vcm0.65 | ss | 2.93 | - | | mV | |
| offset_sigma_vcm0.65 | tt | 2.953 | - | | mV | |
| offset_sigma_vcm0.7 | ss | 2.981 | - | | mV | |
| offset_sigma_vcm0.7 | tt | 3.019 | - | | mV | |
| offset_sigma_vcm0.8 | ss | 3.264 | - | | mV | |
| offset_sigma_vcm0.8 | tt | 3.34 | - | | mV | |
| offset_sigma_vcm0.9 | ss | 4.12 | - | | mV | |
| offset_sigma_vcm0.9 | tt | 4.111 | - | | mV | |
| offset_sigma_vcm1 | ss | 5.952 | - | | mV | |
| offset_sigma_vcm1 | tt | 5.55 | - | | mV | |
| offset_sigma_vcm1.125 | ss | 11.85 | - | | mV | |
| offset_sigma_vcm1.125 | tt | 9.144 | - | | mV | |
| ref18_area | tt | - | 90.76 |  | um2 |  |
| ref18_delay_10mV | tt | 212.9 | 365.9 | +72 % | ps |  |
| ref18_power | tt | 50.79 | 74.53 | +47 % | uW |  |
| ref_delay_10mV | tt | 342.2 | - | | ps | |
| ref_power | tt | 22.87 | - | | uW | |
| va_delay_10mV | tt | 277.4 | - | | ps | |
| va_delay_300mV | tt | 203.1 | - | | ps | |
| va_delay_30mV | tt | 252.2 | - | | ps | |
| vcm_max | tt | 1.2 | - | | V | |
| vcm_min | tt | 0.6 | - | | V | |
| view_delay_10mV | tt | 282.8 | - | | ps | |

Extracted wiring capacitance per net (C elements on the net after the ground-C
correction, coupling counted on both nets; largest first) and the sum of Magic's wire
resistors on the net before reduction (a size indication, not a path resistance):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 17.54 | 116379 |
| vdd | 9.40 | 28972 |
| tail | 6.28 | 4576 |
| xp | 5.04 | 207 |
| xn | 5.04 | 207 |
| lp | 4.58 | 3963 |
| ln | 4.58 | 3963 |
| inn | 4.11 | 792 |
| inp | 4.11 | 792 |
| clk | 3.19 | 2033 |
| outp | 1.44 | 477 |
| outn | 1.44 | 477 |

Which parasitic explains the shift (`python -m signlatchport.sim.attribution`: the
extracted netlist at tt with one group of nets' wiring C removed, coupling included):

| variant | delay_10mV (ps) | change | energy (fJ) | change |
|---|---|---|---|---|
| as extracted | 485.8 | +0.0 | 81.9 | +0.0 |
| no C on xp/xn | 478.2 | -7.5 | 78.3 | -3.6 |
| no C on lp/ln | 337.9 | -147.9 | 72.6 | -9.2 |
| no C on tail | 482.0 | -3.8 | 80.2 | -1.7 |
| no C on outp/outn | 455.1 | -30.7 | 78.8 | -3.0 |
| no C on clk | 489.7 | +4.0 | 79.8 | -2.1 |

Largest: lp/ln wiring C, 148 ps of the 208 ps delay shift at tt (9.2 fJ of energy).

## doubletail (doubletail)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| area | tt | - | 224.9 |  | um2 | max 120 |
| cin_evaluate | tt | 36.28 | - | | fF | |
| cin_precharge | tt | 10.1 | - | | fF | |
| delay_10mV | ff | 436.9 | 781.5 | +79 % | ps | max 700 |
| delay_10mV | fs | 518.1 | - | | ps | |
| delay_10mV | sf | 572.3 | - | | ps | |
| delay_10mV | ss | 616.8 | 1243 | +101 % | ps | max 700 |
| delay_10mV | tt | 520.8 | 999 | +92 % | ps | max 700 |
| delay_10mV_vcm0.65 | ss | 801.4 | - | | ps | |
| delay_10mV_vcm0.65 | tt | 603.6 | - | | ps | |
| delay_10mV_vcm0.7 | ss | 653.2 | - | | ps | |
| delay_10mV_vcm0.7 | tt | 547 | - | | ps | |
| delay_10mV_vcm0.8 | ss | 616.8 | - | | ps | |
| delay_10mV_vcm0.8 | tt | 520.8 | - | | ps | |
| delay_10mV_vcm0.9 | ss | 662.2 | - | | ps | |
| delay_10mV_vcm0.9 | tt | 529 | - | | ps | |
| delay_10mV_vcm1 | ss | 707.6 | - | | ps | |
| delay_10mV_vcm1 | tt | 540.8 | - | | ps | |
| delay_10mV_vcm1.125 | ss | 734.4 | - | | ps | |
| delay_10mV_vcm1.125 | tt | 549.2 | - | | ps | |
| delay_10mV_vdd1.08 | tt | 653.7 | - | | ps | |
| delay_10mV_vdd1.32 | tt | 437.1 | - | | ps | |
| delay_300mV | ff | 334.1 | 579.3 | +73 % | ps |  |
| delay_300mV | ss | 439.7 | 837.4 | +90 % | ps |  |
| delay_300mV | tt | 368.6 | 666.9 | +81 % | ps |  |
| energy | ff | 182.3 | 259.7 | +42 % | fJ | max 100 |
| energy | fs | 155.8 | - | | fJ | |
| energy | sf | 131.7 | - | | fJ | |
| energy | ss | 123.6 | 187.2 | +51 % | fJ | max 100 |
| energy | tt | 142.2 | 209.5 | +47 % | fJ | max 100 |
| energy_vcm0.65 | ss | 138.9 | - | | fJ | |
| energy_vcm0.65 | tt | 148.4 | - | | fJ | |
| energy_vcm0.7 | ss | 125.7 | - | | fJ | |
| energy_vcm0.7 | tt | 142.2 | - | | fJ | |
| energy_vcm0.8 | ss | 123.6 | - | | fJ | |
| energy_vcm0.8 | tt | 142.2 | - | | fJ | |
| energy_vcm0.9 | ss | 129.7 | - | | fJ | |
| energy_vcm0.9 | tt | 148 | - | | fJ | |
| energy_vcm1 | ss | 137.9 | - | | fJ | |
| energy_vcm1 | tt | 155.8 | - | | fJ | |
| energy_vcm1.125 | ss | 148.9 | - | | fJ | |
| energy_vcm1.125 | tt | 166.6 | - | | fJ | |
| energy_vdd1.08 | tt | 114.9 | - | | fJ | |
| energy_vdd1.32 | tt | 173.7 | - | | fJ | |
| fclk_max | tt | 0.5 | - | | GHz | |
| kickback_peak | ff | 16.47 | 16.2 | -2 % | mV | max 20 |
| kickback_peak | fs | 12.79 | - | | mV | |
| kickback_peak | sf | 15.48 | - | | mV | |
| kickback_peak | ss | 11.01 | 9.81 | -11 % | mV | max 20 |
| kickback_peak | tt | 13.62 | 13.03 | -4 % | mV | max 20 |
| kickback_peak_vdd1.08 | tt | 12.37 | - | | mV | |
| kickback_peak_vdd1.32 | tt | 14.52 | - | | mV | |
| leakage | ff | 4869 | 5038 | +3 % | nA | max 50 |
| leakage | fs | 893 | - | | nA | |
| leakage | sf | 0.3818 | - | | nA | |
| leakage | ss | 0.01462 | 0.01628 | +11 % | nA | max 50 |
| leakage | tt | 21.45 | 20.35 | -5 % | nA | max 50 |
| leakage_vdd1.08 | tt | 19.63 | - | | nA | |
| leakage_vdd1.32 | tt | 23.26 | - | | nA | |
| metastability_slope | ff | 65.11 | - | | ps/dec | |
| metastability_slope | ss | 406.2 | - | | ps/dec | |
| metastability_slope | tt | 190.5 | - | | ps/dec | |
| noise_sigma | ff | 0.3469 | - | | mV | |
| noise_sigma | tt | 0.3344 | - | | mV | |
| noise_undecided | ss | 19.52 | - | | % | |
| offset_history | ff | -0.04883 | 0.04883 | -200 % | mV | abs_max 2 |
| offset_history | ss | 0.04883 | 2.246 | +4500 % | mV | abs_max 2 |
| offset_history | tt | 0.04883 | -0.09766 | -300 % | mV | abs_max 2 |
| offset_mc_mean | ss | 0.8691 | - | | mV | |
| offset_mc_mean | tt | 0.6763 | 0.304 | -55 % | mV |  |
| offset_mean | ff | - | -0.03662 |  | mV | abs_max 0.5 |
| offset_mean | ss | 0.03662 | 1.355 | +3600 % | mV | abs_max 0.5 |
| offset_mean | tt | -0.03662 | -0.03662 | +0 % | mV | abs_max 0.5 |
| offset_sigma | ss | 4.388 | - | | mV | |
| offset_sigma | tt | 4.039 | 4.965 | +23 % | mV | max 4 |
| offset_sigma_vcm0.65 | ss | 3.454 | - | | mV | |
| offset_sigma_vcm0.65 | tt | 3.452 | - | | mV | |
| offset_sigma_vcm0.7 | ss | 3.521 | - | | mV | |
| offset_sigma_vcm0.7 | tt | 3.528 | - | | mV | |
| offset_sigma_vcm0.8 | ss | 4.388 | - | | mV | |
| offset_sigma_vcm0.8 | tt | 4.039 | - | | mV | |
| offset_sigma_vcm0.9 | ss | 6.383 | - | | mV | |
| offset_sigma_vcm0.9 | tt | 5.054 | - | | mV | |
| offset_sigma_vcm1 | ss | 8.449 | - | | mV | |
| offset_sigma_vcm1 | tt | 6.163 | - | | mV | |
| offset_sigma_vcm1.125 | ss | 9.781 | - | | mV | |
| offset_sigma_vcm1.125 | tt | 7.025 | - | | mV | |
| vcm_max | tt | 1.2 | - | | V | |
| vcm_min | tt | 0.6 | - | | V | |

Extracted wiring capacitance per net (C elements on the net after the ground-C
correction, coupling counted on both nets; largest first) and the sum of Magic's wire
resistors on the net before reduction (a size indication, not a path resistance):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 27.89 | 169519 |
| vdd | 27.13 | 65712 |
| lp | 8.43 | 4932 |
| ln | 8.43 | 4932 |
| fn | 8.32 | 2128 |
| fp | 8.32 | 2128 |
| inn | 6.06 | 3657 |
| inp | 6.05 | 3657 |
| clk | 5.61 | 2073 |
| tail1 | 4.80 | 1620 |
| clkb | 4.42 | 1673 |
| tail2 | 4.20 | 10851 |

## sh (bootstrap_sh)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| acquisition_time | ff | 986 | - | | ps | |
| acquisition_time | ss | 1261 | - | | ps | |
| acquisition_time | tt | 1045 | - | | ps | |
| area | tt | - | 3658 |  | um2 |  |
| bandwidth | ff | 2089 | 1417 | -32 % | MHz |  |
| bandwidth | ss | 2514 | 1533 | -39 % | MHz |  |
| bandwidth | tt | 2361 | 1529 | -35 % | MHz |  |
| droop | ff | 0.683 | 0.5886 | -14 % | mV |  |
| droop | ss | 0.0002706 | 5.092 | +1881900 % | mV |  |
| droop | tt | 0.001176 | 1.739 | +147700 % | mV |  |
| hold_feedthrough | ff | -66.24 | -46.16 | -30 % | dB | max -70 |
| hold_feedthrough | ss | -98.54 | -40.93 | -58 % | dB | max -70 |
| hold_feedthrough | tt | -80.82 | -41.64 | -48 % | dB | max -70 |
| ktc_noise | ff | 96.24 | 112.9 | +17 % | uV |  |
| ktc_noise | ss | 68.23 | 82.37 | +21 % | uV |  |
| ktc_noise | tt | 80.06 | 95.49 | +19 % | uV |  |
| pedestal | ff | 28.68 | 24.12 | -16 % | mV |  |
| pedestal | ss | 27.88 | 22.18 | -20 % | mV |  |
| pedestal | tt | 28.19 | 22.83 | -19 % | mV |  |
| power | ff | 15.96 | - | | uW | |
| power | ss | 11.56 | - | | uW | |
| power | tt | 13.16 | - | | uW | |
| ron_mean | ff | 147.9 | 204.3 | +38 % | ohm |  |
| ron_mean | fs | 150.2 | - | | ohm | |
| ron_mean | sf | 117.1 | - | | ohm | |
| ron_mean | ss | 122.9 | 187.7 | +53 % | ohm |  |
| ron_mean | tt | 131 | 189.7 | +45 % | ohm |  |
| ron_mean_vdd1.08 | tt | 172.1 | - | | ohm | |
| ron_mean_vdd1.32 | tt | 107.7 | - | | ohm | |
| ron_variation | ff | 8.068 | 13.46 | +67 % | % | max 15 |
| ron_variation | fs | 8.84 | - | | % | |
| ron_variation | sf | 6.344 | - | | % | |
| ron_variation | ss | 7.616 | 14.53 | +91 % | % | max 15 |
| ron_variation | tt | 7.39 | 12.99 | +76 % | % | max 15 |
| ron_variation_vdd1.08 | tt | 10.63 | - | | % | |
| ron_variation_vdd1.32 | tt | 5.569 | - | | % | |
| sfdr | ff | 63.87 | 61.63 | -3 % | dB | min 60 |
| sfdr | fs | 63.33 | - | | dB | |
| sfdr | sf | 66.35 | - | | dB | |
| sfdr | ss | 64.84 | 68.39 | +5 % | dB | min 60 |
| sfdr | tt | 64.72 | 65.45 | +1 % | dB | min 60 |
| sfdr_50ohm | ff | 71.73 | 63.92 | -11 % | dB | min 60 |
| sfdr_50ohm | ss | 70.52 | 69.46 | -2 % | dB | min 60 |
| sfdr_50ohm | tt | 74.7 | 68.53 | -8 % | dB | min 60 |
| sfdr_vdd1.08 | tt | 64.81 | - | | dB | |
| sfdr_vdd1.32 | tt | 64.45 | - | | dB | |
| sndr | ff | 63.07 | 60.78 | -4 % | dB |  |
| sndr | ss | 64.32 | 66.32 | +3 % | dB |  |
| sndr | tt | 64.03 | 64.22 | +0 % | dB |  |
| snr_ktc | ff | 76.95 | 75.76 | -2 % | dB |  |
| snr_ktc | ss | 80.12 | 74.23 | -7 % | dB |  |
| snr_ktc | tt | 78.61 | 77.6 | -1 % | dB |  |
| snr_noiseless | ff | 90.34 | 83.41 | -8 % | dB |  |
| snr_noiseless | ss | 93.19 | 75.81 | -19 % | dB |  |
| snr_noiseless | tt | 94.38 | 86.31 | -9 % | dB |  |

Extracted wiring capacitance per net (C elements on the net after the ground-C
correction, coupling counted on both nets; largest first) and the sum of Magic's wire
resistors on the net before reduction (a size indication, not a path resistance):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 146.45 | 618561 |
| vdd | 92.55 | 95370 |
| bot | 73.17 | 1484 |
| top | 54.20 | 6509 |
| bk | 32.46 | 20181 |
| vout | 29.75 | 2537 |
| x | 22.11 | 1282 |
| clk | 19.25 | 5455 |
| vin | 18.53 | 1445 |
| clkb | 17.60 | 2298 |
| gl | 15.93 | 1465 |
| g | 15.32 | 6717 |

