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
(layout/stage2.py), passes DRC and LVS, and the sign-off run simulates its extraction in every row of
the filter. A real-number SystemVerilog model of the filter and its calibration takes its parameters
from the block benches at each corner and agrees with the transistors, and cal_ctrl goes through the
kit's stock OpenROAD flow.

A fifth-order version follows the same design: two fifth-order ladders of the same ripple and corner with
ten integrators on the same bank, replica and search, and an IF gain stage of 12 dB on each path, within
the same 3.6 mA. It has an OTA of its own, ota5 (0.25 mA), whose gain-bandwidth follows the rppd and
cap_cmim of the lead capacitors over the corners, and is simulated on its schematic.

| Document | Contents |
|---|---|
| [doc/datasheet.rst](doc/datasheet.rst) | the IP's datasheet: pins, operating conditions, electrical characteristics, calibration, model, plots |
| [doc/design.rst](doc/design.rst) | the design: filter, compensation, calibration, blocks, drawn stage, model, logic and flow |
| [doc/design_review.rst](doc/design_review.rst) | faults found in the plan, their fixes and the runs that cover them |
| [doc/failures.rst](doc/failures.rst) | design failures met while building, with cause and fix |
| doc/results/ | recorded results of sign-off and of the make targets |

```
 inip,inin ──►┌────────┐   ┌────────┐   ┌────────┐──► outip,outin ──► slicer (StrongARM)
              │ stage1 │◄─►│ stage2 │◄─►│ stage3 │
 inqp,inqn ──►└────────┘   └────────┘   └────────┘──► outqp,outqn ──► slicer (StrongARM)
                   ▲ code[4:0] to six integrator banks and the replica bank
 clk, rst_n ──► cal_ctrl (SV) ──► rep_en, rep_dis, rep_chg, strobe ──► replica RC ──► strongarm ──► cmp
 iref ──► bias tree ──► six OTAs          vcm divider ──► OTA common-mode reference
```

## Results

The figures come from `signoff run signoff/complexfilter.toml` in .ci/run's clean-clone run of commit
7c79f64, at the four corners of the locked limits (typical: tt, 1.2 V, 27 C; slow_cold: ss, 1.08 V,
-20 C; slow_hot: ss, 1.08 V, 85 C; fast_cold: ff, 1.32 V, -20 C) with ten mismatch seeds for the
calibrated response and four for THD. stage2 is drawn and its extraction (capacitance only) is in every
row of the third-order filter. The other cells are schematics with estimated wire loads, and every OTA
takes its bias from the cascoded mirrors of the bias tree. The run ended SIGNOFF OPEN on the filter's
configuration, whose one failing row, the fifth-order ripple at fast transistors and 85 C, stands in
signoff/pending (Open items), and SIGNOFF PASS on the stage's. doc/results/signoff.md is its table, with
the calibrated figures of every seed, and doc/results/runtimes.txt its run time (217.7 CPU minutes, 29.9
minutes on 8 cores).

The worst value over corners and seeds is given, with where it falls.

| Row | Limit | Extracted stage2 |
|---|---|---|
| Passband ripple, 3.092 to 5.092 MHz, after calibration | at most 1.0 dB (stretch 0.5) | 0.409 dB, slow_hot seed 2 |
| Centre frequency error after calibration | at most 4 % | 1.18 %, typical seed 8 |
| Centre frequency error before calibration (code 10000) | reported | 2.6 to 20.8 % |
| Image rejection at -4.092 MHz | at least 30 dB (stretch 40) | 46.83 dB, slow_cold seed 3 |
| Attenuation at 12.276 MHz below the centre | at least 35 dB | 47.09 dB, fast_cold seed 7 |
| THD, 4.092 MHz at 600 mV differential peak-to-peak | at most -40 dBc | -77.8 dBc, slow_hot seed 3 |
| Passband gain at 4.092 MHz, design 0 dB | -1 to +1 dB (own row) | -0.34 dB, slow_cold seed 9 (-0.34 to -0.10 dB) |
| Whole circuit at typical, image rejection of its own tones | at least 30 dB | 47.21 dB |
| Whole circuit at every corner | at least 30 dB | 46.88 dB, slow_cold |
| Calibration time after reset release | at most 10 us | 6.41 us |
| Supply current, 1.2 V, 27 C, typical, replica off | at most 3.6 mA | 2.836 mA |
| Differential loop phase margin, worst of six OTAs | at least 55 deg | 65.8 deg, fast_cold |
| Common-mode loop phase margin, worst of six OTAs | at least 55 deg | 62.9 deg, fast_cold |
| Start-up from every output at vdd, settled within 50 mV | at most 3 us (own row) | 1.89 us, slow_cold |
| Output noise over the band, estimate from .noise at the code found | reported | 127 to 166 uVrms |
| Input-referred noise density at 4.092 MHz, estimate from .noise | reported | 93 to 122 nV/rtHz |

