wigglefree-complexfilter datasheet
==================================

wigglefree-complexfilter is the low-IF channel filter of a GPS L1 receiver in IHP SG13G2 at 1.2 V: a
self-calibrating third-order complex band-pass filter centred on 4.092 MHz with a 2.6 MHz passband. Two
third-order Chebyshev-I active-RC ladders, one for I and one for Q, are shifted to 4.092 MHz by
cross-coupling resistors. Every resistor into a virtual ground carries phase-lag compensation of the OTA's
finite gain-bandwidth, so the passband does not tilt. After reset a replica RC and a StrongARM latch time
RC against the 16.368 MHz clock, and a successive-approximation search (cal_ctrl, SystemVerilog) sets one
5-bit capacitor code for all six integrators. The IP is delivered as SPICE subcircuits on the kit's
devices, with stage2 drawn, the synthesisable cal_ctrl, and a real-number SystemVerilog model. A
fifth-order version with an IF gain stage of 12 dB (complexfilter5) follows the same design and has the
same pins.

.. code-block:: text

    inip,inin ──►┌────────┐   ┌────────┐   ┌────────┐──► outip,outin
                 │ stage1 │◄─►│ stage2 │◄─►│ stage3 │
    inqp,inqn ──►└────────┘   └────────┘   └────────┘──► outqp,outqn
                      ▲ code[4:0] to six integrator banks and the replica bank
    clk, rst_n ──► cal_ctrl ──► rep_en, rep_dis, rep_chg, strobe ──► replica RC ──► StrongARM ──► cmp
    iref ──► bias tree ──► six OTAs          vcm divider ──► OTA common-mode reference

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - inip, inin, inqp, inqn
     - analog input
     - differential I and Q, common mode 0.29 vdd (0.35 V at 1.2 V); I leads Q by 90 degrees in the passband
   * - outip, outin, outqp, outqn
     - analog output
     - filtered I and Q, common mode 0.29 vdd
   * - iref
     - analog input
     - 10 uA reference current driven into the pin and sunk by the bias tree's cascoded NMOS diode; the
       pin sits at 0.57 to 0.70 V
   * - clk
     - input
     - 16.368 MHz calibration clock
   * - rst_n
     - input
     - active-low reset, asynchronous assertion; calibration starts at its release, which must be
       synchronous to clk (the flow times it as an input with 10 ns of delay)
   * - code[4:0]
     - output
     - calibrated capacitor code, held until the next reset
   * - done
     - output
     - high once the code is held and the replica is off

The analog macro (cells/complexfilter.spice) takes the logic's outputs on c0 to c4, en, dis, chg and stb
and returns the latch's decision on cmp. Each logic output drives a kit buffer inside the macro
(sg13g2_buf_4 on each code bit, sg13g2_buf_2 on the replica controls and the strobe).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - supply
     - 1.08 to 1.32 V
   * - temperature
     - -20 to 85 C
   * - process corners signed off
     - typical (tt, 1.2 V, 27 C, typical passives), slow_cold (ss, 1.08 V, -20 C, wcs passives),
       slow_hot (ss, 1.08 V, 85 C, wcs passives), fast_cold (ff, 1.32 V, -20 C, bcs passives)
   * - source
     - 1 kOhm per leg (2 kOhm differential), counted in the first input resistor
   * - load
     - one StrongARM input on each output, with its wiring
   * - output level for THD
     - 600 mV differential peak-to-peak
   * - clock
     - 16.368 MHz; without a clock the code stays at 10000 and the filter works uncalibrated
   * - reference current
     - 10 uA, constant over the corners

Analog interface
----------------

