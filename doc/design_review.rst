Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked by reading and by hand calculation and ran no circuit
simulation. Each finding below is kept with its failing case, its severity, the fix taken into the design
and the test or run that covers it.

Plan
----

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Compensation in the cross paths alone. Every integrator path lags by w/GBW and every path of a
       complex filter carries 3 to 5 MHz, so a phasor model at 100 MHz gives 1.2 to 1.4 dB of ripple at
       typical and 2.2 dB at slow_hot.
     - high
     - Every resistor into a virtual ground is R(1 - eps) with a lead capacitor 1/(R' GBW_eff) across
       it. GBW_eff is at least 140 MHz and stays within 0.8 to 1.35 of typical over the corners.
     - ``make compare`` (every path, cross paths only, none at typical and slow_hot); row ripple
   * - 2
     - A bank copy that parks unused units at vcm, which the replica does not have. The units still
       charge from vc, every trial reads low and the search ends at 00000.
     - high
     - An unused unit's switched plate is tied to its own top plate. The replica puts top on vc and bot
       on vss, so the switches have full drive and unused units ride on the ramp.
     - ``make blocks`` (replica ramp at codes 0, 1, 13 and 31, slow_cold and fast_cold); row centre_error
   * - 3
     - Capacitance on vc that the filter never sees (R_rep's own capacitance, the comparator gate),
       4 to 22% of a 2 pF bank.
     - high
     - The replica is four bank copies (8 pF) with R_rep near 122 kOhm, and its fixed capacitance is
       taken out of the replica's fixed part. The calibrated_search bench prints the code found minus the
       best code.
     - calibrated_search bench, code_offset_lsb at every corner (make blocks) and crossing (make crossed);
       row centre_error
   * - 4
     - StrongARM kickback into unequal sources: vth on an undecoupled divider dips by 120 to 180 mV at
       the strobe.
     - high
     - vth is decoupled by a cap_cmim equal to the replica bank at code 13, the divider's Thevenin
       resistance is at most 5 kOhm, vc and vth carry equal wire loads. Input pair at least 64 um2.
     - ``make blocks`` (StrongARM offset with the real sources at slow_cold and fast_cold); row centre_error
   * - 5
     - The centre budget did not close (GBW drift, comparator, divider ratio, no spare bank range).
     - medium
     - Budget by line: quantization 1.05%, GBW 1.2%, replica fixed capacitance 0.2%, random 0.97%,
       total 3.4%. One LSB of spare range at each end.
     - row centre_error with 10 seeds at every corner; ``make blocks`` (OTA GBW at every corner)
   * - 6
     - The bank's design point was given twice and disagreed, so the search pinned at 31 at fast_cold.
     - medium
     - Resistors are sized for C_nom = 2 pF at code 13. The search starts at 10000.
     - calibrated bench, code found at fast_cold and slow_cold inside 1 to 30
   * - 7
     - 0.40 mA per OTA reached 100 MHz only with unused units hanging on stage 3's output.
     - medium
     - Unused units no longer load the output (fix 2). The OTA budget is 0.50 mA.
     - rows ota_phase_margin, cmfb_phase_margin, supply_current
   * - 8
     - CI time had no margin, and a fault on a sampled row would add an hour of CPU.
     - medium
     - Faults are aimed at rows without samples. Every bench sets its minutes.
     - CPU time per bench in the datasheet; CI wall time of each landing
   * - 9
     - centre_error_pct had no sign convention, so a centre 6% low would print -6 and pass.
     - low
     - Both centre figures are 100 abs(f - 4.092 MHz)/4.092 MHz.
     - measurement tests (a low centre gives a positive error)

Later parts of the plan
-----------------------

The plan's later parts (CI time, the drawn stage, the model, the logic and its flow, the datasheet and the
fifth-order version) were reviewed in the same way, by reading and by hand calculation with a phasor model of
the ladder that reproduces the first cut's comparison. These findings keep the numbers of that review.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - A bench that includes the project's levels after the netlist defines stage2 twice once it is drawn,
       so the include order alone decides whether the schematic or the extraction runs, and nothing
       fails. (The review assumed ngspice keeps the later definition. ngspice 45 keeps the first and
       warns, so the hazard is the same with the order reversed.)
     - high
     - A bench includes no level that the netlist defines, and every filter bench stops unless stage2 is
       defined once and carries the extraction's wiring capacitors (benches/extracted.py).
     - the check in calibrated, thd, loops, noise, startup, whole and model; row stage_phase_margin
   * - 11
     - The CPU budget did not close on the named levers: 238 CPU minutes recorded, about 215 with the
       obvious cuts, against 130.
     - high
     - Measured cost of each bench with its lever: the calibration transient ends at done with a 10 ns
       step limit; every operating point starts from nodesets of one solved point (283 to 870 gmin
       iterations became six); loops at the worst code of each mode at 10 points a decade; the THD tone
       at a 2 ns step over four periods; the whole run's loads clocked only where they are measured.
     - doc/results/runtimes.txt from the clean-clone run
   * - 12
     - The fifth-order version misses the 1.0 dB ripple by the phasor model at the OTA's GBW spread: with
       lead capacitors sized for 115 MHz, 1.34 dB at 0.76 of GBW and 1.12 dB at 1.35. The 12 dB IF stage's
       closed-loop pole adds 0.13 to 0.22 dB of droop, and twelve OTAs in 3.6 mA leave 0.28 mA each.
     - medium
     - The phasor model is kept as model/phasor.py. Run before sizing (``make phasor``), it gives 1.31 dB at
       0.76 and 1.18 dB at 1.35 with fixed leads, and 1.0 dB at 0.8 and 1.05 dB at 1.28, so the OTA's
       spread had to be held near 0.85 to 1.2. The leads are cap_cmim on rppd and follow the kit's corners,
       so ota5 (0.25 mA) has a degenerated pair whose GBW follows the same rppd and cmim: its GBW in place
       runs 89 to 148 MHz, but its ratio to the leads' corner frequency only 0.947 to 1.113, for which the
       model gives 0.35 to 0.65 dB. The IF stage is a gain of 2 with an input lead capacitor and a feedback
       capacitor, and the other factor of 2 is taken in the last integrator's output scaling.
     - ``make phasor`` (doc/results/phasor.txt); rows ripple5 (0.27 to 0.71 dB) and supply_current5
       (3.373 mA) in the CI run of commit 992abe4 (doc/results/signoff.md)
   * - 13
     - A drawn or plain-sized stage2 keeps R' and its lead capacitors, so the comparison "without
       compensation" would lose a third of its effect.
     - medium
     - make compare runs the parameterised schematic of every stage (stage2 as its own subcircuit
       stage2_param with lead and cross) and labels its figures schematic.
     - ``make compare``, doc/results/compare.txt
   * - 14
     - Interleaved fingers of the input pair and of the fast error pair would merge the PMOS wells and
       short the split tails through the taps.
     - medium
     - Each pair is a quad of four separate wells, each with its own tap tied to that device's source, at
       the spacing that the deck requires once it derives its buried layer (3.4 um).
     - drc and lvs of the drawn stage's configuration

First cut
---------

Two more cases were found by reading the first cut against the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - Image rejection computed as (YI - j YQ)/2 under negative drive cancels the image that I/Q gain
       mismatch moves onto the wanted band. A 10% gain error leaves the image 26 dB down, yet the
       figure reads about 47 dB.
     - high
     - Under negative drive both parts are taken, and the wanted level is divided by the root sum
       square of A+ = (YI + j YQ)/2 and A- = (YI - j YQ)/2. The whole bench uses the same definition.
     - measurement tests (10% I/Q gain error gives 26 dB); rows image_rejection and function
   * - 16
     - The filter can latch with every OTA output at vdd. The virtual grounds follow, every PMOS input
       pair is off, the first-stage outputs fall to vss and the second stages hold their outputs high.
       A CMFB that only steers the first-stage NMOS loads cannot recover.
     - high
     - The CMFB error pair's reference side injects its current into the first-stage outputs, so an
       output common mode near vdd pulls the first stage up and turns the second stage on.
     - startup row of the project's own configuration: every node of the filter starts at vdd, at
       every corner

Repairs after the first landing
-------------------------------

A reading of the first landing found five faults in the project itself. Each is kept with its fix and
the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 30 30

   * - #
     - Fault
     - Fix
     - Run
   * - R1
     - A clean-clone CI run took 247 CPU minutes (401 on a loaded machine) against a limit of 120 minutes
       of wall time on machines that may have two cores.
     - The levers of finding 11, and the drawn stage's transistors drawn with fewer, wider fingers, since
       every finger of the extraction is a PSP device of its own. Then, with the extraction in every row
       (178.6 CPU minutes): the calibrated bench at the code found and the reset code only, the
       whole-circuit bench with its clock stopped before the tones and the sparse solver klu, the
       start-up bench at a tolerance of 1e-3. 121.3 CPU minutes and 18.5 minutes on 8 cores at commit
       d57f346. With the model bench and its fault, the logic bench and its fault and the flow added (15
       CPU minutes), 152.1 CPU minutes and 22.1 minutes at commit 7b0bdde, against the 160 of the plan.
       With the fifth-order version (77.1 CPU minutes of benches), and every ac operating point without
       the nodesets of the kit models' internal nodes, one sweep a drive in the calibrated bench and the
       THD gain from the seed's operating point, 213.0 CPU minutes and 31.6 minutes at commit 992abe4,
       against the 240 of the plan.
     - doc/results/runtimes.txt, from the clean-clone runs of .ci/run
   * - R2
     - The whole-circuit run stopped at slow_cold with a timestep too small when the bench clock started
       at 1.5 us, and went through a quarter period later, which hid the cause: the output comparators
       (the replica's NMOS-input StrongARM) sat below threshold at the outputs' 0.31 V common mode, so a
       small input did not decide within a half period and ngspice gave up in the set-reset latch.
     - Every output is loaded by a PMOS-input StrongARM (cells/slicer.spice), clocked over the measured
       windows, which decides within 2.5 ns at slow_cold on a zero input.
     - doc/results/whole_phase.txt: both clock phases at the four corners
   * - R3
     - The common-mode loop had 58.9 degrees at fast_cold on the schematic, too little to lose to the
       extraction.
     - A 300 fF sense lead, 62.5 to 65.9 degrees on the schematic.
     - doc/results/loops_codes.txt; on the extraction, row cmfb_phase_margin 64.1 degrees and row
       stage_phase_margin 61.3 degrees, both at fast_cold (doc/results/signoff.md)
   * - R4
     - tools/corner.py and tools/run_deck.py rebuilt the corner's model lines beside signoff's own.
     - The block benches are [[bench]] entries of complexfilter.toml, run by ``signoff sim``, and the
       home-made header is gone.
     - ``make blocks``, doc/results/blocks.txt
   * - R5
     - ``make`` needed matplotlib, which only .ci/run installed, and failed after a 25-minute run.
     - ``make`` installs requirements.txt first and says what it runs and for how long.
     - ``make`` in a clean clone


Review of the third landing
---------------------------

The landed design of the third landing was read and run by reviewers who had no part in it, each on one
part, beside a clean-clone CI run. No row failed. Findings 26 and 27 need the drawn stages and the
fifth-order margins and stay open here, with the record that stands for them now.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - The logic bench accepted any code within one of the rounded crossing while the search truncates,
       so a search that kept b0 on a low decision passed all 458 cases, as did one discharge cycle, no
       settle cycles and rep_en high during reset.
     - high
     - The bench expects the truncated crossing and accepts its neighbour only where the comparator's
       coin-toss band and the model's step straddle a code (217 of 458 cases). rep_en, rep_dis, rep_chg
       and strobe must stay low through reset in the search bench and the reset test. A checker counts
       the control sequence from reset release (settle, discharge, exactly 16 charge cycles, strobe,
       sample, done). The replica model's discharge follows its switch's time constant (5.7 ns) and vth
       the divider's (44 ns).
     - ``make logic-slips`` (doc/results/logic_slips.txt): b0 kept on a low decision 180 failures, one
       discharge cycle 2506, no settle cycles 538, rep_en high in reset 460; the b0 slip is a planted
       fault of row logic_bench; row logic_bench, 0 failures on the product
   * - 23
     - The model bench's ac grid stopped at 7.5 MHz and the band-edge crossing interpolated across the
       gap to 12.1 MHz, so the model sweep read 5.98 MHz at fast_cold code 0 where the transistors give
       6.52 MHz.
     - medium
     - The model bench takes the transistor benches' grid (145 points from 1.5 to 12.276 MHz), and the
       band-edge crossing refuses an interval wider than one and a half grid steps.
     - tests/test_measure.py (a pole pair whose upper edge falls in a 5 to 12.1 MHz gap is refused);
       ``make model-sweep`` (doc/results/model_sweep.txt): at codes 0, 16 and 31 the model lies 0.24 to
       1.35 % above the transistors at every corner, 6.540 against 6.524 MHz at fast_cold code 0
   * - 24
     - The model's seeds drew the comparator offset alone, from latches between equal 1 kOhm sources, so
       typical landed on code 14 in 989 of 1000 seeds while the transistors spread over ten.
     - medium
     - Each seed draws a comparator offset, a replica-to-filter ratio error and a divider ratio error.
       The offset comes from ten latches, each behind its own copy of the replica's vc and vth sources,
       and the two ratios from a pairing bench of R_rep, the filter's resistors, the divider and the
       banks with the kit's mismatch. The spreads are 0.66 to 0.78 mV, 0.11 % and 0.03 % at one sigma.
     - ``make model-sweep`` (doc/results/model_sweep.txt): over 1000 seeds a corner the model's centre after
       calibration lies within -0.19 to +2.21 %, beside the transistors' 0.27 to 1.18 % over ten seeds
   * - 25
     - The bias mirrors' drains sat 0.13 to 0.54 V above the reference diode's, so each OTA ran at 10.4
       to 11.6 uA of ibias, while the block benches and the model fed it an ideal 10 uA.
     - medium
     - Each mirror has an NMOS cascode whose gate sits 23 kOhm of rppd above the mirror gates, so the
       reference and every mirror share one drain voltage (0.25 to 0.33 V); 1 pF holds the mirror gate
       line. The OTA block benches and the model's OTA deck take their bias from the bias cell.
     - ``make blocks`` (doc/results/blocks.txt, bias_mirrors and bias5_mirrors): every output within
       0.21 to 0.78 % of iref at the four corners; every row of the CI run on the repaired bias
   * - 26
     - The drawn stage has no pin on its edge, 0.4 um Metal4 rails with one via per OTA (25 mV drop),
       antenna ratios of 230 to 255 on b0 and b1, tail mirrors placed AB and I and Q bank columns with
       unequal second moments.
     - high for assembly
     - Open. Repaired with the drawing of stage1 and stage3 from one stage script (ports on the edge,
       5 um rails, the kit's antenna check in make layout, common-centroid tails).
     - signoff/pending, rows stage2-edge, stage1, stage3, calibrator, bias and macro
   * - 27
     - The fifth-order version's input-referred noise is high (ota5's loads behind the 12 dB taken after
       the ladder), its ripple reaches 0.71 dB at slow_cold and its image rejection 56.9 dB.
     - medium
     - Open except for the noise figure, which the noise bench now prints at the code that calibration
       finds, referred to the input at 4.092 MHz.
     - ``make characterise`` (doc/results/characterisation.txt): 219 to 287 nV/rtHz referred to the
       input, 1217 to 1629 uVrms at the output, schematic; stretch row ripple5_stretch
   * - 28
     - A newcomer's ``make`` ran nine minutes without output, doc/passband.png came from whichever seed
       ended last on an old grid, a missing ngspice ended one bench in a traceback, a response scaled by
       1e-15 was measured without complaint, and the datasheet lacked the input and output
       characteristics.
     - medium
     - ``make`` prints each step with its expected time and run folder. doc/passband.png is drawn from
       sample 1 over the whole sweep and names its corner, sample, code and run. spice.run stops on a
       missing ngspice with one line. measure.py reports the gain at 4.092 MHz, and the rows
       passband_gain and passband_gain5 hold it within 1 dB of the design's 0 and 12 dB. The datasheet
       gives input impedance, input common-mode range, output load, gain, group delay, noise density,
       output offset, pin levels, sequences and the centre's drift at a held code.
     - tests/test_benches.py (missing ngspice), tests/test_measure.py (gain of known responses, a
       response scaled by 1e-15); rows passband_gain and passband_gain5; ``make characterise``
   * - 29
     - Fifth-order ripple 1.57 to 1.64 dB at fast transistors, bcs passives, 1.08 V, 85 C: ota5's
       cascodes left saturation (A0 42.3 dB).
     - medium
     - 1.5/3 cascode diode: A0 49.3 dB, ripple 1.15 to 1.21 dB. Open.
     - row ripple5_fast_hot_low
   * - 30
     - Fifth-order common-mode margin 51.0 to 52.1 degrees at fast transistors, bcs passives, 85 C.
     - low
     - Slow common-mode pair degenerated by 14 kOhm, fast error resistor 250 kOhm.
     - rows ota_phase_margin5_fast_hot and cmfb_phase_margin5_fast_hot
