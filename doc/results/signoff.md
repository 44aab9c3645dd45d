# Sign-off table

Written by `signoff run signoff/complexfilter.toml` (build/signoff/complexfilter/spec/table.md) in a clean clone of commit 7b0bdde, run by .ci/run with an empty HOME. Stage2 is drawn (layout/stage2.py) and every filter row simulates its extraction (capacitance only); ota, capbank, capfixed, strongarm, slicer, bias and the levels above them are schematics with estimated wire loads. signoff labels a row "met on the schematic" because those other leaf cells have no layout. The model row compares the real-number model with the transistor filter, stage2 extracted; the logic rows are Icarus simulations of rtl/cal_ctrl.sv and the flow rows come from the routed cal_ctrl, all three with no transistor corner. The rows of the fifth-order version are not measured because it is not built. The three planted faults of this configuration (Miller nulling resistor shorted, stage3's cross-coupling resistors sized for the band edge, the search keeping bit b1 on a low decision) each failed their row. The drawn stage's own configuration, `signoff run signoff/stage2.toml`, in the same run: DRC 0, LVS match, stage_phase_margin 61.282 degrees worst (fast_cold, 61.282 to 64.92), area 1.0518e5 um2, the Q-bank fault caught by lvs, SIGNOFF PASS.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.3799 | dB | slow_cold sample 7 | 0.26243 | 0.3799 | met on the schematic |
| Passband ripple, stretch | at most 0.5 | 0.3799 | dB | slow_cold sample 7 | 0.26243 | 0.3799 | met on the schematic (stretch) |
| Centre frequency error after calibration, comparator offset included | at most 4 | 1.1518 | % | typical sample 2 | 0.1499 | 1.1518 | met on the schematic |
| Centre frequency error before calibration, at the reset code 10000, reported | no limit | 2.6286 | % | typical sample 1 | 2.5085 | 20.848 | measured on the schematic (stretch) |
| Image rejection at -4.092 MHz | at least 30 | 46.71 | dB | slow_cold sample 6 | 46.71 | 47.583 | met on the schematic |
| Image rejection, stretch | at least 40 | 46.71 | dB | slow_cold sample 6 | 46.71 | 47.583 | met on the schematic (stretch) |
| Attenuation at 12.276 MHz below the centre | at least 35 | 46.986 | dB | fast_cold sample 10 | 46.986 | 47.808 | met on the schematic |
| THD of a 4.092 MHz tone at 600 mV differential peak-to-peak output | at most -40 | -78.809 | dBc | slow_hot sample 2 | -93.707 | -78.809 | met on the schematic |
| Whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 47.124 | dB | typical | 47.124 | 47.124 | met on the schematic |
| Whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 | 46.849 | dB | slow_cold | 46.849 | 47.6 | met on the schematic |
| Calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 | 6.4067 | us | typical | 6.4067 | 6.4067 | met on the schematic |
| Supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 3.1021 | mA | typical | 3.1021 | 3.1021 | met on the schematic |
| Differential loop phase margin, worst of the six OTAs in the filter | at least 55 | 66.952 | deg | fast_cold | 66.952 | 74.475 | met on the schematic |
| Common-mode feedback loop phase margin, worst of the six OTAs in the filter | at least 55 | 64.054 | deg | fast_cold | 64.054 | 66.223 | met on the schematic |
| Integrated output noise over 3.092 to 5.092 MHz, an estimate from .noise, reported | no limit | 144.35 | uVrms | typical | 131.77 | 181.1 | measured on the schematic (stretch) |
| Centre frequency of the real-number model against the transistors at the same corner | at most 2 | 1.1209 | % | fast_cold | 0.45785 | 1.1209 | met on the schematic |
| Failures of the self-checking logic bench around the model | at most 0 | 0 |  | typical | 0 | 0 | met |
| Outputs left unknown after reset in Icarus | at most 0 | 0 |  | typical | 0 | 0 | met |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 29.958 | ns | typical | 29.958 | 29.958 | met |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 | 0.1168 | ns | typical | 0.1168 | 0.1168 | met |
| Routing violations of the logic after the stock flow | at most 0 | 0 |  | typical | 0 | 0 | met |
| Fifth-order version: passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 |  | dB |  |  |  | not measured |
| Fifth-order version: passband ripple, stretch | at most 0.5 |  | dB |  |  |  | not measured (stretch) |
| Fifth-order version: centre frequency error after calibration, comparator offset included | at most 4 |  | % |  |  |  | not measured |
| Fifth-order version: centre frequency error before calibration, at the reset code 10000, reported | no limit |  | % |  |  |  | not measured (stretch) |
| Fifth-order version: image rejection at -4.092 MHz | at least 30 |  | dB |  |  |  | not measured |
| Fifth-order version: image rejection, stretch | at least 40 |  | dB |  |  |  | not measured (stretch) |
| Fifth-order version: attenuation at 12.276 MHz below the centre | at least 35 |  | dB |  |  |  | not measured |
| Fifth-order version: THD of a 4.092 MHz tone at 600 mV differential peak-to-peak at the IF gain stage's output | at most -40 |  | dBc |  |  |  | not measured |
| Fifth-order version, whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 |  | dB |  |  |  | not measured |
| Fifth-order version, whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 |  | dB |  |  |  | not measured |
| Fifth-order version: calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 |  | us |  |  |  | not measured |
| Fifth-order version with its IF gain stage: supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 |  | mA |  |  |  | not measured |
| Fifth-order version: differential loop phase margin, worst of every OTA, the IF gain stage's included | at least 55 |  | deg |  |  |  | not measured |
| Fifth-order version: common-mode feedback loop phase margin, worst of every OTA, the IF gain stage's included | at least 55 |  | deg |  |  |  | not measured |
| Fifth-order version: integrated output noise over 3.092 to 5.092 MHz at the IF gain stage's output, an estimate from .noise, reported | no limit |  | uVrms |  |  |  | not measured (stretch) |
| Every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.8788 | us | slow_cold | 0.79819 | 1.8788 | met on the schematic |