The figures come from ``make characterise`` (doc/results/characterisation.txt, run at commit 2bbfa80),
with stage2 extracted and the other cells as schematics, at the code that calibration finds at each
corner, unless a row names another run.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
     - Conditions
   * - input impedance of each leg, 3.092 to 5.092 MHz
     - 33.2 to 41.5 kOhm, phase -0.4 to -1.2 deg
     - lowest at fast_cold; the four legs agree within 0.3 %
   * - input common-mode range
     - 0 V to vdd
     - gain at 4.092 MHz within 0.09 dB of its value at vcm, every corner, without mismatch
   * - output common mode
     - 0.29 vdd, within 5.7 mV of vcm
     - ten mismatch samples, typical
   * - differential output offset
     - 6.5 mV worst, sigma 2.8 mV
     - ten mismatch samples, typical, inputs at vcm
   * - output load assumed
     - one StrongARM input per leg (9 fF with its clock low, 35 to 40 fF while deciding) and 40 fF of
       wiring
     -
   * - passband gain at 4.092 MHz
     - -0.10 to -0.34 dB (own row passband_gain, -1 to +1 dB)
     - every corner and seed, CI run of commit 24070dd
   * - group delay of H(+f) at 4.092 MHz
     - 228 to 232 ns
     - every corner
   * - group delay variation, 3.092 to 5.092 MHz
     - 62 to 80 ns
     - largest at slow_hot
   * - input-referred noise density at 4.092 MHz, estimate from .noise
     - 93 to 122 nV/rtHz
     - the 1 kOhm source legs included; largest at slow_hot
   * - centre drift at a held code
     - -191 ppm/K
     - calibrated at typical, 27 C (code 14), then -20 C: +1.26 %, 27 C: +0.53 %, 85 C: -0.76 %
   * - centre after a cold calibration run hot
     - -2.49 %
     - calibrated at slow_cold (code 4), then run at slow_hot with the code held

The code is held from one reset to the next, so a receiver that warms by 100 K after calibrating loses
about 2 % of the 4 % centre budget. A reset at the operating temperature recalibrates.

Digital pins
------------

The digital pins are CMOS levels of the kit's standard cells on vdd. The figures come from a DC sweep of
those cells at the four corners (``make characterise``, pins, schematic).

.. list-table::
   :header-rows: 1

   * - Pin
     - Cell
     - Level
   * - clk
     - sg13g2_buf_2, the routed cal_ctrl's clock root
     - switches at 0.54 to 0.67 V (0.50 to 0.51 vdd)
   * - rst_n
     - sg13g2_buf_1, the routed cal_ctrl's input buffer
     - switches at 0.54 to 0.67 V
   * - code[4:0]
     - sg13g2_buf_4
     - within 26 mV of the rails at 10 uA; within 10 % of vdd up to 0.16 to 0.42 mA sourced and 0.26 to
       0.61 mA sunk, so a 10 pF load sees edges of at most 17 to 55 ns
   * - done
     - sg13g2_buf_1, the routed cal_ctrl's output buffer
     - within 25 mV of the rails at 10 uA; within 10 % of vdd up to 40 to 104 uA sourced and 65 to 153 uA
       sunk, so a 10 pF load sees edges of at most 69 to 218 ns

Power-up and power-down
-----------------------

The whole-circuit bench follows this sequence at every corner (``signoff run``, whole).

.. list-table::
   :header-rows: 1

   * - Step
     - Time
     - Condition
   * - vdd rises from 0 with iref applied and rst_n low
     - 0 to 1 us
     - the OTAs and vcm settle within 3 us from any state (start-up row, 1.89 us worst, at slow_cold)
   * - clk starts
     - 1.5 us
     - 16.368 MHz
   * - rst_n released, synchronous to clk
     - 2 us
     - the code is 10000 until done, and the filter works uncalibrated
   * - done rises, code held, replica off
     - 6.41 us after release
     - 105 clock cycles at every corner

This revision has no power-down input. The IP draws its supply current while vdd is applied. Removing
vdd loses the code, and the next power-up repeats the sequence above with a reset.

Electrical characteristics
--------------------------

