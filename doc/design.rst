Design
======

Filter
------

Each path is a leapfrog realisation of a doubly terminated third-order LC ladder with Chebyshev-I
coefficients for 0.25 dB of ripple (g1 = g3 = 1.3034, g2 = 1.1463) and a ripple corner of
w_p = 2 pi 1.3 MHz. Integrator k has the time constant g_k/w_p on the nominal bank capacitance
C_nom = 2 pF, which the bank gives at code 14. The unity-coefficient resistors are 79.8 kOhm
(integrators 1 and 3) and 70.2 kOhm (integrator 2). Integrator 1 takes the input through 39.9 kOhm,
of which 1 kOhm is the source leg, so the passband gain is 0 dB.

The odd-order ladder passes its design level at the centre of its band, and a gain error in its
resistors moves the whole passband with it, so the level at 4.092 MHz may stray from 0 dB by as much as
the ripple limit either way. The rows passband_gain and passband_gain5 hold it within 1 dB of 0 dB and of
the fifth-order version's 12 dB, so a response that is right in shape but wrong in level fails. The
noise benches calibrate first and run .noise at the code found, and refer the output density at
4.092 MHz to the differential input through |H(+f)| at the same operating point.

The shift to 4.092 MHz replaces s by s - j w_c in every integrator. Each I integrator takes +Q and each
Q integrator takes -I through R_x = 1/(w_c C_nom) = 19.45 kOhm, which puts the passband at positive
frequency (Q lagging I by 90 degrees). All signs are set by the choice of differential wires, so every
integrator is the same inverting Miller integrator.

.. list-table:: Integrator inputs (coefficient, resistor before compensation)
   :header-rows: 1

   * - Integrator
     - Inputs
     - Cross-coupling
   * - 1
     - +2 in (39.9 kOhm), -x1 (79.8 kOhm), -x2 (79.8 kOhm)
     - 19.45 kOhm
   * - 2
     - +x1 (70.2 kOhm), -x3 (70.2 kOhm)
     - 19.45 kOhm
   * - 3
     - +x2 (79.8 kOhm), -x3 (79.8 kOhm)
     - 19.45 kOhm

The resistors are rppd of 1 um width (256.9 Ohm/um plus 72 Ohm of heads at typical), so every resistor
of the filter and R_rep of the replica share one sheet and one width error.

Phase-lag compensation
----------------------

