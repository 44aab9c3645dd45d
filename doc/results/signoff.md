# Sign-off table

Written by `signoff run signoff/complexfilter.toml` (build/signoff/complexfilter/spec/table.md) in a clean clone of commit 992abe4, run by .ci/run with an empty HOME, which ended SIGNOFF PASS. Stage2 is drawn (layout/stage2.py) and every row of the third-order filter simulates its extraction (capacitance only); ota, capbank, capfixed, strongarm, slicer, bias and the levels above them are schematics with estimated wire loads. signoff labels a row "met on the schematic" because those other leaf cells have no layout. The rows of the fifth-order version (ripple5 to startup5) simulate its schematic only (ota5, bias5 and the fifth-order levels with estimated wire loads), since none of its stages is drawn. The model row compares the real-number model with the third-order transistor filter, stage2 extracted; the logic rows are Icarus simulations of rtl/cal_ctrl.sv and the flow rows come from the routed cal_ctrl, all three with no transistor corner. The three planted faults of this configuration (Miller nulling resistor shorted, stage3's cross-coupling resistors sized for the band edge, the search keeping bit b1 on a low decision) each failed their row. The drawn stage's own configuration, `signoff run signoff/stage2.toml`, in the same run: DRC 0, LVS match, stage_phase_margin 61.282 degrees worst (fast_cold), area 1.0518e5 um2, the Q-bank fault caught by lvs, SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.37906 | dB | slow_cold sample 7 | 0.26263 | 0.37906 | met on the schematic |
| Passband ripple, stretch | at most 0.5 | 0.37906 | dB | slow_cold sample 7 | 0.26263 | 0.37906 | met on the schematic (stretch) |
| Centre frequency error after calibration, comparator offset included | at most 4 | 1.1502 | % | typical sample 2 | 0.15869 | 1.1502 | met on the schematic |
| Centre frequency error before calibration, at the reset code 10000, reported | no limit | 2.631 | % | typical sample 1 | 2.5103 | 20.844 | measured on the schematic (stretch) |
| Image rejection at -4.092 MHz | at least 30 | 46.709 | dB | slow_cold sample 6 | 46.709 | 47.582 | met on the schematic |
| Image rejection, stretch | at least 40 | 46.709 | dB | slow_cold sample 6 | 46.709 | 47.582 | met on the schematic (stretch) |
| Attenuation at 12.276 MHz below the centre | at least 35 | 46.984 | dB | fast_cold sample 10 | 46.984 | 47.807 | met on the schematic |
| THD of a 4.092 MHz tone at 600 mV differential peak-to-peak output | at most -40 | -78.809 | dBc | slow_hot sample 2 | -93.707 | -78.809 | met on the schematic |
| Whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 47.124 | dB | typical | 47.124 | 47.124 | met on the schematic |
| Whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 | 46.849 | dB | slow_cold | 46.849 | 47.6 | met on the schematic |
| Calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 | 6.4067 | us | typical | 6.4067 | 6.4067 | met on the schematic |
| Supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 3.1021 | mA | typical | 3.1021 | 3.1021 | met on the schematic |
| Differential loop phase margin, worst of the six OTAs in the filter | at least 55 | 66.952 | deg | fast_cold | 66.952 | 74.475 | met on the schematic |
| Common-mode feedback loop phase margin, worst of the six OTAs in the filter | at least 55 | 64.054 | deg | fast_cold | 64.054 | 66.223 | met on the schematic |
| Integrated output noise over 3.092 to 5.092 MHz, an estimate from .noise, reported | no limit | 144.35 | uVrms | typical | 131.77 | 181.1 | measured on the schematic (stretch) |
| Centre frequency of the real-number model against the transistors at the same corner | at most 2 | 1.1091 | % | fast_cold | 0.46255 | 1.1091 | met on the schematic |
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 29.958 | ns | typical | 29.958 | 29.958 | met |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.1168 | ns | typical | 0.1168 | 0.1168 | met |
| Routing violations of the logic after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Fifth-order version: passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.71382 | dB | slow_cold sample 3 | 0.27156 | 0.71382 | met on the schematic |
| Fifth-order version: passband ripple, stretch | at most 0.5 | 0.71382 | dB | slow_cold sample 3 | 0.27156 | 0.71382 | missed on the schematic (stretch) |
| Fifth-order version: centre frequency error after calibration, comparator offset included | at most 4 | 1.3321 | % | typical sample 2 | 0.072999 | 1.3321 | met on the schematic |
| Fifth-order version: centre frequency error before calibration, at the reset code 10000, reported | no limit | 2.9149 | % | typical sample 1 | 2.8312 | 20.591 | measured on the schematic (stretch) |
| Fifth-order version: image rejection at -4.092 MHz | at least 30 | 56.885 | dB | slow_hot sample 3 | 56.885 | 64.183 | met on the schematic |
| Fifth-order version: image rejection, stretch | at least 40 | 56.885 | dB | slow_hot sample 3 | 56.885 | 64.183 | met on the schematic (stretch) |
| Fifth-order version: attenuation at 12.276 MHz below the centre | at least 35 | 89.923 | dB | fast_cold sample 3 | 89.923 | 91.881 | met on the schematic |
| Fifth-order version: THD of a 4.092 MHz tone at 600 mV differential peak-to-peak at the IF gain stage's output | at most -40 | -61.768 | dBc | slow_hot sample 1 | -66.527 | -61.768 | met on the schematic |
| Fifth-order version, whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 55.726 | dB | typical | 55.726 | 55.726 | met on the schematic |
| Fifth-order version, whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 | 54.149 | dB | slow_hot | 54.149 | 56.844 | met on the schematic |
| Fifth-order version: calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 | 6.4067 | us | typical | 6.4067 | 6.4067 | met on the schematic |
| Fifth-order version with its IF gain stage: supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 3.3727 | mA | typical | 3.3727 | 3.3727 | met on the schematic |
| Fifth-order version: differential loop phase margin, worst of every OTA, the IF gain stage's included | at least 55 | 65.488 | deg | fast_cold | 65.488 | 74.226 | met on the schematic |
| Fifth-order version: common-mode feedback loop phase margin, worst of every OTA, the IF gain stage's included | at least 55 | 57.989 | deg | slow_cold | 57.989 | 62.306 | met on the schematic |
| Fifth-order version: integrated output noise over 3.092 to 5.092 MHz at the IF gain stage's output, an estimate from .noise, reported | no limit | 1393.4 | uVrms | typical | 1263.7 | 1690.9 | measured on the schematic (stretch) |
| Every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.8788 | us | slow_cold | 0.79819 | 1.8788 | met on the schematic |
| Fifth-order version: every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.4471 | us | slow_cold | 1.1079 | 1.4471 | met on the schematic |
