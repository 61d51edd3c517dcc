# Schematic against extracted

Written by `make report` (signlatchport/postlayout.py) from build/summary.json and the
Magic RC-extracted netlists (`make pex`). Shift = extracted / schematic - 1.

## latch (strongarm)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| area | tt | - | 111 |  | um2 | max 120 |
| delay_10mV | ff | 263.4 | - | | ps | |
| delay_10mV | ss | 341.1 | - | | ps | |
| delay_10mV | tt | 280 | 632.1 | +126 % | ps | max 700 |
| delay_300mV | ff | 194.7 | - | | ps | |
| delay_300mV | ss | 244.7 | - | | ps | |
| delay_300mV | tt | 205.4 | 405.6 | +97 % | ps |  |
| energy | ff | 127.7 | - | | fJ | |
| energy | ss | 88.64 | - | | fJ | |
| energy | tt | 99.06 | 158.3 | +60 % | fJ | max 100 |
| kickback_peak | ff | 23.05 | - | | mV | |
| kickback_peak | ss | 16.41 | - | | mV | |
| kickback_peak | tt | 20.17 | 14.64 | -27 % | mV | max 20 |
| leakage | ff | 3254 | - | | nA | |
| leakage | ss | 0.009176 | - | | nA | |
| leakage | tt | 11.67 | 11.67 | -0 % | nA | max 50 |
| metastability_slope | ff | 62.92 | - | | ps/dec | |
| metastability_slope | ss | 164.2 | - | | ps/dec | |
| metastability_slope | tt | 110.6 | 64.22 | -42 % | ps/dec |  |
| noise_sigma | ff | 0.3176 | - | | mV | |
| noise_sigma | ss | 0.1752 | - | | mV | |
| noise_sigma | tt | 0.257 | - | | mV | |
| offset_mean | ss | 0.2942 | - | | mV | |
| offset_mean | tt | 0.3833 | - | | mV | |
| offset_sigma | ss | 3.243 | - | | mV | |
| offset_sigma | tt | 3.464 | - | | mV | |
| ref_delay_10mV | tt | 342.1 | - | | ps | |
| ref_power | tt | 22.87 | - | | uW | |

Extracted wiring capacitance per net (sum of Magic's C elements on the net; largest first):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 63.52 | 121835 |
| tail | 17.77 | 2972 |
| xn | 16.04 | 1062 |
| xp | 15.83 | 1062 |
| vdd | 11.99 | 34719 |
| ln | 9.08 | 2529 |
| lp | 8.87 | 2529 |
| inn | 8.75 | 1435 |
| inp | 8.57 | 1435 |
| clk | 8.53 | 1666 |
| outp | 3.94 | 394 |
| outn | 3.94 | 394 |

## sh (bootstrap_sh)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| bandwidth | ff | 2086 | - | | MHz | |
| bandwidth | ss | 2807 | - | | MHz | |
| bandwidth | tt | 2518 | - | | MHz | |
| droop | ff | 0.9394 | - | | mV | |
| droop | ss | 0.0002353 | - | | mV | |
| droop | tt | 0.001882 | - | | mV | |
| feedthrough | ff | -76.27 | - | | dB | |
| feedthrough | ss | -94.87 | - | | dB | |
| feedthrough | tt | -90.14 | - | | dB | |
| ktc_noise | ff | 97.09 | - | | uV | |
| ktc_noise | ss | 65.25 | - | | uV | |
| ktc_noise | tt | 80.78 | - | | uV | |
| pedestal | ff | 28.8 | - | | mV | |
| pedestal | ss | 28.03 | - | | mV | |
| pedestal | tt | 28.35 | - | | mV | |
| ron_mean | ff | 148.6 | - | | ohm | |
| ron_mean | ss | 110.4 | - | | ohm | |
| ron_mean | tt | 123.3 | - | | ohm | |
| ron_variation | ff | 6.958 | - | | % | |
| ron_variation | ss | 6.286 | - | | % | |
| ron_variation | tt | 6.248 | - | | % | |
| sfdr | ff | 64.18 | - | | dB | |
| sfdr | ss | 64.81 | - | | dB | |
| sfdr | tt | 65.17 | - | | dB | |
| sndr | ff | 63.79 | - | | dB | |
| sndr | ss | 63.8 | - | | dB | |
| sndr | tt | 65.46 | - | | dB | |
| snr_ktc | ff | 73.44 | - | | dB | |
| snr_ktc | ss | 78.52 | - | | dB | |
| snr_ktc | tt | 74.21 | - | | dB | |
| snr_noiseless | ff | 89.28 | - | | dB | |
| snr_noiseless | ss | 91.18 | - | | dB | |
| snr_noiseless | tt | 93.53 | - | | dB | |

Extracted wiring capacitance per net (sum of Magic's C elements on the net; largest first):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 454.41 | 590727 |
| vdd | 131.63 | 95049 |
| bot | 127.43 | 1481 |
| top | 110.71 | 6535 |
| clk | 51.19 | 6099 |
| bk | 50.54 | 20178 |
| x | 43.21 | 1280 |
| vin | 39.72 | 1457 |
| vout | 32.53 | 2535 |
| clkb | 32.13 | 2778 |
| a_274_165 | 30.99 | 6687 |
| m | 22.50 | 53 |