With a finite gain-bandwidth every integrator becomes -(sum G_j V_j)/(s C) times
1/(1 + eps + s/GBW_eff), where eps = G_sum/(C GBW_eff) and G_sum is the total conductance at the virtual
ground. The lag of w/GBW_eff rotates the poles and tilts the passband. Every resistor into a virtual
ground, the cross-coupling resistors included, is therefore R' = R(1 - eps), which restores the gain to
first order, and carries a lead capacitor C_j = 1/(R' GBW_eff) in parallel, which cancels the lag. With the design value GBW_eff = 190 MHz, eps is 0.043, 0.033 and 0.032 for integrators 1 to 3. The
lead capacitors are 11 to 12 fF on the 70 to 80 kOhm resistors, 22 fF on the input resistor and 45 fF
(C_C) on the cross-coupling resistors.
cells/leadr.spice holds these equations, so the netlist reads like them.

The differential loop of each OTA crosses unity at about 232 MHz in place (loops bench, typical,
worst of codes 0 and 31). The higher poles of the two-stage OTA add lag beyond that of a single pole, and the
design value GBW_eff = 190 MHz is the one at which the typical passband keeps its 0.25 dB design ripple.
It also holds the ripple near 0.3 dB at slow_hot and fast_cold, where the OTA's gain-bandwidth is
0.81 and 1.20 of typical.

.. figure:: compensation.png

   The calibrated filter with every path compensated, with the cross paths alone and with none, at
   typical and slow_hot (``make compare``, schematic).

Calibration
-----------

cal_ctrl holds the code at 10000 during reset. After release it enables the replica for 4 cycles, then
tries each bit from b4 down: 2 cycles of discharge, exactly 16 cycles of charge through R_rep, a strobe
on the 16th edge and a decision 2 cycles later. A high comparator output (the ramp crossed vth early,
RC too short) keeps the bit. done rises 105 cycles after release (6.41 us at 16.368 MHz), when the code
is held and the replica is off.

The replica is four bank copies on the shared code (8 pF at code 14), top plate on vc and bottom plate
on vss, charged from vdd through R_rep (four rppd segments of 1 um by 119.05 um). The threshold divider
(19 equal rppd units, k = 12/19) is ratiometric to vdd, so RC_rep = T_N/ln(1/(1 - k)) with T_N = 16
clock periods. R_rep carries half an LSB so that the truncating search centres its quantization error,
and the replica's fixed capacitance is cut by the junction and wire capacitance on vc.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Block
     - Design
   * - ota
     - PMOS input pair with split tails and 1 kOhm of rppd degeneration, cascoded NMOS first-stage loads,
       NMOS common-source second stage with PMOS current sources, Miller compensation of 0.4 pF with a
       2 kOhm nulling resistor, resistive CMFB (2 x 50 kOhm with 300 fF lead) into a PMOS error pair whose
       reference half feeds the first-stage outputs. 0.47 mA at typical.
   * - capbank
     - 31 switched units of 32.4 fF (cap_cmim, one instance each), an NMOS switch on the bottom
       side of each bit and a transmission gate that ties an unused unit to its own top plate.
   * - capfixed
     - The bank's fixed part, 48 units of the same 32.4 fF (1.56 pF), so that the drawn array is made of
       equal units. With 48 units C_nom falls on code 14 and the search keeps two codes spare at each end
       over the corners.
   * - replica
     - Four banks, R_rep with a PMOS charge switch, an NMOS discharge switch, the threshold divider with an
       NMOS foot switch and 8 pF of decoupling on vth. No static current while rep_en is low.
   * - strongarm
     - NMOS input pair of 32/2 um, latch pairs of 8 um2, NAND set-reset latch. No static current.
   * - bias
     - NMOS reference diode on the 10 uA reference and six 1:1 mirrors, each with an NMOS cascode, and the
       vcm divider at 0.29 vdd with 4 pF of decoupling. A 23 kOhm rppd between the cascode gates and the
       mirror gates holds the reference's drain and every mirror's drain near 0.25 to 0.32 V, so each
       mirror copies the reference at its own drain voltage whatever the OTA's bias diode leaves on its
       output (0.57 V at slow_cold to 0.92 V at fast_cold). Every output is within 0.8 % of iref at every
       corner (``make blocks``, bias_mirrors, schematic). The iref pin sits at 0.57 to 0.70 V. 1 pF of
       cap_cmim on the mirror gate line holds it against what the bias lines kick into it.
   * - calibrator
     - sg13g2_buf_4 on each code bit and sg13g2_buf_2 on each replica control, the replica and the
       comparator.

Drawn stage
-----------

stage2 is drawn whole by layout/stage2.py from the kit's PCells: the I and Q OTAs, the four banks and the
twelve input and cross-coupling networks, in 105,200 um2 (322 by 327 um). DRC of the kit's deck finds no
error and LVS matches (signoff/stage2.toml). Every filter bench simulates its extraction (capacitance only),
and stops unless its netlist holds stage2 once, with the extraction's wiring capacitors.

.. figure:: stage2_layout.png

   The drawn stage2 (``make layout-plot``).

The four banks are one array of 316 equal units of 32.4 fF in a ring of dummies, each bank in four
columns placed in the order ACBD DBCA, so that every bank's centroid lies at the array's centre and no
bank sits beside its own differential partner. Bit 0's point-symmetric partner is a dummy with both
plates on the output. The bottom-plate tracks under each column are separated by vss shields, because
unshielded tracks added 60 to 230 fF across each bank, changing with the code, where the replica cannot
follow them. With the shields the array's wiring across a bank is 31 to 37 fF and moves by at most 5 fF
over the 32 codes. Each network resistor is a chain of equal 1 um rppd segments with its lead capacitor
beside it, and the I and Q networks mirror each other, as do the two OTAs. The OTAs' input pairs and
fast error pairs are quads of four separate NWells with their own taps, the first-stage loads are
interdigitated, and no finger is wider than the 10 um over which the kit's MOS model holds.

The wiring on the drawn stage's virtual grounds (266 to 280 fF) and outputs (259 to 296 fF) lowers its
OTAs' gain-bandwidth in place below the 190 MHz that the schematic stages assume, and adds 1.7% to its
integrating capacitance. Its resistors and lead capacitors are therefore sized by the same equations for
GBW_eff = 140 MHz and 1.017 C_nom (cells/stage2.spice), which brings the extracted filter to 0.27 to 0.36
dB of ripple at the four corners. R_rep is trimmed so that the replica crosses half an LSB above the
extracted filter's ideal code at typical. Part of the common-mode margin of the drawn OTAs at fast_cold
comes from about 13 fF of wiring between the error pair's two tail buses, across its 50 kOhm, which acts
as a lead; the schematic OTA holds no such capacitor.

Real-number model
-----------------

model/ holds the filter and its calibration in SystemVerilog with real variables, around the calibration
logic itself (rtl/cal_ctrl.sv, not a copy). complexfilter_model joins filter_model and calibration_model.

.. list-table::
   :header-rows: 1

   * - Module
     - Equations
   * - filter_model
     - Each of the six integrators holds its differential output v and slope w and obeys
       (1/GBW_eff) dw/dt + (1 + eps + 1/A0) w + (G_sum/(C A0)) v = sum of (G'_j v_j + C_j dv_j/dt)/C,
       which is the integrator of the design with one OTA pole at GBW_eff and a DC gain A0, with
       eps = G_sum/(C GBW_eff). R' and the lead capacitors are those of the netlist: the leadr equations
       at 190 MHz for stage1 and stage3, and the drawn values of stage2 with its 35 fF of array wiring.
       C(code) is 32.4 fF times 48 plus the code.
   * - replica_model
     - The ramp vdd (1 - exp(-t/RC_rep(code))) while rep_chg is high, emptied by rep_dis, parked while
       rep_en is low, with RC_rep(code) = RC_0 + code RC_step. The comparator decides on the rising strobe
       whether vc exceeds k vdd plus its offset (k = 12/19).
   * - calibration_model
     - cal_ctrl as synthesised around replica_model. The logic benches and the model's sweep use it
       alone.

The filter's resistors and banks are rppd and cmim like the replica's, so the replica's RC against its
design value (R_rep = four 119.05 um segments, four banks) scales every time constant of the filter.
The model is stepped every 0.25 ns with Heun's method, and each OTA pole is stepped exactly for the
current held over the step. The mean of the currents at both ends of a step keeps the coupling between
integrators free of a step's delay, which would add to the lag that the model is meant to show. The
centre at 0.25 ns is within 0.02 % of that at 0.05 ns.

The model bench (benches/model.py) takes every parameter from block simulations at the same corner:
A0 from the OTA's open loop with the DC loop closed through inductors, GBW_eff from the unity crossing of
the differential loop of the integrator on 2 pF with stage1's input networks, and RC_0 and RC_step from the
replica's ramps at codes 0 and 31. The model calibrates with the nominal replica, and its centre is read
from an impulse response on the AC benches' own grid (145 points from 1.5 to 12.276 MHz) with the AC
benches' centre definition, whose band-edge crossing refuses an interval wider than 1.5 grid steps. The
transistor filter's AC at the same code, stage2 extracted, gives the other centre (4.114 MHz against the
model's 4.148 MHz at typical, code 14, 0.83 % apart). The model also gives its centre at 0.75 and 1.35 of
GBW_eff, which moves it by -0.5 % and +0.3 % at typical.

``make model-sweep`` runs the same bench with ``--at sweep=1``, which adds the offset and pairing benches
below and the transistor filter's AC at codes 0, 16 and 31. It then sweeps the model over every code and
calibrates it for a thousand seeds (doc/results/model_sweep.txt, doc/model_sweep.png). Each seed draws three
errors, each a Gaussian with the spread that those benches give at the corner.

.. list-table::
   :header-rows: 1

   * - Error
     - Enters the model as
     - Measured by
   * - comparator offset
     - k vdd plus the offset against vc
     - ten StrongARM latches, each its own mismatch draw and its own copy of the replica's sources
   * - replica-to-filter ratio
     - RC_0 and RC_step of the replica alone, scaled by (1 + error)
     - the pairing bench, 40 copies of the resistors and 20 of the banks
   * - threshold divider ratio
     - k scaled by (1 + error), which the comparator sees as offset
     - the pairing bench, 40 copies of the divider

In the offset bench each latch's vc is held at k vdd behind R_rep's four segments, the replica's fixed
parts and the code's units (at the code that the search finds without offset), and vth is moved by the
divider's own 19 units, whose two ends follow a slow ramp, with its four decoupling capacitors. The latch
is strobed every cycle while vc - vth rises from -10 to +10 mV and falls back over 40 cycles each way. The
kickback of the strobes lifts vth by about 5 mV within a few cycles, and vc by about 7 mV over the first
2 us, since only R_rep restores it. The offset is therefore read from vc - vth just before the first strobe
that flips each way, not from the ramp, and is the mean of the two. A trial of the search strobes once after
a discharge, so it sees none of this drift.

The pairing bench takes every copy's mismatch from the kit's rppd, cmim and MOS mismatch models. The
filter's RC is the mean of the three stages' cross paths on one leg (stage1 and stage3 as schematics, stage2's
three drawn segments), which set the centre, each with its own integrator bank at the code. The replica's RC
is R_rep's four segments with its four banks and fixed parts. The resistors and the banks are separate
draws, so their spreads add as variances, and the banks, which cost most of the run, get fewer copies.

.. list-table:: Spreads (one sigma) from ``make model-sweep``
   :header-rows: 1

   * - Error
     - typical
     - slow_cold
     - slow_hot
     - fast_cold
   * - comparator offset (mean, sigma)
     - -0.23, 0.66 mV
     - -0.02, 0.78 mV
     - +0.12, 0.71 mV
     - -1.05, 0.66 mV
   * - replica-to-filter ratio (resistors, banks)
     - 0.112 % (0.109, 0.026)
     - 0.113 % (0.110, 0.026)
     - 0.113 % (0.110, 0.029)
     - 0.111 % (0.109, 0.017)
   * - threshold divider ratio
     - 0.031 %
     - 0.031 %
     - 0.031 %
     - 0.031 %

At codes 0, 16 and 31 the model lies 0.24 to 1.35 % above the transistors at every corner, 0.24 % at
fast_cold code 0 (6.540 against 6.524 MHz), because the extracted filter's time constants come out about
1 % longer than the design equations give. After calibration the model's centre error lies between -0.19 %
(slow_hot) and +2.21 % (fast_cold) for every seed, on one code at the slow corners and two neighbouring
codes at typical and fast_cold. The sign-off table gives the transistors 0.34 to 1.18 % at typical, 0.68 to
0.81 % at slow_cold, 0.69 to 0.83 % at slow_hot and 0.27 to 1.03 % at fast_cold over ten seeds each
(clean-clone run of 24070dd), and doc/results/model_sweep.txt sets the model's spread beside them. The
model draws no mismatch inside the filter, so at the slow corners, where every seed lands on one code, its
spread is zero while the transistors' seeds spread over 0.13 %. The model's spread is its quantization plus its offset from
the transistors, since the three random errors together move RC by about 0.2 % at one sigma, an eighth of
an LSB.

Logic and flow
--------------

The search bench (benches/logic/search.sv) runs cal_ctrl inside calibration_model through 458 cases from
one seeded generator: 14 crossings at and beyond both ends of the bank, 320 crossings spread over the bank
with a random supply (1.08 to 1.32 V), slope and offset, every fourth of them reset once partway through a
search, and 124 cases whose ramp ends within 0.5 mV of the threshold plus the offset. Within 1 mV of it
the model's comparator decides by a seeded coin toss, as a latch near metastability does.

replica_model follows the replica cell's own time constants. The ramp node is emptied through the
discharge switch with a time constant of 5.7 ns (code 31). vth settles to k vdd with the 44 ns of the
divider's Thevenin resistance on its decoupling while rep_en is high, and drifts towards vdd while it is
low. Both come from the replica cell's transient at slow_cold (schematic). A discharge one cycle short,
or the settle left out, therefore leaves a residue of at most tens of microvolts, far inside the
coin-toss band, and no code shows it. The control sequence is checked on its own for that reason.

The search truncates, so the bench expects the truncated crossing, the largest code whose ramp crosses
k vdd plus the offset by the strobe, clamped to 0 and 31. The neighbouring code is accepted only where
the coin-toss band and the model's 0.25 ns step (0.15 mV at the end of the ramp) put the crossing on
either side of a code. This is the case in 217 of the 458 cases.

The control sequence is counted in rising clock edges from reset release and read half a cycle after each
edge. The counts are those of the calibration sequence, and cal_ctrl meets them exactly: rep_en rises on
edge 1, the first discharge on edge 5, each strobe 20 edges after the previous one from edge 23, and done
on edge 105.

.. list-table::
   :header-rows: 1

   * - Signal
     - Expected
   * - rep_en
     - high for at least 4 cycles before the first discharge and until done rises
   * - rep_dis
     - high for at least 2 cycles in every trial, never together with rep_chg
   * - rep_chg
     - high for exactly 16 cycles, after a discharge
   * - strobe
     - rises on the edge that ends the charge, the 16th of it
   * - code
     - changes only on the sample, 2 edges after a strobe
   * - done
     - rises on the sample of the fifth trial, with rep_en, rep_dis, rep_chg and strobe low

Each departure from the table counts as a failure of the search bench. So does a code outside the
expected ones, done after the 105th edge or not within 160 cycles, rep_en, rep_dis or rep_chg high or a
code that moves within 24 cycles after done, and, while reset is held, a code other than 10000 or any of
rep_en, rep_dis, rep_chg and strobe high. Every failure prints one line naming the case and, for the
sequence, the trial and edge (benches/logic.py shows the first 10). The reset test
(benches/logic/reset.sv) starts two copies with every register unknown, asserts and releases reset with
the clock running in one and stopped in the other, and counts every output bit that is ever unknown or
floating afterwards. It also counts as a failure rep_en, rep_dis, rep_chg or strobe not low while reset
is held. benches/logic.py fails the run when no trial ended inside the coin-toss band, when the sequence
check saw no trial or when the reset test took no sample.

.. list-table:: Logic bench on the product (make logic, model)
   :header-rows: 1

   * - Figure
     - Value
   * - failures over 458 cases and the reset test
     - 0
   * - trials ending inside the coin-toss band
     - 209
   * - trials in the sequence check
     - 2435
   * - unknown outputs of the reset test
     - 0

make logic-slips (benches/logic_slips.py) applies each slip of cal_ctrl in tests/faults/logic_*.patch to
a copy of the sources, runs the logic bench on that copy and writes doc/results/logic_slips.txt. A slip is
caught when it gives a failure or an unknown output.

.. list-table:: Slips of cal_ctrl under the logic bench (make logic-slips, model)
   :header-rows: 1

   * - Slip
     - Failures
     - Caught by
   * - b0 kept on a low decision
     - 180
     - expected code
   * - one discharge cycle
     - 2506
     - control sequence
   * - no settle cycles
     - 538
     - control sequence
   * - rep_en set in reset
     - 460
     - replica controls and strobe during reset, in both benches

cal_ctrl goes through the stock OpenROAD flow for the ihp-sg13g2 platform (flow/run.sh) with
CORNERS = slow fast, the SDC of flow/constraint.sdc (16.368 MHz, 5 % derate early and late, port delays
from the registers' mean clock arrival) and a 100 by 100 um die. Each corner is then timed alone in
OpenSTA on the final netlist with its own extraction, capacitance scaled 12 % up at slow and down at fast
from the flow's nominal rules. The flow's make lvs fails as installed and is not run. The SDC takes
rst_n as released in step with clk, as a reset synchroniser on the chip releases it.

.. figure:: cal_ctrl_routed.png

   cal_ctrl routed on sg13g2_stdcell (136 cells, 65 by 65 um core).

Fifth-order version
-------------------

The fifth-order version takes the same techniques to a fifth-order ladder and adds an IF gain stage, within
the same 3.6 mA. Each path is a leapfrog realisation of the doubly terminated 0.25 dB Chebyshev-I ladder with
g = 1.4145, 1.3180, 2.2414, 1.3180, 1.4145 and the 1.3 MHz ripple corner, shifted to 4.092 MHz by the same
cross-coupling. The ten integrators use the same bank, and the same replica, StrongARM and cal_ctrl set one
code for all of them. The unity-coefficient resistors are 86.6 kOhm (integrators 1 and 5), 80.7 kOhm
(2 and 4) and 137.2 kOhm (3) on C_nom = 2 pF, and the cross-coupling resistor is 19.45 kOhm.

.. list-table:: Integrator inputs of the fifth-order version (coefficient, resistor before compensation)
   :header-rows: 1

   * - Integrator
     - Inputs
     - Cross-coupling
   * - 1
     - +2 in (43.3 kOhm with the 1 kOhm source leg), -x1 (86.6 kOhm), -x2 (86.6 kOhm)
     - 19.45 kOhm
   * - 2
     - +x1 (80.7 kOhm), -x3 (80.7 kOhm)
     - 19.45 kOhm
   * - 3
     - +x2 (137.2 kOhm), -x4 (137.2 kOhm)
     - 19.45 kOhm
   * - 4
     - +x3 (80.7 kOhm), -x5/2 (161.4 kOhm)
     - 19.45 kOhm
   * - 5
     - +2 x4 (43.3 kOhm), -x5 (86.6 kOhm)
     - 19.45 kOhm

The last integrator's output is scaled up by 2 (x5 is twice the ladder's state), so its input from x4 is
halved and integrator 4's input from it doubled, which takes 6 dB of the gain into the filter. The IF gain
stage takes the other 6 dB: on each path a fully differential inverting amplifier on its own ota5 with
40 kOhm of rppd input resistance and 80 kOhm of feedback, so the passband gain from the mixer is 12 dB.
Its closed-loop pole near GBW_eff/3 would droop the band by about 0.1 dB, so it carries lead compensation
like every other path. An 80 fF capacitor across each feedback resistor keeps the loop's feedback factor
from falling with the capacitance of the virtual ground, and the input lead capacitor (144 fF) keeps the
gain flat to the second order in w/GBW_eff with it. cells/leadr5.spice holds the fifth-order constants and
these equations, with GBW_eff = 115 MHz.

Twelve OTAs in 3.6 mA leave 0.28 mA each, so the fifth-order version has an OTA of its own, ota5, at
0.25 mA. It keeps the topology of ota with a PMOS cascode on each input device (gate at vss, body at vdd,
so it needs no bias line), 6 kOhm of rppd between the split tails against about 2.6 kOhm of 1/gm a side,
175 fF of Miller capacitance with 6.9 kOhm of nulling resistance, 80 uA in each second-stage branch and
common-mode pairs scaled down (250 kOhm fast error resistor, 2 x 100 kOhm sense with 150 fF leads).
The slow common-mode pair sits on split tails with 14 kOhm between them, about 0.8 of its own 1/gm, so
its gm is about 9 times the fast pair's at typical. Its path through the 400 kOhm and 2 pF on its sense gate
lags the fast one by atan(gm_s/(gm_f w tau)) at the loop's crossing, and the fast pair's 250 kOhm holds the
crossing at 8.6 to 17 MHz, below the poles that fall at fast transistors and 85 C.
The driver's gate, the first-stage output, sits at only 0.32 V at fast transistors and 85 C, and the NMOS
load and its cascode share it. A 1.5/3 diode at 5 uA sets the cascode gate so that each load's drain sits
within 5 mV of its saturation voltage at every corner, and the cascode keeps the rest (0.17 V there).

Two properties of ota5 set the fifth-order ripple. The first is the ratio of its in-place gain-bandwidth
to the leads' own corner frequency. The gain-bandwidth, taken from the integrator's phase lag at
4.092 MHz with the lead capacitors off, is 116.8 MHz at typical and runs from 89.9 MHz (slow_hot) to
151.0 MHz (fast_cold). The lead capacitors are cap_cmim on rppd and move with the same corners (94 to
143 MHz), so the ratio stays within 0.953 (slow_hot) and 1.120 (slow_cold). The degenerated pair makes
the OTA follow 1/(R C) of the kit's rppd and cap_cmim, which is what lets the lead capacitors track it.
The second is the open-loop gain A0. Its finite value adds a phase lead of about G_sum/(w C A0) to every
integrator, which falls as 1/f and which no lead capacitor cancels, so the ratio alone is no guide where
A0 drops. ota5's A0 is 50.6 dB (slow_hot) to 56.1 dB (fast_cold), 54.0 dB at typical, and 49.3 dB at fast
transistors with bcs passives, 1.08 V and 85 C.

That crossing is where the fifth-order version misses its ripple limit. Its own row,
ripple5_fast_hot_low, runs the calibrated response there. The gain-bandwidth falls by about 16 % from
-20 to 85 C, through the input pair's transconductance behind the degeneration and the second stage's
gain into the 12 kOhm load, while the leads' corner moves by 2 %. At bcs passives and 85 C the ratio is
0.91 (``make crossed``), and the ladder tilts up towards 5.092 MHz.

The phasor model of model/phasor.py (``make phasor``, doc/results/phasor.txt) solves both ladders with a
single-pole OTA at a given ratio of its gain-bandwidth to the one the leads are sized for. It gives the
fifth-order ladder 0.34 dB at the design point, 1.0 dB at 0.8 and 1.05 dB at 1.28 of it, and 0.37 to
0.67 dB at ota5's ratios of the four corners, with a fixed A0 of 52 dB. The filter measured 0.41 to 0.66 dB
on its schematic in the clean-clone CI run of commit 7c79f64, worst at slow_cold, where the ratio is highest,
and 1.12 to 1.19 dB at fast transistors with bcs passives, 1.08 V and 85 C, where the row fails.

.. list-table:: Blocks of the fifth-order version
   :header-rows: 1

   * - Block
     - Design
   * - ota5
     - The scaled OTA above, 0.25 mA at typical, A0 50.6 to 56.1 dB.
   * - stage5first, stage5middle, stage5last
     - Two integrators each (integrator5: ota5 and two bank halves on each side), with every input resistor
       R' and its lead capacitor (leadr5). stage5middle is used three times with its resistors as
       parameters.
   * - ifstage
     - The IF gain stage of both paths, two ota5 with their resistors, lead and feedback capacitors.
   * - bias5
     - The bias tree with twelve cascoded 1:1 mirrors, built as bias, and the same vcm divider.
   * - filter5, complexfilter5
     - The five stages and the IF stage with their wire loads, and the same calibrator.

The fifth-order version is simulated on its schematic with estimated wire loads. Only stage2 of the
third-order filter is drawn, so no fifth-order figure is an extracted one. In the CI run of commit 7c79f64 it
draws 3.082 mA at typical, its worst differential loop margin is 64.8 degrees (fast_cold) and its worst
common-mode margin 63.8 degrees (slow_cold), against 60 planned at typical and 55 at every corner, 59.9 degrees
at fast transistors with bcs passives, 1.08 V and 85 C, and it starts from every output at vdd within 1.45 us.
Its image rejection reads 59.0 dB at the worst seed (fast_cold, seed 1); the mismatch draws of a seed follow
the order of the netlist's devices, so they moved with the slow pair's added devices. The vcm line of bias5 carries 16 pF, four times the
third-order filter's, because at start-up the falling error-pair tails of twelve OTAs couple onto it
(doc/failures.rst). ota5's in-place gain-bandwidth, A0 and HD3 at each corner are in doc/results/blocks.txt,
and its loop margins at both codes in doc/results/loops_codes.txt.

Budgets not met
---------------

The block budgets of the plan are not rows of the specification, and three of them are missed. The filter
rows hold with these figures, but the margins they leave are smaller than planned.

.. list-table::
   :header-rows: 1

   * - Budget
     - Plan
     - Block benches, schematic (``make blocks``, ``make crossed``)
   * - OTA open-loop gain A0
     - at least 55 dB
     - 50.2 dB (slow_hot) to 54.4 dB (fast_cold), 52.6 dB at typical, and 44.9 dB at the crossing of
       fast transistors, 1.08 V and 85 C, where the first-stage cascode leaves saturation; the thin-oxide
       NMOS has little output resistance at the 0.2 to 0.35 V drain voltages of both stages
   * - ota5 open-loop gain A0
     - at least 55 dB
     - 50.6 dB (slow_hot) to 56.1 dB (fast_cold), 54.0 dB at typical (``make blocks``), and 49.3 dB at
       the crossing of fast transistors, 1.08 V and 85 C, where the NMOS load and cascode share 0.32 V
   * - GBW_eff spread over the corners
     - 0.8 to 1.35 of typical
     - 0.81 (slow_hot) to 1.20 (fast_cold) in the integrator bench (137 to 202 MHz against 168 MHz at
       typical), and 0.81 to 1.19 at the crossings

The common-mode loop margin in place is 62.5 to 65.9 degrees on the schematic with the 300 fF sense lead
(doc/results/loops_codes.txt), against 60 planned before drawing and 55 at every corner. The OTA's HD3 at 400 mV differential is -59 to
-72 dBc (``make blocks``), inside its -50 dBc budget.
