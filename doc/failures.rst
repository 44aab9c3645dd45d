Design failures
===============

Each failure met while building the design is kept here with its cause and its fix.

OTA
---

Low gain with simple first-stage loads
   A0 was 36 dB, because the thin-oxide NMOS has a very low output resistance at the 0.2 to 0.35 V
   drain voltage of the first stage. Cascoded first-stage loads, with a 0.9/2 diode that sets the
   cascode gate near 0.6 V, raised it to 52 dB.

Output common mode 24 mV low at slow_cold
   The CMFB diode's drain voltage did not match the loads'. A cascode scaled to 20 uA was put in the
   diode branch.

Common-mode loop with 17 degrees of phase margin
   The loop's transconductance was the error pair's gm/Id times the whole controlled load current.
   Fixed loads were split off first, which broke start-up (50 uA of fixed load outweighed 20 uA of
   injection and the outputs stayed at vdd). The error pair was instead given split tails with 100 kOhm
   of degeneration between them.

Output common-mode offset of 53 mV
   The degeneration made the loop sensitive to a 3% tail ratio error of L = 0.5 um PMOS mirrors at
   different drain voltages. The mirrors went to L = 1 um units and the error pair to 20/0.5, which left
   1 to 5 mV.

Differential phase margin of 44 degrees at Cc = 0.2 pF
   A sign error in the current-injection ratio and a measure that caught the 20 kHz crossing of the DC
   servo first reported 110 degrees. With both fixed, Cc went to 0.4 pF and Rz to 2 kOhm (74 degrees).

Latch with every output at vdd
   With the virtual grounds at vdd every PMOS input pair is off, the first-stage outputs fall to vss
   and the second stages hold their outputs high. A CMFB that only steers the first-stage NMOS loads
   cannot leave this state. The reference half of the error pair now feeds the first-stage outputs
   directly, so a high output common mode pulls the first stage up.

Output common mode 60 to 130 mV from vcm under mismatch
   The degenerated error pair turned a mirror-ratio error of about 1 uA into 50 to 100 mV of output
   common-mode error, which the calibrated bench caught at mismatch seeds 2, 5 and 10. The error pair
   was split in two: a fast pair at 5 uA a side with 50 kOhm between its tails sets the loop crossing
   and keeps the start-up path, and an undegenerated slow pair whose sense gate is filtered by
   400 kOhm and 2 pF gives about twelve times the DC gain. Two small PMOS clamps keep the filtered gate
   near the sense node at power-up. The error is now within 9 mV over 40 seeds at every corner.

Slow pair doublet near the crossing
   A strong slow pair with the fast pair still at 100 kOhm put the doublet's zero near the crossing,
   with 51.5 degrees of common-mode margin at slow_cold. 50 kOhm in the fast pair raised the crossing
   to 19 MHz and the margin to at least 61.8 degrees. A 4 pF filter capacitor on the slow gate failed
   start-up at slow_hot and was cut to 2 pF.

Common-mode margin of 52.9 degrees at fast_cold in place
   With the OTA in the filter the common-mode loop crossed at 24 MHz with 52.9 degrees at fast_cold
   (loops bench of the sign-off run, no mismatch), below the 55 of the specification, although
   the block bench had shown 61.8. The lead capacitors across the 50 kOhm sense resistors went from
   40 fF to 150 fF, which gave 58.9 degrees at fast_cold in the same bench.

Start-up bench that locked up on its own loads
   The first start-up bench tied 12 kOhm loads to vcm, which pulled the vcm divider to 1.04 V and held
   the error pair off. The loads now go to the OTA's own outputs, as in the filter.

Bank, replica and comparator
----------------------------

Slow latch flipped a 5 mV decision
   Latch pairs of L = 1 um regenerated so slowly that both latch nodes sat near 0.5 V and kickback
   turned the decision around. The latch pairs are short-channel (NMOS 16/0.5, PMOS 24/0.35).

Common-mode kickback turned into an offset at the corners
   The channel charge of the 64 um2 input pair kicks both inputs by about 40 mV. With the capacitance
   on vc and vth differing by 20% at the code found over the corners, this became an offset of +3 to
   -1.5 mV. A weak 0.5/2 tail keeps the pair near threshold until the latch commits, which leaves
   about 0.75 mV.

Repeated strobes spoiled the offset bench
   Strobing at 16 MHz stacks kickback, which recovers in 35 ns on vth but in about 1 us on vc, and
   left vth 14 mV high at each strobe. The bench bisects the strobe time on the real ramp instead,
   one strobe a run.