The supply current fell from 3.102 mA (clean-clone run of 992abe4) when the bias mirrors were cascoded,
since each OTA had run 4 to 16 % above its design current. doc/results/schematic.md keeps a reference
run with stage2 as its parameterised schematic, made at commit e09e91a before that repair, beside which
the extraction cost at most 5.3 degrees of differential margin, 0.5 dB of THD and 0.2 dB of
attenuation.

The fifth-order version with its IF gain stage, from the same run, on its schematic with estimated wire
loads (four mismatch seeds for the calibrated response and two for THD, where the locked rows take
them). Its outputs are the IF stage's, with 12 dB of passband gain.

| Row | Limit | Schematic |
|---|---|---|
| Passband ripple, 3.092 to 5.092 MHz, after calibration | at most 1.0 dB (stretch 0.5) | 0.659 dB, slow_cold seed 3; the stretch is missed at slow_cold and slow_hot |
| Passband ripple at fast transistors, bcs passives, 1.08 V, 85 C (own row) | at most 1.0 dB | 1.191 dB, seed 4: fails, in signoff/pending |
| Centre frequency error after calibration | at most 4 % | 1.34 %, slow_cold seed 3 |
| Centre frequency error before calibration (code 10000) | reported | 2.8 to 20.6 % |
| Image rejection at -4.092 MHz | at least 30 dB (stretch 40) | 59.04 dB, fast_cold seed 1 |
| Attenuation at 12.276 MHz below the centre | at least 35 dB | 90.08 dB, fast_cold seed 3 |
| THD, 4.092 MHz at 600 mV differential peak-to-peak at the IF stage's output | at most -40 dBc | -60.3 dBc, slow_hot seed 2 |
| Passband gain at 4.092 MHz, design 12 dB | 11 to 13 dB (own row) | 11.39 dB, slow_cold seed 3 (11.39 to 12.10 dB) |
| Whole circuit at typical, image rejection of its own tones | at least 30 dB | 55.49 dB |
| Whole circuit at every corner | at least 30 dB | 53.88 dB, slow_hot |
| Calibration time after reset release | at most 10 us | 6.41 us |
| Supply current, 1.2 V, 27 C, typical, replica off | at most 3.6 mA | 3.082 mA |
| Differential loop phase margin, worst of twelve OTAs (IF stage included) | at least 55 deg | 64.8 deg, fast_cold |
| Common-mode loop phase margin, worst of twelve OTAs | at least 55 deg | 63.8 deg, slow_cold |
| Differential loop phase margin at fast transistors, bcs passives, 85 C, 1.08 and 1.32 V (own row) | at least 55 deg | 64.6 deg, 1.32 V |
| Common-mode loop phase margin there, codes 0 and 31 (own row) | at least 55 deg | 59.9 deg, 1.08 V |
| Start-up from every output at vdd, settled within 50 mV | at most 3 us (own row) | 1.45 us, slow_cold |
| Output noise over the band at the IF stage's output, estimate from .noise | reported | 1209 to 1616 uVrms |
| Input-referred noise density at 4.092 MHz, estimate from .noise | reported | 219 to 285 nV/rtHz |

![passbands and image responses of both versions](doc/passband_orders.png)

Two properties of ota5 set the fifth-order ripple: its gain-bandwidth over the corner frequency of the lead
capacitors, and its open-loop gain, whose phase lead falls as 1/f and is cancelled by no lead capacitor.
The phasor model of both ladders (`make phasor`, doc/results/phasor.txt, a model, not a circuit simulation)
gives the fifth-order ladder 0.34 dB at its design point and 1.0 dB with the OTA's gain-bandwidth at 0.8 of
the value its lead capacitors are sized for. ota5 keeps that ratio within 0.953 to 1.120 and its open-loop
gain within 50.6 to 56.1 dB over the corners (`make blocks`), for which the model gives 0.37 to 0.67 dB at
a fixed 52 dB. At fast transistors with bcs passives, 1.08 V and 85 C the ratio falls to 0.91 and the gain
to 49.3 dB (`make crossed`), and the fifth-order ripple there is 1.12 to 1.19 dB over the four seeds,
against the 1.0 dB limit (row ripple5_fast_hot_low, in signoff/pending; doc/failures.rst).