Every row holds at the four corners, with ten mismatch seeds for the calibrated response and four for
THD. Figures marked extracted come from ``signoff run signoff/complexfilter.toml`` in the clean-clone CI
run of commit 24070dd, with stage2's extraction (capacitance only) in every filter row and the other cells as
schematics with estimated wire loads. Worst is the value nearest the limit over corners and seeds.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - passband ripple, 3.092 to 5.092 MHz, after calibration
     - at most 1.0 dB (0.5 stretch)
     - 0.409 dB
     - slow_hot, seed 2
     - extracted
   * - centre frequency error after calibration, comparator offset included
     - at most 4 %
     - 1.18 %
     - typical, seed 8
     - extracted
   * - centre frequency error before calibration (code 10000)
     - reported
     - 2.6 to 20.8 %
     - over the corners
     - extracted
   * - image rejection at -4.092 MHz
     - at least 30 dB (40 stretch)
     - 46.83 dB
     - slow_cold, seed 3
     - extracted
   * - attenuation at 12.276 MHz below the centre
     - at least 35 dB
     - 47.09 dB
     - fast_cold, seed 7
     - extracted
   * - THD, 4.092 MHz tone at 600 mV differential peak-to-peak
     - at most -40 dBc
     - -77.8 dBc
     - slow_hot, seed 3
     - extracted
   * - passband gain at 4.092 MHz, design 0 dB
     - -1 to +1 dB (own row)
     - -0.34 dB (-0.34 to -0.10 dB)
     - slow_cold, seed 9
     - extracted
   * - whole circuit: image rejection of its own tones after its own calibration
     - at least 30 dB
     - 46.88 dB (47.21 dB at typical)
     - slow_cold
     - extracted
   * - calibration done after reset release
     - at most 10 us
     - 6.41 us
     - every corner
     - extracted
   * - supply current, 1.2 V, 27 C, typical, replica off
     - at most 3.6 mA
     - 2.836 mA
     - typical
     - extracted
   * - differential loop phase margin, worst of six OTAs, codes 0 and 31
     - at least 55 deg
     - 65.8 deg
     - fast_cold
     - extracted
   * - common-mode loop phase margin, worst of six OTAs
     - at least 55 deg
     - 62.9 deg
     - fast_cold
     - extracted
   * - start-up from every output and virtual ground at vdd, within 50 mV of vcm
     - at most 3 us
     - 1.89 us
     - slow_cold
     - extracted
   * - output noise over the band at the code found, an estimate from .noise
     - reported
     - 127 to 166 uVrms
     - over the corners
     - extracted
   * - input-referred noise density at 4.092 MHz, an estimate from .noise
     - reported
     - 93 to 122 nV/rtHz
     - over the corners
     - extracted
   * - drawn stage2: worst loop phase margin of its OTAs on its extraction
     - at least 55 deg
     - 61.3 deg
     - fast_cold
     - extracted (signoff/stage2.toml)
   * - drawn stage2: DRC errors, LVS
     - 0, match
     - 0, match
     -
     - layout
   * - model centre against the transistors at the same corner
     - at most 2 %
     - 1.11 %
     - fast_cold
     - model and extracted
   * - failures of the logic bench around the model
     - 0
     - 0
     - 458 cases, 2435 trials of the control sequence
     - RTL
   * - outputs unknown after reset
     - 0
     - 0
     - clock running and stopped
     - RTL
   * - setup slack of the routed logic, slow and fast, 5 % derate
     - at least 0 ns
     - 29.96 ns
     - slow
     - routed netlist
   * - hold slack of the routed logic
     - at least 0 ns
     - 0.117 ns
     - fast
     - routed netlist
   * - routing violations
     - 0
     - 0
     -
     - routed layout

Fifth-order version
-------------------

