# wigglefree-complexfilter

wigglefree-complexfilter is the low-IF channel filter of a GPS L1 receiver in IHP SG13G2 at 1.2 V. It is
a self-calibrating third-order complex band-pass filter centred on 4.092 MHz, built at transistor level
from the kit's devices. Two third-order Chebyshev-I active-RC ladders (0.25 dB ripple, 1.3 MHz ripple
corner), one for I and one for Q, are shifted to 4.092 MHz by cross-coupling resistors, which gives a
2.6 MHz complex passband. Every resistor into a virtual ground carries passive phase-lag compensation of
the OTA's finite gain-bandwidth: it is sized R' = R(1 - 1/(R C A0 w0)) and has a lead capacitor
1/(R' GBW_eff) across it, so the passband does not tilt. After reset a replica RC and a StrongARM latch
time RC against the 16.368 MHz clock, and a successive-approximation search in SystemVerilog sets one
5-bit capacitor code that all six integrators share. stage2 is drawn from the kit's PCells
(layout/stage2.py), passes DRC and LVS, and every figure of the filter below is simulated with its
extraction.

```
 inip,inin ──►┌────────┐   ┌────────┐   ┌────────┐──► outip,outin ──► slicer (StrongARM)
              │ stage1 │◄─►│ stage2 │◄─►│ stage3 │
 inqp,inqn ──►└────────┘   └────────┘   └────────┘──► outqp,outqn ──► slicer (StrongARM)
                   ▲ code[4:0] to six integrator banks and the replica bank
 clk, rst_n ──► cal_ctrl (SV) ──► rep_en, rep_dis, rep_chg, strobe ──► replica RC ──► strongarm ──► cmp
 iref ──► bias tree ──► six OTAs          vcm divider ──► OTA common-mode reference
```

## Results

Figures from `signoff run signoff/complexfilter.toml` on the schematic (no layout is drawn yet), at
the four corners of the locked limits (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V, -20 C;
slow_hot: ss, 1.08 V, 85 C; fast_cold: ff, 1.32 V, -20 C), with ten mismatch seeds for the calibrated
response and four for THD, run by .ci/run in a clean clone with an empty HOME. The worst value over
corners and seeds is given. doc/results/signoff.md is the full table of that run, and
doc/results/runtimes.txt the run time of each bench (50 minutes of wall time on 8 cores, most of it
the whole-circuit runs). The rows of the model, the logic bench and the flow are not built yet.

| Row | Limit | Worst over corners and seeds | Where |
|---|---|---|---|
| Passband ripple, 3.092 to 5.092 MHz, after calibration | at most 1.0 dB (stretch 0.5) | 0.354 dB | slow_hot, seed 8 |
| Centre frequency error after calibration | at most 4 % | 1.28 % | slow_hot, seed 8 |
| Centre frequency error before calibration (code 10000) | reported | 4.3 % (typical) to 22.0 % (slow_hot) | |
| Image rejection at -4.092 MHz | at least 30 dB (stretch 40) | 46.9 dB | fast_cold, seed 1 |
| Attenuation at 12.276 MHz below the centre | at least 35 dB | 47.0 dB | fast_cold, seed 1 |
| THD, 4.092 MHz at 600 mV differential peak-to-peak | at most -40 dBc | -77.5 dBc | slow_hot, seed 1 |
| Whole circuit, image rejection of its own tones | at least 30 dB | 47.3 dB (whole bench, four corners, clock a quarter period later) | slow_cold |
| Calibration time after reset release | at most 10 us | 6.36 us (same runs) | slow_hot |
| Supply current, 1.2 V, 27 C, typical, replica off | at most 3.6 mA | 3.11 mA | typical |
| Differential loop phase margin, worst of six OTAs | at least 55 deg | 73.1 deg | fast_cold |
| Common-mode loop phase margin, worst of six OTAs | at least 55 deg | 58.9 deg | fast_cold |
| Start-up from every output at vdd, settled within 50 mV | at most 3 us (own row) | 1.85 us | slow_cold |
| Output noise over the band, estimate from .noise | reported | 131 to 177 uVrms | |

The filter with its compensation switched off in parts (`make compare`, schematic, calibrated code):

| Corner | Every path | Cross paths only | None |
|---|---|---|---|
| typical, ripple | 0.26 dB | 0.78 dB | 2.12 dB |
| slow_hot, ripple | 0.32 dB | 1.12 dB | 3.03 dB |

![passband with and without compensation](doc/compensation.png)

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages it imports, draws stage2, runs the whole circuit at typical (supply ramp, reset, calibration, tones at +4.092 and -4.092 MHz) and the calibrated response, and draws the plots of doc/ |
| `make test` | the measurement unit tests, then `signoff run` on signoff/complexfilter.toml and signoff/stage2.toml over every corner and mismatch sample |
| `make layout` | draws stage2 from the kit's PCells into build/layout/stage2.gds (`make layout-plot` redraws doc/stage2_layout.png) |
| `make compare` | the calibrated filter with every path compensated, the cross paths only and none, at typical and slow_hot, on the parameterised schematic |
| `make blocks` | block benches outside sign-off (OTA open loop and in place, bank codes, replica ramp, StrongARM offset, co-simulation) at every corner |
| `make crossed` | each block's shortest bench at the crossed corners of the specification's ranges, outside sign-off |

`CORNER=slow_cold make` runs the whole circuit at another corner. Results of `make blocks`, `make compare`
and `make crossed` are written to doc/results/, failures included.

## Requirements

| Tool | Use |
|---|---|
| IHP SG13G2 kit under `PDK_ROOT` (ihp-sg13g2) | device models, standard cells, KLayout PCells and the DRC and LVS decks |
| ngspice 45 with XSPICE d_cosim and Icarus' libvvp (ivlng) | every bench |
| Icarus Verilog 13 (iverilog, vvp) | cal_ctrl, compiled for co-simulation |
| KLayout 0.30 | layout/stage2.py, the drawn stage |
| signoff | the project's sign-off, with Magic and Netgen for the drawn stage's extraction and LVS; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 with numpy, matplotlib, pytest (requirements.txt) | measurement code, bench scripts, plots, tests |

A missing kit, tool or build product stops a bench with an error that names it. `make` and `.ci/run`
install the Python packages of requirements.txt before anything runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, capbank, capfixed, strongarm, slicer, bias and stage2 (the cells that sign-off lists, stage2 drawn), and integrator, leadr, stage1, stage3, filter, replica, calibrator, complexfilter above them |
| layout/ | stage2.py, the drawn stage |
| rtl/ | cal_ctrl.sv (the search) and cal_cosim.sv (its wrapper for d_cosim) |
| benches/ | sign-off benches (calibrated, thd, whole, loops, noise, startup, stage) and block benches in benches/blocks/ |
| tools/ | measurement code (measure.py) and the run-time table of a sign-off run |
| tests/ | measurement tests, their cases, and planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design, design review, design failures, plots and recorded results |

## Open items

Every figure not yet met and every part not yet built stands in signoff/pending, which CI prints: the
real-number model, the logic bench and reset test, the OpenROAD flow of cal_ctrl, the fifth-order
version, the two planted faults that come with the model and the logic, the datasheet, and the rows of
these parts. Until every such row is gone, `signoff run signoff/complexfilter.toml` ends with SIGNOFF
OPEN at best, which is not a sign-off. `signoff run signoff/stage2.toml`, the drawn stage's own
configuration, ends with SIGNOFF PASS.