The model, logic and flow rows, from the same run:

| Row | Limit | Figure |
|---|---|---|
| Model's centre against the transistors' at the same corner and code | at most 2 % | 1.11 %, fast_cold (0.46 to 1.11 %, model above the transistors) |
| Failures of the logic bench around the model | 0 | 0 of 458 cases, with the control sequence checked over 2435 trials |
| cal_ctrl outputs unknown after reset, clock running and stopped | 0 | 0 |
| Setup slack of routed cal_ctrl, slow and fast corners, 5 % derate | at least 0 ns | 29.96 ns, slow |
| Hold slack of routed cal_ctrl | at least 0 ns | 0.117 ns, fast |
| Routing violations of cal_ctrl | 0 | 0 |

`make model-sweep` runs the model over every code and a thousand seeds at each corner, each drawing a comparator offset and the replica-to-filter and divider ratio errors
(doc/results/model_sweep.txt and doc/model_sweep.png, figures of the model).

The drawn stage's own configuration (`signoff run signoff/stage2.toml`, same CI run): DRC 0 errors, LVS
match, worst loop phase margin of its two OTAs at codes 0 and 31 on the extraction 61.3 degrees at
fast_cold (at least 55), 1.0518e5 um2, SIGNOFF PASS. At the four crossed corners of the
specification's ranges (`make crossed`, doc/results/crossed.txt: nominal models, one run each, stage2
extracted in the calibrated and start-up benches) every row that was run is met; the ripple at fast
transistors, 1.08 V, 85 C and bcs passives reads 0.69 dB, outside the 0.5 dB stretch only. The OTA's
open-loop gain budget of 55 dB is missed at every crossing (44.8 to 54.3 dB) and at the locked corners
(50.2 to 54.4 dB) without a row failing, and ota5's at three crossings (49.3 to 54.7 dB) and three corners
(50.6 to 54.0 dB) (doc/design.rst).

![stage2 layout](doc/stage2_layout.png)

The filter with its compensation switched off in parts (`make compare`, doc/results/compare.txt: every
stage as its parameterised schematic, nominal models, the code from the calibration transient):

| Corner | Every path | Cross paths only | None |
|---|---|---|---|
| typical, ripple | 0.27 dB | 0.90 dB | 2.33 dB |
| slow_hot, ripple | 0.39 dB | 1.22 dB | 3.21 dB |

![passband with and without compensation](doc/compensation.png)

## Use

| Command | What it does |
|---|---|
| `make` | installs the Python packages it imports, draws stage2, runs the whole circuit at typical (supply ramp, reset, calibration, tones at +4.092 and -4.092 MHz) and the calibrated response, and draws the plots of doc/ |
| `make test` | the measurement unit tests, then `signoff run` on signoff/complexfilter.toml and signoff/stage2.toml over every corner and mismatch sample |
| `make layout` | draws stage2 from the kit's PCells into build/layout/stage2.gds (`make layout-plot` redraws doc/stage2_layout.png) |
| `make compare` | the calibrated filter with every path compensated, the cross paths only and none, at typical and slow_hot, on the parameterised schematic |
| `make blocks` | block benches outside sign-off (OTA and ota5 open loop and in place, bank codes, replica ramp, StrongARM offset, co-simulation) and the calibrated filter with the codes beside the best one (calibrated_search), at every corner |
| `make crossed` | each block's shortest bench at the crossed corners of the specification's ranges, outside sign-off |
| `make whole5`, `make calibrated5` | the fifth-order version's whole circuit and calibrated response at one corner (`CORNER=`) |
| `make phasor` | the phasor model of both ladders over the OTA's gain-bandwidth, into doc/results/phasor.txt |
| `make model` | the real-number model against the transistors at one corner (`CORNER=`), with its parameters from the OTA, replica and StrongARM benches |
| `make model-sweep` | the model's code sweep and calibration over a thousand seeds at every corner, into doc/results/model_sweep.txt and doc/model_sweep.png |
| `make logic` | the search bench and the reset test of cal_ctrl in Icarus |
| `make logic-slips` | four slips of cal_ctrl, each a patch on a copy, under the logic bench, into doc/results/logic_slips.txt |
| `make characterise` | the datasheet's characterisation runs (noise density, input impedance, input common-mode range, group delay, output offset, the centre's drift at a held code, digital pin levels) into doc/results/characterisation.txt |
| `make flow` | cal_ctrl through the stock OpenROAD flow on sg13g2_stdcell into build/flow, with its slacks at the slow and fast corners and its routing violations (`make flow-plot` redraws doc/cal_ctrl_routed.png) |

