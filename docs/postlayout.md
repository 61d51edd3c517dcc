# Schematic against extracted

Written by `make report` (signlatchport/postlayout.py) from build/summary.json and the
Magic RC-extracted netlists (`make pex`). Shift = extracted / schematic - 1.

## latch (strongarm)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| area | tt | - | 116.6 |  | um2 | max 120 |
| delay_10mV | ff | 267.5 | 397.3 | +49 % | ps | max 700 |
| delay_10mV | ss | 342.2 | 611.7 | +79 % | ps | max 700 |
| delay_10mV | tt | 280 | 471.1 | +68 % | ps | max 700 |
| delay_300mV | ff | 197.3 | 277.1 | +40 % | ps |  |
| delay_300mV | ss | 245 | 387.5 | +58 % | ps |  |
| delay_300mV | tt | 205.5 | 316.8 | +54 % | ps |  |
| energy | ff | 109.7 | 134.2 | +22 % | fJ | max 100 |
| energy | ss | 76.66 | 97.74 | +28 % | fJ | max 100 |
| energy | tt | 85.44 | 107.5 | +26 % | fJ | max 100 |
| kickback_peak | ff | 19.27 | 19.29 | +0 % | mV | max 20 |
| kickback_peak | ss | 13.7 | 12.68 | -7 % | mV | max 20 |
| kickback_peak | tt | 16.69 | 15.92 | -5 % | mV | max 20 |
| leakage | ff | 3955 | 3937 | -0 % | nA | max 50 |
| leakage | ss | 0.01019 | 0.01138 | +12 % | nA | max 50 |
| leakage | tt | 17.27 | 17.27 | -0 % | nA | max 50 |
| metastability_slope | ff | 69.3 | - | | ps/dec | |
| metastability_slope | ss | 120.7 | - | | ps/dec | |
| metastability_slope | tt | 96.33 | - | | ps/dec | |
| noise_sigma | ff | 0.3729 | - | | mV | |
| noise_sigma | ss | 0.2482 | - | | mV | |
| noise_sigma | tt | 0.3617 | - | | mV | |
| offset_mean | ss | 0.2588 | - | | mV | |
| offset_mean | tt | 0.3784 | -1.385 | -466 % | mV |  |
| offset_sigma | ss | 3.47 | - | | mV | |
| offset_sigma | tt | 3.583 | 3.899 | +9 % | mV | max 4 |
| ref_delay_10mV | tt | 342.1 | - | | ps | |
| ref_power | tt | 22.87 | - | | uW | |

Extracted wiring capacitance per net (C elements on the net after the ground-C
correction, coupling counted on both nets; largest first) and the sum of Magic's wire
resistors on the net before reduction (a size indication, not a path resistance):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 14.73 | 129604 |
| vdd | 10.48 | 38176 |
| xn | 5.40 | 1333 |
| inn | 5.32 | 3656 |
| inp | 5.22 | 3656 |
| xp | 5.11 | 1333 |
| tail | 5.08 | 3313 |
| lp | 4.98 | 2571 |
| ln | 4.87 | 2566 |
| clk | 4.54 | 1960 |
| outp | 1.78 | 481 |
| outn | 1.78 | 481 |

