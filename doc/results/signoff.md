# Sign-off table

Written by `signoff run signoff/complexfilter.toml` (build/signoff/complexfilter/spec/table.md) in a clean clone of the commit that added the 150 fF common-mode sense lead, run by .ci/run with an empty HOME, on the schematic. The two whole-circuit rows that read "not measured" lost their slow_cold run to a timestep too small in ngspice, with the bench clock that started at 1.5 us; the bench now starts it a quarter period later, and README.md gives the four-corner figures of that bench.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.35399 | dB | slow_hot sample 8 | 0.24284 | 0.35399 | met on the schematic |
| Passband ripple, stretch | at most 0.5 | 0.35399 | dB | slow_hot sample 8 | 0.24284 | 0.35399 | met on the schematic (stretch) |
| Centre frequency error after calibration, comparator offset included | at most 4 | 1.2757 | % | slow_hot sample 8 | 0.0012735 | 1.2757 | met on the schematic |
| Centre frequency error before calibration, at the reset code 10000, reported | no limit | 4.3184 | % | typical sample 1 | 4.3184 | 22.039 | measured on the schematic (stretch) |
| Image rejection at -4.092 MHz | at least 30 | 46.887 | dB | fast_cold sample 1 | 46.887 | 47.618 | met on the schematic |
| Image rejection, stretch | at least 40 | 46.887 | dB | fast_cold sample 1 | 46.887 | 47.618 | met on the schematic (stretch) |
| Attenuation at 12.276 MHz below the centre | at least 35 | 46.977 | dB | fast_cold sample 1 | 46.977 | 47.802 | met on the schematic |
| THD of a 4.092 MHz tone at 600 mV differential peak-to-peak output | at most -40 | -77.457 | dBc | slow_hot sample 1 | -95.07 | -77.457 | met on the schematic |
| Whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 47.339 | dB | typical | 47.339 | 47.339 | met on the schematic |
| Whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 |  | dB |  |  |  | not measured |
| Calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 |  | us |  |  |  | not measured |
| Supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 3.1127 | mA | typical | 3.1127 | 3.1127 | met on the schematic |
| Differential loop phase margin, worst of the six OTAs in the filter | at least 55 | 73.098 | deg | fast_cold | 73.098 | 80.73 | met on the schematic |
| Common-mode feedback loop phase margin, worst of the six OTAs in the filter | at least 55 | 58.942 | deg | fast_cold | 58.942 | 62.847 | met on the schematic |
| Integrated output noise over 3.092 to 5.092 MHz, an estimate from .noise, reported | no limit | 142.82 | uVrms | typical | 131.1 | 177.09 | measured on the schematic (stretch) |
| Centre frequency of the real-number model against the transistors at the same corner | at most 2 |  | % |  |  |  | not measured |
| Failures of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| Outputs left unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the routed logic at the slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| Routing violations of the logic after the stock flow | at most 0 |  |  |  |  |  | not measured |
| Every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.8505 | us | slow_cold | 0.79526 | 1.8505 | met on the schematic |
