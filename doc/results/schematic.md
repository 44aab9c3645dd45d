# Schematic reference

Written by `signoff sim signoff/complexfilter.toml calibrated thd whole loops noise startup --corner typical,slow_cold,slow_hot,fast_cold` with the locked samples, in a copy of the project at commit e09e91a in which stage2 is its parameterised schematic (the subcircuit of benches/stage2_param.inc at lead = 1 and cross = 1, sized for GBW_eff = 190 MHz and C_nom, with the estimated wire loads of stage1 and stage3), stage2 is not a drawn cell, and the benches' check for the extraction is removed. It is the filter as designed before stage2 was drawn, with the cells, slicer loads and replica trim of the drawn version. The run took 63.5 CPU minutes. Because --corner replaced every row's own corners, the two rows judged at typical alone (supply current and the whole circuit at typical) also ran at the other corners; at typical they read 3.102 mA and 47.20 dB.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Passband ripple over 3.092 to 5.092 MHz after calibration | at most 1 | 0.37064 | dB | slow_hot sample 5 | 0.24465 | 0.37064 | met on the schematic |
| Passband ripple, stretch | at most 0.5 | 0.37064 | dB | slow_hot sample 5 | 0.24465 | 0.37064 | met on the schematic (stretch) |
| Centre frequency error after calibration, comparator offset included | at most 4 | 1.891 | % | typical sample 8 | 0.026368 | 1.891 | met on the schematic |
| Centre frequency error before calibration, at the reset code 10000, reported | no limit | 3.2931 | % | typical sample 1 | 3.1078 | 21.043 | measured on the schematic (stretch) |
| Image rejection at -4.092 MHz | at least 30 | 46.81 | dB | fast_cold sample 6 | 46.81 | 47.681 | met on the schematic |
| Image rejection, stretch | at least 40 | 46.81 | dB | fast_cold sample 6 | 46.81 | 47.681 | met on the schematic (stretch) |
| Attenuation at 12.276 MHz below the centre | at least 35 | 47.183 | dB | fast_cold sample 1 | 47.183 | 47.99 | met on the schematic |
| THD of a 4.092 MHz tone at 600 mV differential peak-to-peak output | at most -40 | -79.325 | dBc | slow_hot sample 4 | -93.534 | -79.325 | met on the schematic |
| Whole circuit at typical: after its own calibration, a quadrature tone at +4.092 MHz passes and its image at -4.092 MHz is rejected | at least 30 | 46.971 | dB | slow_cold | 46.971 | 47.738 | met on the schematic |
| Whole circuit at every corner: calibration, then image rejection of a quadrature tone | at least 30 | 46.971 | dB | slow_cold | 46.971 | 47.738 | met on the schematic |
| Calibration done after reset release, 16.368 MHz clock, whole circuit | at most 10 | 6.4067 | us | typical | 6.4067 | 6.4067 | met on the schematic |
| Supply current at 1.2 V, 27 C, typical, replica off | at most 3.6 | 3.3188 | mA | fast_cold | 2.8855 | 3.3188 | met on the schematic |
| Differential loop phase margin, worst of the six OTAs in the filter | at least 55 | 72.26 | deg | fast_cold | 72.26 | 79.009 | met on the schematic |
| Common-mode feedback loop phase margin, worst of the six OTAs in the filter | at least 55 | 64.479 | deg | fast_cold | 64.479 | 66.945 | met on the schematic |
| Integrated output noise over 3.092 to 5.092 MHz, an estimate from .noise, reported | no limit | 142.94 | uVrms | typical | 130.96 | 177 | measured on the schematic (stretch) |
| Every OTA output within 50 mV of vcm after starting with all outputs and virtual grounds at vdd | at most 3 | 1.8406 | us | slow_cold | 0.78988 | 1.8406 | met on the schematic |
