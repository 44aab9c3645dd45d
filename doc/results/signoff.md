# Sign-off table

Written by tools/signoff_record.py from `signoff run` in a clean clone of commit fe77076. .ci/run ran it with an empty HOME. It ended SIGNOFF OPEN on the filter's configuration, whose one failing row, ripple5_fast_hot_low (the fifth-order ripple at fast transistors with bcs passives, 1.08 V and 85 C), stands in signoff/pending, and SIGNOFF PASS on the stage's. Stage2 is drawn (layout/stage2.py) and every row of the third-order filter simulates its extraction (capacitance only); ota, capbank, capfixed, strongarm, slicer, bias and the levels above them are schematics with estimated wire loads, so signoff labels those rows "met on the schematic". The rows of the fifth-order version simulate its schematic only, with ota5's 1.5/3 cascode diode. The model row compares the real-number model with the third-order transistor filter, stage2 extracted; the logic rows are Icarus simulations of rtl/cal_ctrl.sv and the flow rows come from the routed cal_ctrl, all three with no transistor corner. The four planted faults of the filter's configuration (Miller nulling resistor shorted, stage3's cross-coupling resistors sized for the band edge, the search keeping bit b1 or bit b0 on a low decision) each failed their row, and the Q-bank fault of the stage's configuration failed lvs. Every OTA takes its bias from the cascoded mirrors of the bias tree.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.40922 | dB | slow_hot sample 2 | 0.25239 | 0.40922 | met on the schematic |
| Passband ripple, stretch | at most 0.5 | 0.40922 | dB | slow_hot sample 2 | 0.25239 | 0.40922 | met on the schematic (stretch) |
| Centre frequency error after calibration, comparator offset included | at most 4 | 1.1793 | % | typical sample 8 | 0.26575 | 1.1793 | met on the schematic |
| Centre frequency error before calibration, at the reset code 10000, reported | no limit | 2.7194 | % | typical sample 1 | 2.5824 | 20.758 | measured on the schematic (stretch) |
| Image rejection at -4.092 MHz | at least 30 | 46.826 | dB | slow_cold sample 3 | 46.826 | 47.529 | met on the schematic |
| Image rejection, stretch | at least 40 | 46.826 | dB | slow_cold sample 3 | 46.826 | 47.529 | met on the schematic (stretch) |
| Attenuation at 12.276 MHz below the centre | at least 35 | 47.092 | dB | fast_cold sample 7 | 47.092 | 47.897 | met on the schematic |
| THD of a 4.092 MHz tone at 600 mV differential peak-to-peak output | at most -40 | -77.778 | dBc | slow_hot sample 3 | -95.68 | -77.778 | met on the schematic |
| Whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 47.213 | dB | typical | 47.213 | 47.213 | met on the schematic |
| Whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 | 46.883 | dB | slow_cold | 46.883 | 47.641 | met on the schematic |
| Calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 | 6.4067 | us | typical | 6.4067 | 6.4067 | met on the schematic |
| Supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 2.836 | mA | typical | 2.836 | 2.836 | met on the schematic |
| Differential loop phase margin, worst of the six OTAs in the filter | at least 55 | 65.805 | deg | fast_cold | 65.805 | 74.176 | met on the schematic |
| Common-mode feedback loop phase margin, worst of the six OTAs in the filter | at least 55 | 62.918 | deg | fast_cold | 62.918 | 66.057 | met on the schematic |
| Integrated output noise over 3.092 to 5.092 MHz, an estimate from .noise, reported | no limit | 145.1 | uVrms | typical | 126.75 | 166.28 | measured on the schematic (stretch) |
| Centre frequency of the real-number model against the transistors at the same corner | at most 2 | 1.1104 | % | fast_cold | 0.45871 | 1.1104 | met on the schematic |
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 29.958 | ns | typical | 29.958 | 29.958 | met |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.1168 | ns | typical | 0.1168 | 0.1168 | met |
| Routing violations of the logic after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Fifth-order version: passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.64465 | dB | slow_cold sample 4 | 0.41364 | 0.64465 | met on the schematic |
| Fifth-order version: passband ripple, stretch | at most 0.5 | 0.64465 | dB | slow_cold sample 4 | 0.41364 | 0.64465 | missed on the schematic (stretch) |
| Fifth-order version: centre frequency error after calibration, comparator offset included | at most 4 | 1.4592 | % | typical sample 2 | 0.025619 | 1.4592 | met on the schematic |
| Fifth-order version: centre frequency error before calibration, at the reset code 10000, reported | no limit | 2.9644 | % | typical sample 1 | 2.892 | 20.595 | measured on the schematic (stretch) |
| Fifth-order version: image rejection at -4.092 MHz | at least 30 | 52.701 | dB | slow_hot sample 3 | 52.701 | 70.202 | met on the schematic |
| Fifth-order version: image rejection, stretch | at least 40 | 52.701 | dB | slow_hot sample 3 | 52.701 | 70.202 | met on the schematic (stretch) |
| Fifth-order version: attenuation at 12.276 MHz below the centre | at least 35 | 90.062 | dB | fast_cold sample 3 | 90.062 | 91.987 | met on the schematic |
| Fifth-order version: THD of a 4.092 MHz tone at 600 mV differential peak-to-peak at the IF gain stage's output | at most -40 | -61.798 | dBc | slow_hot sample 2 | -66.94 | -61.798 | met on the schematic |
| Fifth-order version, whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 55.53 | dB | typical | 55.53 | 55.53 | met on the schematic |
| Fifth-order version, whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 | 53.803 | dB | slow_hot | 53.803 | 56.727 | met on the schematic |
| Fifth-order version: calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 | 6.4067 | us | typical | 6.4067 | 6.4067 | met on the schematic |
| Fifth-order version with its IF gain stage: supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 3.0824 | mA | typical | 3.0824 | 3.0824 | met on the schematic |
| Fifth-order version: differential loop phase margin, worst of every OTA, the IF gain stage's included | at least 55 | 64.815 | deg | fast_cold | 64.815 | 74.276 | met on the schematic |
| Fifth-order version: common-mode feedback loop phase margin, worst of every OTA, the IF gain stage's included | at least 55 | 56.388 | deg | fast_cold | 56.388 | 60.635 | met on the schematic |
| Fifth-order version: integrated output noise over 3.092 to 5.092 MHz at the IF gain stage's output, an estimate from .noise, reported | no limit | 1384.1 | uVrms | typical | 1209.3 | 1619.1 | measured on the schematic (stretch) |
| Passband gain at 4.092 MHz after calibration, differential output over the differential source voltage behind 1 kOhm per leg; design 0 dB | at least -1, at most 1 | -0.33936 | dB | slow_cold sample 9 | -0.33936 | -0.098351 | met on the schematic |
| Fifth-order version: passband gain at 4.092 MHz after calibration at the IF stage's output; design 12 dB | at least 11, at most 13 | 11.422 | dB | slow_cold sample 4 | 11.422 | 12.104 | met on the schematic |
| Fifth-order version: passband ripple over 3.092 to 5.092 MHz after calibration, fast transistors and bcs passives at 1.08 V and 85 C | at most 1 | 1.2149 | dB | fast_cold temp=85 vdd=1.08 sample 3 | 1.1458 | 1.2149 | missed on the schematic |
| Every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.8915 | us | slow_cold | 0.80319 | 1.8915 | met on the schematic |
| Fifth-order version: every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.4529 | us | slow_cold | 1.113 | 1.4529 | met on the schematic |

## Drawn stage

`signoff run signoff/stage2.toml` in the same run.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Worst differential or common-mode loop phase margin of the drawn stage's two OTAs at codes 0 and 31, extracted | at least 55 | 61.282 | deg | fast_cold | 61.282 | 64.92 | met |

## Calibrated response by seed: Third-order filter, stage2 extracted

Each run of the calibrated bench, from its command.log.

| Corner | Sample | Code found | Centre error (%) | Ripple (dB) | Image rejection (dB) | Gain (dB) |
|---|---|---|---|---|---|---|
| typical | 1 | 14 | 0.3377 | 0.2898 | 47.26 | -0.130 |
| typical | 2 | 15 | 1.0998 | 0.4021 | 47.26 | -0.110 |
| typical | 3 | 14 | 0.3701 | 0.2881 | 46.93 | -0.130 |
| typical | 4 | 14 | 0.4774 | 0.2821 | 46.97 | -0.120 |
| typical | 5 | 14 | 0.4004 | 0.2782 | 47.13 | -0.125 |
| typical | 6 | 14 | 0.3537 | 0.2798 | 47.28 | -0.138 |
| typical | 7 | 14 | 0.4600 | 0.2772 | 47.38 | -0.134 |
| typical | 8 | 15 | 1.1793 | 0.3718 | 47.50 | -0.131 |
| typical | 9 | 14 | 0.3492 | 0.2709 | 47.29 | -0.145 |
| typical | 10 | 14 | 0.4303 | 0.3061 | 47.22 | -0.117 |
| slow_cold | 1 | 4 | 0.8093 | 0.3443 | 47.12 | -0.323 |
| slow_cold | 2 | 4 | 0.7264 | 0.3372 | 46.95 | -0.294 |
| slow_cold | 3 | 4 | 0.7720 | 0.3433 | 46.83 | -0.324 |
| slow_cold | 4 | 4 | 0.6797 | 0.3555 | 46.83 | -0.314 |
| slow_cold | 5 | 4 | 0.7393 | 0.3485 | 47.01 | -0.320 |
| slow_cold | 6 | 4 | 0.7908 | 0.3470 | 47.15 | -0.332 |
| slow_cold | 7 | 4 | 0.6961 | 0.3566 | 47.26 | -0.328 |
| slow_cold | 8 | 4 | 0.8007 | 0.3395 | 47.21 | -0.316 |
| slow_cold | 9 | 4 | 0.7938 | 0.3501 | 47.18 | -0.339 |
| slow_cold | 10 | 4 | 0.7163 | 0.3331 | 47.09 | -0.310 |
| slow_hot | 1 | 3 | 0.8273 | 0.3770 | 47.39 | -0.129 |
| slow_hot | 2 | 3 | 0.7519 | 0.4092 | 47.22 | -0.098 |
| slow_hot | 3 | 3 | 0.7933 | 0.3785 | 47.06 | -0.128 |
| slow_hot | 4 | 3 | 0.6919 | 0.3662 | 47.10 | -0.119 |
| slow_hot | 5 | 3 | 0.7613 | 0.3678 | 47.26 | -0.124 |
| slow_hot | 6 | 3 | 0.8094 | 0.3679 | 47.43 | -0.136 |
| slow_hot | 7 | 3 | 0.7174 | 0.3599 | 47.53 | -0.134 |
| slow_hot | 8 | 3 | 0.8232 | 0.3779 | 47.48 | -0.121 |
| slow_hot | 9 | 3 | 0.8125 | 0.3568 | 47.45 | -0.144 |
| slow_hot | 10 | 3 | 0.7406 | 0.3982 | 47.38 | -0.114 |
| fast_cold | 1 | 29 | 0.8856 | 0.2524 | 47.19 | -0.137 |
| fast_cold | 2 | 30 | 0.2658 | 0.3393 | 47.19 | -0.115 |
| fast_cold | 3 | 29 | 0.9131 | 0.2529 | 46.87 | -0.138 |
| fast_cold | 4 | 29 | 1.0272 | 0.2628 | 46.90 | -0.128 |
| fast_cold | 5 | 29 | 0.9559 | 0.2562 | 47.08 | -0.133 |
| fast_cold | 6 | 29 | 0.9077 | 0.2538 | 47.21 | -0.146 |
| fast_cold | 7 | 29 | 1.0136 | 0.2642 | 47.32 | -0.141 |
| fast_cold | 8 | 30 | 0.3491 | 0.3168 | 47.39 | -0.134 |
| fast_cold | 9 | 30 | 0.3418 | 0.3102 | 47.39 | -0.157 |
| fast_cold | 10 | 29 | 0.9864 | 0.2561 | 47.15 | -0.126 |

## Calibrated response by seed: Fifth-order version, schematic

Each run of the calibrated5 bench, from its command.log.

| Corner | Sample | Code found | Centre error (%) | Ripple (dB) | Image rejection (dB) | Gain (dB) |
|---|---|---|---|---|---|---|
| typical | 1 | 14 | 0.0256 | 0.4575 | 54.00 | 11.924 |
| typical | 2 | 15 | 1.4592 | 0.4136 | 68.66 | 11.954 |
| typical | 3 | 14 | 0.1005 | 0.4518 | 52.95 | 11.920 |
| typical | 4 | 14 | 0.0629 | 0.4444 | 68.92 | 11.909 |
| slow_cold | 1 | 4 | 1.3667 | 0.6302 | 53.91 | 11.444 |
| slow_cold | 2 | 4 | 1.3565 | 0.5783 | 67.96 | 11.494 |
| slow_cold | 3 | 4 | 1.2901 | 0.6317 | 52.83 | 11.437 |
| slow_cold | 4 | 4 | 1.3361 | 0.6446 | 68.66 | 11.422 |
| slow_hot | 1 | 3 | 1.2910 | 0.6062 | 53.99 | 12.054 |
| slow_hot | 2 | 3 | 1.2742 | 0.6338 | 68.51 | 12.104 |
| slow_hot | 3 | 3 | 1.2163 | 0.6100 | 52.70 | 12.053 |
| slow_hot | 4 | 3 | 1.2596 | 0.6070 | 70.20 | 12.036 |
| fast_cold | 1 | 29 | 0.7382 | 0.4454 | 53.98 | 11.892 |
| fast_cold | 2 | 30 | 0.4657 | 0.4196 | 69.39 | 11.939 |
| fast_cold | 3 | 29 | 0.8262 | 0.4372 | 52.85 | 11.887 |
| fast_cold | 4 | 29 | 0.7787 | 0.4287 | 68.52 | 11.880 |
| fast_cold_temp_85_vdd_1.08 | 1 | 28 | 0.4690 | 1.1458 | 53.84 | 12.363 |
| fast_cold_temp_85_vdd_1.08 | 2 | 28 | 0.5538 | 1.1689 | 70.00 | 12.413 |
| fast_cold_temp_85_vdd_1.08 | 3 | 27 | 1.8764 | 1.2149 | 52.52 | 12.362 |
| fast_cold_temp_85_vdd_1.08 | 4 | 27 | 1.8522 | 1.2128 | 70.08 | 12.352 |