Set-reset latch stuck midway
   The symmetric NAND latch stays metastable in the operating point (both outputs at 0.61 V) and
   draws 26 uA. The outn gate has half the pull-up, so the latch settles.

Strobe disturbed the ramp bench
   With the comparator strobing during the crossing sweep, kickback delayed later crossings (code 31
   at fast_cold read 1028.9 ns instead of 1010.5 ns). Crossings are measured unstrobed.

First R_rep 2.1% short
   The replica's capacitance is about 0.98 of four filter banks, because its fixed part is cut to
   offset the junction capacitance on vc, and the search landed near code 14.8 at typical. R_rep was
   trimmed to four segments of 120.2 um, which puts the crossing at code 13.48.

Output slicers
--------------

Output comparators undecided at the outputs' common mode
   The stop of the whole-circuit run at slow_cold with the clock from 1.5 us was reproduced on the
   cells of that time (timestep too small at 10.013 us, 20 ns after a rising clock edge). The outputs
   were loaded by the replica's NMOS-input StrongARM. At the outputs' common mode of 0.31 V its input
   pair sat below threshold with the tail at 60 mV, so a 10 mV input took 26 ns to decide and 1 mV did
   not decide within the 30 ns half period. At that edge the differential Q output was 5 mV, the latch
   nodes crept through mid-rail and drove the set-reset latch slowly through its own
   threshold, where ngspice gave up. Which edge met a zero crossing depended on the clock phase, so
   moving the clock only hid the fault. Every output now carries a PMOS-input StrongARM (slicer),
   which decides within 2.5 ns at slow_cold even on a zero input.

Slicer that repeated its last decision
   The first slicer drove its set-reset latch straight from the latch nodes. The held decision left
   one gate of the set-reset latch conducting and the other off, which loaded set and reset unequally
   and gave more than 4 mV of offset in the direction of the last decision. An inverter on each latch
   node now starts every decision from the same state, and the offset is 1.9 mV sigma over nine
   mismatch seeds at slow_cold.

Calibration logic and measurement
---------------------------------

Comparisons read as redirects
   A ``>`` in a ``.control`` expression is an output redirect in ngspice. ``gt`` is used instead.

Parameters invisible in ``.control``
   ``.param`` values cannot be read in ``.control``. Levels are measured there, or written into the
   deck by the bench script.

Failures that passed silently
   A failed measure keeps its earlier value, and a missing .vvp only prints "Unable to open input
   file" while the run goes on with exit 0. The bench scripts fail on either, and every figure that
   depends on a measure is checked.

Start-up state lost at slow_cold
   The operating point with the OTA outputs and virtual grounds held at vdd fell back to gmin
   stepping at slow_cold and came out at the normal state, so the start-up row first read a settling
   time of zero. The operating point now gets 1000 iterations, and the start-up post fails any run
   that does not begin at the latch-up state.

Capacitor charge under uic
   ``.ic`` on a node held by cap_cmim does not set the capacitor's charge, because the kit's model has
   a 55 mOhm series resistor to an inner node that starts at 0 V under ``uic``. The start-up bench
   uses ``.ic`` without ``uic``, so the held nodes and every capacitor start from one operating point.

Floating ramp node and slow operating points
   With the replica off, vc was connected only to capacitors and switch junctions, and every
   operating point of the whole circuit at slow_cold fell back to ngspice's transient method (about
   a minute each, so an ac bench over seven codes ran past its time-out). The replica now parks vc at
   vss through a minimum NMOS while rep_en is low. The operating point of the whole circuit with
   its idle comparators still needs gmin or source stepping at slow_cold, so the ac, noise,
   distortion, loop and start-up benches drive the filter level with the code on its bank lines, and
   only the whole-circuit bench, a transient from a supply ramp, carries the calibrator.

Timestep too small at slow_cold
   The whole-circuit and calibration transients stopped with a timestep too small at slow_cold and
   slow_hot under the default tolerance. Every run uses gear integration with reltol = 1e-4.

Whole-circuit run stopped at slow_cold
   With the bench clock starting at 1.5 us, ngspice stopped the whole-circuit run at slow_cold with a
   timestep too small at 10.0 us, 0.9 ns after a clock edge and half a microsecond into the first
   tone, where the clocked output comparators decide on an input near zero. The bench clock now starts
   a quarter period later, so the comparators sample the tone at another phase, and the run goes
   through at all four corners (``signoff sim ... whole`` at each corner after the change).

Grid end rounding
   A sweep that ends exactly at 12.276 MHz could fail the grid check through rounding of the last
   point. The grid checks allow a relative slack of 1e-9.