`CORNER=slow_cold make` runs the whole circuit at another corner. Results of `make blocks`, `make compare`
and `make crossed` are written to doc/results/, failures included.

## Requirements

| Tool | Use |
|---|---|
| IHP SG13G2 kit under `PDK_ROOT` (ihp-sg13g2) | device models, standard cells, KLayout PCells and the DRC and LVS decks |
| ngspice 45 with XSPICE d_cosim and Icarus' libvvp (ivlng) | every bench |
| Icarus Verilog 13 (iverilog, vvp) | cal_ctrl, compiled for co-simulation |
| KLayout 0.30 | layout/stage2.py, the drawn stage, and the picture of routed cal_ctrl |
| OpenROAD, OpenSTA (sta) and Yosys with read_slang, OpenROAD-flow-scripts under `FLOW_HOME` | flow/run.sh, cal_ctrl's stock flow on the ihp-sg13g2 platform; the flow's make lvs fails as installed and is not run |
| signoff | the project's sign-off, with Magic and Netgen for the drawn stage's extraction and LVS; its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3.11 with numpy, matplotlib, pytest (requirements.txt) | measurement code, bench scripts, plots, tests |

A missing kit, tool or build product stops a bench with an error that names it. `make` and `.ci/run`
install the Python packages of requirements.txt before anything runs.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: ota, capbank, capfixed, strongarm, slicer, bias, stage2, ota5 and bias5 (the cells that sign-off lists, stage2 drawn), and integrator, leadr, stage1, stage3, filter, replica, calibrator, complexfilter above them; the fifth-order version's levels are leadr5, integrator5, stage5first, stage5middle, stage5last, ifstage, filter5 and complexfilter5 |
| layout/ | stage2.py, the drawn stage |
| rtl/ | cal_ctrl.sv (the search) and cal_cosim.sv (its wrapper for d_cosim) |
| model/ | the real-number model: filter.sv, replica.sv, calibration.sv (rtl/cal_ctrl.sv around the replica) and complexfilter.sv, which joins them; phasor.py, the phasor model of both ladders |
| flow/ | the OpenROAD flow of cal_ctrl: config.mk, constraint.sdc, run.sh and its hooks |
| benches/ | sign-off benches (calibrated, thd, whole, loops, noise, startup, stage, model in benches/model/, logic in benches/logic/; calibrated.py, thd.py, loops.py and noise.py with --order 5, whole5.sp and startup5.sp for the fifth-order version) and block benches in benches/blocks/ |
| tools/ | measurement code (measure.py) and the run-time table of a sign-off run |
| tests/ | measurement and loop-margin tests, their cases, and planted faults in tests/faults/ |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | design, design review, design failures, plots and recorded results |

## Open items

Every row of the specification is built and met at the locked corners. One row of the project's own is
not: ripple5_fast_hot_low, the fifth-order ripple at fast transistors with bcs passives, 1.08 V and 85 C,
reads 1.12 to 1.19 dB against 1.0 dB. It stands in signoff/pending with that figure, so
`signoff run signoff/complexfilter.toml` ends with SIGNOFF OPEN, and `signoff run signoff/stage2.toml`
with SIGNOFF PASS. signoff/pending, which CI prints, also holds the five configurations of the hard macro
whose locked limits are copied but not built yet (stage1, stage3, the calibrator, the bias tree and the
macro), and the drawn stage2's missing pin shapes, narrow rails and antenna violations. Stretch rows gate
nothing and are printed as they fall: the fifth-order version misses the 0.5 dB ripple stretch at
slow_cold and slow_hot (0.58 to 0.64 dB). The fifth-order version is not drawn, so its figures are
schematic ones. The drawn stage2 still has its ports as labels inside the cell, narrow rails and antenna
ratios of 230 to 255 on b0 and b1 against the kit's 200 (doc/design_review.rst, finding 26).