complexfilter5 (cells/complexfilter5.spice) has the pins and the operating conditions of the third-order
filter. Each path is a fifth-order 0.25 dB Chebyshev-I ladder with the same 1.3 MHz ripple corner, shifted
to 4.092 MHz, followed by an IF gain stage, so the outputs carry 12 dB of passband gain. Ten integrators on
the same bank share the calibrated code. Its twelve OTAs are ota5 (0.25 mA each). The figures below come
from the CI run of commit 7c79f64, on the version's schematic with estimated wire loads, with four
mismatch seeds for the calibrated response and two for THD.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Limit
     - Worst
     - Where
     - Source
   * - passband ripple, 3.092 to 5.092 MHz, after calibration
     - at most 1.0 dB (0.5 stretch)
     - 0.659 dB (0.41 to 0.44 dB at typical)
     - slow_cold, seed 3
     - schematic
   * - passband ripple at fast transistors with bcs passives, 1.08 V and 85 C (own row)
     - at most 1.0 dB
     - 1.191 dB, fails
     - seed 4
     - schematic
   * - centre frequency error after calibration, comparator offset included
     - at most 4 %
     - 1.34 %
     - slow_cold, seed 3
     - schematic
   * - centre frequency error before calibration (code 10000)
     - reported
     - 2.8 to 20.6 %
     - over the corners
     - schematic
   * - image rejection at -4.092 MHz
     - at least 30 dB (40 stretch)
     - 59.04 dB
     - fast_cold, seed 1
     - schematic
   * - attenuation at 12.276 MHz below the centre
     - at least 35 dB
     - 90.08 dB
     - fast_cold, seed 3
     - schematic
   * - THD, 4.092 MHz tone at 600 mV differential peak-to-peak at the IF stage's output
     - at most -40 dBc
     - -60.3 dBc
     - slow_hot, seed 2
     - schematic
   * - passband gain at 4.092 MHz, design 12 dB
     - 11 to 13 dB (own row)
     - 11.39 dB (11.39 to 12.10 dB)
     - slow_cold, seed 3
     - schematic
   * - whole circuit: image rejection of its own tones after its own calibration
     - at least 30 dB
     - 53.88 dB (55.49 dB at typical)
     - slow_hot
     - schematic
   * - calibration done after reset release
     - at most 10 us
     - 6.41 us
     - every corner
     - schematic
   * - supply current, 1.2 V, 27 C, typical, replica off
     - at most 3.6 mA
     - 3.082 mA
     - typical
     - schematic
   * - differential loop phase margin, worst of twelve OTAs, IF stage included
     - at least 55 deg
     - 64.8 deg
     - fast_cold
     - schematic
   * - common-mode loop phase margin, worst of twelve OTAs, codes 0 and 31
     - at least 55 deg
     - 63.8 deg
     - slow_cold
     - schematic
   * - differential loop phase margin at fast transistors with bcs passives, 85 C, 1.08 and 1.32 V (own row)
     - at least 55 deg
     - 64.6 deg
     - 1.32 V
     - schematic
   * - common-mode loop phase margin there, codes 0 and 31 (own row)
     - at least 55 deg
     - 59.9 deg
     - 1.08 V
     - schematic
   * - start-up from every output and virtual ground at vdd, within 50 mV of vcm
     - at most 3 us
     - 1.45 us
     - slow_cold
     - schematic
   * - output noise over the band at the IF stage's output, an estimate from .noise
     - reported
     - 1209 to 1616 uVrms
     - over the corners
     - schematic
   * - input-referred noise density at 4.092 MHz, an estimate from .noise
     - reported
     - 219 to 285 nV/rtHz
     - over the corners
     - schematic

The passband ripple fails at fast transistors and 85 C. With bcs passives at 1.08 V and 85 C it reads 1.12
to 1.19 dB over four seeds, above the 1.0 dB limit, because ota5's gain-bandwidth falls by about 16 % from
-20 to 85 C while the corner frequency of the lead capacitors moves by 2 %, and the passband tilts up
towards 5.092 MHz. At the four corners of the table the ripple holds.

The supply current is that of twelve ota5, each with the 10 uA of its bias line (0.256 mA in ``make blocks``,
ota5_open fed from the bias tree), and the vcm divider.
The search finds the same codes as in the third-order filter (3 at slow_hot, 4 at slow_cold, 14 or 15 at
typical, 29 or 30 at fast_cold).

.. figure:: passband_orders.png

   The calibrated response and the image response of both versions at typical, first mismatch seed (CI
   run of commit 7c79f64; third order with stage2 extracted, fifth order on its schematic).

Calibration
-----------

cal_ctrl holds the code at 10000 while rst_n is low. After release it enables the replica for 4 clock
cycles, then tries each bit from b4 down.

.. list-table::
   :header-rows: 1

   * - Phase
     - Cycles
   * - threshold divider settles (rep_en high)
     - 4
   * - per bit: discharge (rep_dis), charge (rep_chg), decision after the strobe
     - 2, 16, 2
   * - done after release
     - 105 (6.41 us)

A trial charges the replica for exactly 16 cycles and strobes the StrongARM on the 16th edge. A high
decision means the ramp crossed the threshold early, so the bit is kept. done rises on the 105th rising
edge after release, with rep_en low and the code held. The code's step is 1.3 % (fast_cold) to 1.9 %
(slow_hot) of the centre frequency. Over the ten seeds of the CI run of commit 24070dd the search
finds code 4 at slow_cold, 3 at slow_hot, 14 or 15 at typical and 29 or 30 at fast_cold, inside the
bank's range of 0 to 31.

Supply current
--------------

The IP draws 2.836 mA at 1.2 V, 27 C, typical, with the replica off, measured on the whole circuit
in a quiet window after done. The reference current enters at the iref pin and is not part of it.

.. list-table::
   :header-rows: 1

   * - Part
     - mA
     - Run
   * - six OTAs, each with the 10 uA of its bias line
     - 6 x 0.471
     - ``make blocks``, ota_open fed from the bias tree
   * - vcm divider
     - 0.010
     - 1.2 V across 120 kOhm of rppd
   * - replica and StrongARM, off
     - 0
     -
   * - logic, static
     - not simulated
     - d_cosim runs cal_ctrl in Icarus