Which parasitic explains the shift (`python -m signlatchport.sim.attribution`: the
extracted netlist at tt with one group of nets' wiring C removed, coupling included):

| variant | delay_10mV (ps) | change | energy (fJ) | change |
|---|---|---|---|---|
| as extracted | 471.1 | +0.0 | 107.5 | +0.0 |
| no C on xp/xn | 422.7 | -48.5 | 97.9 | -9.6 |
| no C on lp/ln | 377.3 | -93.8 | 96.2 | -11.3 |
| no C on tail | 464.4 | -6.7 | 106.0 | -1.5 |
| no C on outp/outn | 433.4 | -37.7 | 100.8 | -6.6 |
| no C on clk | 459.4 | -11.7 | 103.6 | -3.8 |

Largest: lp/ln wiring C, 94 ps of the 191 ps delay shift at tt (11.3 fJ of energy).

## sh (bootstrap_sh)

| measure | corner | schematic | extracted | shift | unit | limit (extracted) |
|---|---|---|---|---|---|---|
| bandwidth | ff | 2086 | 1517 | -27 % | MHz |  |
| bandwidth | ss | 2807 | 1681 | -40 % | MHz |  |
| bandwidth | tt | 2518 | 1651 | -34 % | MHz |  |
| droop | ff | 0.9394 | 0.6067 | -35 % | mV |  |
| droop | ss | 0.0002353 | 0.08565 | +36300 % | mV |  |
| droop | tt | 0.001882 | 0.07176 | +3713 % | mV |  |
| feedthrough | ff | -76.27 | -46.5 | -39 % | dB |  |
| feedthrough | ss | -94.87 | -46.48 | -51 % | dB |  |
| feedthrough | tt | -90.14 | -46.47 | -48 % | dB |  |
| ktc_noise | ff | 96.25 | 112.8 | +17 % | uV |  |
| ktc_noise | ss | 64.89 | 76.25 | +17 % | uV |  |
| ktc_noise | tt | 80.37 | 95.5 | +19 % | uV |  |
| pedestal | ff | 28.8 | 29.31 | +2 % | mV |  |
| pedestal | ss | 28.03 | 28.44 | +1 % | mV |  |
| pedestal | tt | 28.35 | 28.99 | +2 % | mV |  |
| ron_mean | ff | 148.6 | 193 | +30 % | ohm |  |
| ron_mean | ss | 110.4 | 173.3 | +57 % | ohm |  |
| ron_mean | tt | 123.3 | 177.6 | +44 % | ohm |  |
| ron_variation | ff | 6.958 | 10.5 | +51 % | % | max 15 |
| ron_variation | ss | 6.286 | 11.51 | +83 % | % | max 15 |
| ron_variation | tt | 6.248 | 10.24 | +64 % | % | max 15 |
| sfdr | ff | 64.18 | 63.01 | -2 % | dB | min 60 |
| sfdr | ss | 64.81 | 65.37 | +1 % | dB | min 60 |
| sfdr | tt | 65.17 | 65.07 | -0 % | dB | min 60 |
| sndr | ff | 63.3 | 61.98 | -2 % | dB |  |
| sndr | ss | 64.28 | 64.38 | +0 % | dB |  |
| sndr | tt | 64.52 | 63.87 | -1 % | dB |  |
| snr_ktc | ff | 76.88 | 75.98 | -1 % | dB |  |
| snr_ktc | ss | 80.64 | 78.65 | -2 % | dB |  |
| snr_ktc | tt | 78.52 | 77.19 | -2 % | dB |  |
| snr_noiseless | ff | 89.28 | 83.6 | -6 % | dB |  |
| snr_noiseless | ss | 91.18 | 83.73 | -8 % | dB |  |
| snr_noiseless | tt | 93.53 | 85.79 | -8 % | dB |  |

Extracted wiring capacitance per net (C elements on the net after the ground-C
correction, coupling counted on both nets; largest first) and the sum of Magic's wire
resistors on the net before reduction (a size indication, not a path resistance):

| net | C (fF) | wire R sum (Ohm) |
|---|---|---|
| vss | 143.79 | 631003 |
| vdd | 88.03 | 95049 |
| bot | 71.95 | 1481 |
| top | 54.13 | 6509 |
| bk | 30.89 | 20179 |
| vout | 29.75 | 2537 |
| clk | 27.46 | 6098 |
| x | 22.65 | 1281 |
| clkb | 20.55 | 2778 |
| vin | 18.35 | 1445 |
| m | 14.48 | 53 |
| g | 14.11 | 6625 |