The bias tree copies iref to each OTA within 0.8 % at every corner (``make blocks``, bias_mirrors).

Physical
--------

.. list-table::
   :header-rows: 1

   * - Block
     - Size
   * - stage2, drawn (layout/stage2.py)
     - 322 by 327 um, 1.0518e5 um2
   * - cal_ctrl, routed on sg13g2_stdcell (flow/run.sh)
     - 100 by 100 um die, 65 by 65 um core, 136 cells

.. figure:: stage2_layout.png

   stage2 as drawn: the I and Q OTAs, the bank array in common centroid and the twelve networks.

.. figure:: cal_ctrl_routed.png

   cal_ctrl after the stock flow.

Model
-----

model/complexfilter.sv (module complexfilter_model) is the filter and its calibration in SystemVerilog
with real variables, around the real cal_ctrl. It is stepped at 0.25 ns.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - clk, rst_n
     - logic input
     - as the IP's pins
   * - in_i, in_q
     - real input
     - differential source voltages, V
   * - vdd, a0, gbw_eff_hz, rc_zero_ns, rc_step_ns, offset
     - real input
     - supply (V), OTA DC gain (V/V), OTA gain-bandwidth in place (Hz), replica RC at code 0 and per
       code (ns), comparator offset (V)
   * - out_i, out_q
     - real output
     - differential outputs, V
   * - code, done
     - logic output
     - as the IP's pins

It is compiled with ``iverilog -g2012 rtl/cal_ctrl.sv model/replica.sv model/calibration.sv
model/filter.sv model/complexfilter.sv`` and the user's testbench. ``make model`` runs the model bench at one corner: it
takes the parameters from the OTA, replica and StrongARM benches at that corner, calibrates the model,
and compares its centre with the transistor filter's at the same code. The figures below come from
``make model-sweep`` (doc/results/model_sweep.txt), which runs the same bench with the offset and pairing
benches added. Each seed draws a comparator offset, a replica-to-filter ratio error and a divider ratio
error from the spreads of those benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - A0 (dB)
     - GBW_eff (MHz)
     - RC at code 0 (ns)
     - RC a code (ns)
     - offset, mean and sigma (mV)
     - ratio and divider sigma (%)
     - code
     - centre, model and transistors (MHz)
   * - typical
     - 52.6
     - 169.1
     - 747.6
     - 15.61
     - -0.23, 0.66
     - 0.112, 0.031
     - 14
     - 4.148, 4.114
   * - slow_cold
     - 52.8
     - 188.4
     - 894.6
     - 18.75
     - -0.02, 0.78
     - 0.113, 0.031
     - 4
     - 4.108, 4.066
   * - slow_hot
     - 50.2
     - 137.2
     - 912.1
     - 19.09
     - 0.12, 0.71
     - 0.113, 0.031
     - 3
     - 4.084, 4.066
   * - fast_cold
     - 54.4
     - 203.7
     - 603.7
     - 12.56
     - -1.05, 0.66
     - 0.111, 0.031
     - 29
     - 4.182, 4.136

At codes 0, 16 and 31 the model's centre lies 0.24 to 1.35 % above the transistors' at every corner.
At 0.75 and 1.35 of GBW_eff it moves by -0.5 and +0.4 % at typical.

Over a thousand seeds a corner the search lands on one code, or two neighbouring ones, and the model's
centre after calibration lies between -0.19 % (slow_hot) and +2.21 % (fast_cold) of 4.092 MHz for every
seed. The transistors' ten seeds a corner gave 0.27 to 1.18 % in the sign-off run of 24070dd. An offset sigma of
0.8 mV moves RC by about 0.2 % and the ratio errors by about 0.1 %, so the code's quantization sets the
spread.

.. figure:: model_sweep.png

   The model's centre against code, and its centre error after calibration over a thousand seeds, at
   every corner (``make model-sweep``, model).

Plots
-----

.. figure:: passband_corners.png

   The calibrated response at the code found, every corner and seed, stage2 extracted (clean-clone CI run of
   commit 24070dd).

.. figure:: calibration.png

   The whole circuit at typical: the code during calibration and the outputs for tones at +4.092 and
   -4.092 MHz (``make``, stage2 extracted).

.. figure:: passband.png

   The calibrated response and the image response at typical (``make``, stage2 extracted).
