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

Common-mode margin of 58.9 degrees at fast_cold, too little for the extraction
   The 150 fF sense lead left 58.9 degrees in place at fast_cold, 3.9 above the specification's 55,
   and the drawn stage adds capacitance at every node of its two OTAs. More degeneration of the fast
   error pair (65 kOhm) lowered the crossing and lost a degree. Leads of 200, 250, 300 and 400 fF gave
   60.5, 61.7, 62.5 and 63.4 degrees (one OTA, code 0, fast_cold). The lead is 300 fF, which gives 62.5
   to 65.9 degrees over the corners on the schematic and costs 3 degrees of differential margin
   (doc/results/loops_codes.txt).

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

Search one code from the bottom of the bank
   With the fixed part drawn as 49 equal units (0.56% more than the single capacitor it replaced), the
   search found code 1 at slow_hot and 2 at slow_cold, so a mismatch draw could pin it at 0. The fixed
   part is 48 units, which moves every corner up one code (3 at slow_cold, 14 at typical) and keeps C_nom
   at 2 pF, and the replica's fixed part moved with it.

Extracted stage off centre
   With the first two drawn passes the calibrated filter's centre fell 4.2% at typical (code 14) and
   1.4% at fast_cold (code 29), with 0.83 dB of ripple, while the same extraction without its wiring
   capacitors gave 0.05% and 0.35 dB. Two causes showed when the wiring was removed net by net and the
   networks resized in the extracted netlist. The array's wiring added 60 to 230 fF across each bank,
   changing with the code, which no replica trim can follow, and the wiring on the virtual grounds and
   outputs lowered the drawn OTAs' gain-bandwidth below the 190 MHz that their lead capacitors assumed.
   The array's tracks are now shielded from each other (4 to 5 fF of spread over the codes), and the
   drawn stage's resistors and lead capacitors are sized by the same equations for its own GBW_eff of
   140 MHz and its 1.017 C_nom: ripple 0.27 to 0.35 dB and centre within 1.3% at the four corners at the
   codes found. R_rep was then trimmed by 0.95% (segments of 119.05 um), so that the replica crosses half
   an LSB above the extracted filter's ideal code at typical.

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
   tone, where the clocked output comparators decide on an input near zero. Starting the bench clock a
   quarter period later let the run go through, but only hid the cause, which is given under "Output
   comparators undecided at the outputs' common mode". The clock starts at 1.5 us again.

Grid end rounding
   A sweep that ends exactly at 12.276 MHz could fail the grid check through rounding of the last
   point. The grid checks allow a relative slack of 1e-9.

Operating points of hundreds of gmin steps
   The direct Newton iteration never converged from zero on the filter, so every operating point of the
   ac, loop and distortion benches fell back to gmin stepping: 283 iterations at typical and 870 at
   slow_cold, three times for each code of the calibrated bench (op, then one inside each of the two ac
   runs). Each bench now solves one operating point with the direct iteration skipped and sets every
   node voltage of it as a nodeset for its later decks, whose operating points then converge in six
   iterations to the same figures. A calibrated run at slow_cold went from 83 to 47 s.

Bench clock edges as most of the time steps
   A clean-clone CI run took 178 CPU minutes against the 130 of the plan's section on CI time, 59 of
   them in four whole-circuit runs of about 7,900 time steps each. Every edge of the bench clock is
   two breakpoints, after which ngspice restarts from a small step, and the clock gave about 35 steps a
   clock period where nothing else moved. 2.5 us of the filter with its logic held in reset took 176 s
   with the clock, 105 s without it and 102 s with the clock as an XSPICE d_osc on the logic's digital
   side. The digital clock failed in the calibration runs: ngspice rejected a step after the co-simulated
   logic had moved to the edge time, and Icarus cannot go back ("time reversal in Icarus Shim VPI"). The
   clock stays an analog source with 1 ns edges; the whole-circuit bench stops it at the last edge before
   the tones, about eleven cycles after the search ends, when it reaches no analog node, and runs with the
   sparse solver klu, which halved its time at the same figures. klu alone stopped the slow_cold supply
   ramp on a timestep too small at the replica comparator's output; with 1 Tohm from every node to ground
   (rshunt) all four corners go through at both clock phases. klu also stopped the start-up bench at
   slow_cold and slow_hot and ignored the nodesets of the ac benches, so those keep the default solver.
   The calibrated bench no longer simulates the codes beside the one found (calibrated_search does, for
   make blocks and make crossed), and the start-up bench runs at a tolerance of 1e-3 with a 10 ns step.
   The clean-clone run then took 121 to 124 CPU minutes.

Two definitions of the drawn stage
   With stage2 a drawn cell, a bench that also included cells/stage2.spice held two definitions of it,
   and the include order alone decided which one ran. ngspice 45 keeps the first and ignores the later
   one with a warning (a two-definition deck gave 1 mA through the first 1 kOhm, not the second 2 kOhm),
   so nothing failed either way. Levels that the netlist defines are no longer included, and every filter
   bench stops unless its deck and netlist define stage2 exactly once, with wiring capacitors.

Probes not found in the extraction
   The loop bench looked for the extracted OTA's nets in lower-case device lines, but Magic writes X in
   upper case, so it fell back to the schematic's probe names and ngspice found no such device. The search
   ignores case.

Drawn stage
-----------

Gates of a multi-finger transistor left open
   The kit's MOS PCell takes w as the total width and draws each gate finger on its own, with no gate
   contact. LVS found one transistor per finger with floating gates. Each device now joins its fingers
   with a poly bar above the 0.18 um end caps (a first bar on the active edge broke Gat.d and Cnt.f),
   contacted to a Metal1 bar.

Sizes off the 5 nm grid
   The lead capacitors of 2.817 and 5.398 um, the 3.598 and 7.468 um resistors and the 5.714 um
   cascode are no multiples of 5 nm. The PCells draw them as given and DRC flags every edge. The layout
   script rounds each size to the grid, which changes no dimension by more than 0.07% and no capacitance
   by more than 0.15%, well inside the 1% that LVS allows, and rounds every placement the same way.

Buried-layer notch at the well taps
   ntap1 draws its own nBuLay, and under a well wider than 3 um the deck derives nBuLay 1 um inside the
   well's edge. The two met at a 0.48 um neck (NBL.a). Each tapped well now reaches 1 um past the tap's
   nBuLay, so that the derived layer covers it. Wells of different nets, as in the input and error
   quads, are 3.4 um apart, since NBL.c and NBL.d (3.2 and 2.2 um) apply once the derived layer exists,
   not only the 1.8 um of NW.b1.

Via pads notching 0.3 um bars
   A 0.39 um via pad on a 0.3 um drain bar or bus left notches of 0.15 um next to the drain straps and
   the neighbouring pads (M2.b, M3.b). Drain bars and buses are 0.4 um wide.

Far bank's stubs across the array's landings
   With both banks of a half facing their fields from the array's side, the far bank's Metal4 stubs
   crossed the via stacks where the array's tracks and top-plate straps land (M4.b, V3.a). The far
   bank now has its row below its field, reached on Metal2, the top plates come out on TopMetal1 buses
   beside the array, and the dummy ring is tied to vss on Metal3.

Differential buses side by side
   The extraction gave 191 fF between outip and outin and 61 fF between the virtual grounds, because
   adjacent 0.3 um-spaced buses couple about 0.15 fF/um and the channel runs 500 um. Every differential
   pair now has a quiet net between its buses, the virtual grounds have free tracks beside them and
   vss shields in the networks, and the channel pitch is 1 um: 72 to 76 fF between the outputs, 15 to
   17 fF between the virtual grounds, and at most 2.1 fF from any network input to a virtual ground.

Layout script errors that passed
   ``sys.exit`` in a script run by ``klayout -b`` ends with status 0, so a failed build left an old
   GDS in place with make reporting success. The script stops the process with status 1 and an error,
   and make layout deletes the old GDS first.

Fixed part one unit too large
   With the fixed part at 48 units, bit 0's point-symmetric partner was still drawn as a fixed unit, so
   each bank held 80 units against the 79 of the schematic. That slot is now a dummy whose bottom plate
   has its own track to the bank's top-plate bus, so both plates sit on the output and LVS drops it.

Wiring that loaded the OTAs
   The extraction of the first drawn stage (``signoff extract``, wiring capacitors summed per net) held
   252 to 265 fF on each virtual ground, 373 to 448 fF on each output, 116 to 132 fF on the first-stage
   outputs and 157 fF on cmfb, and the stage bench on it gave 52.4 degrees of common-mode margin at
   fast_cold. The OTAs and networks sat at the far ends of a 568 um stage and every net ran through one
   channel. Removing single nets' wiring from the extraction showed that cmfb set the common-mode margin
   (70 degrees without it, 61 without its 19 fF to the input pair's tail beside it), and that the outputs
   and first-stage outputs set the differential margin. Each OTA now sits beside its banks with its input
   field level with them, and the networks sit above the far bank. Inside the OTA the mirrors were
   given 20 um fingers, so that the OTA was 151 um wide instead of 187, the risers between its two
   fields sit at their nets' pins instead of in a bundle at the edge, and cmfb and the first-stage
   outputs have free tracks beside them. The bank tracks run on Metal3 under the units, which took 30
   fF off each virtual ground. The extraction now holds 214 to 224 fF on each virtual ground, 235 to
   278 fF on each output, 44 to 46 fF on the first-stage outputs and 56 fF on cmfb, and the stage bench
   on it gives 64.2 degrees at fast_cold and 66.2 to 66.9 degrees at typical, slow_cold and slow_hot.
   About 90 fF of each virtual ground's figure lies across its own bank (to the bank's switched plates
   and output), as does about 60 fF of each output's.

Differential partners side by side in the array
   Columns in the order ABCD DCBA put each integrator's two banks side by side four times, which gave
   39 fF between outip and outin and 17 fF between the virtual grounds, both doubled in the differential
   loop. The order ACBD DBCA puts an I bank beside a Q bank instead and keeps every bank's centroid at
   the array's centre: 17 and 5 fF.

Latch-up spacing of tall PMOS fingers
   With 20 um fingers the far end of a finger lay more than 20 um from the well tap at the device's
   corner (LU.a). A PMOS with fingers over 10 um got a tap as tall as its fingers, which went when the
   mirrors returned to 10 um fingers.

Drain vias off the grid
   The drain contacts of a 20 um finger were spaced 0.609 um, and rounding each edge of a Via1 to the
   5 nm grid gave 0.185 and 0.195 um cuts (V1.a). The contact heights are rounded before the cuts are
   drawn.

Bank wiring that changed with the code
   The extraction of the second drawn stage held 136 to 167 fF of spread, over the 32 codes, in the
   capacitance between the nets on each bank's output side and those on its virtual-ground side (each
   switched plate counted on the virtual ground when its bit is set and on the output when it is not),
   and up to 227 fF at code 14. The plate tracks ran beside each other and beside the virtual-ground
   track under every column (488 fF plate to plate, 267 fF plate to virtual ground over the four
   banks), the plate buses of each bank field were neighbours, and the bottom plates of units on
   different nets faced each other 0.41 um apart (0.72 fF a pair). Every two tracks under a column now
   have a Metal3 vss shield between them, placed to share the spacing by track length, and the shields
   follow the tracks on Metal4 under the dummy row and on Metal2 or Metal5 out to the bank fields. A
   Metal5 vss line, tied down to a shield, lies between neighbouring units of different nets (row pitch
   6.505 um), and beside differing units of two neighbouring columns of one bank. Each column's top
   plates are joined on TopMetal2 instead of TopMetal1, which took 0.04 fF per unit off the plate to
   output figure. The extraction now gives 4.0 to 4.9 fF of spread and at most 34.6 to 37.1 fF per
   bank. Of what remains, about 0.3 fF per unit lies between each unit's top plate and the margin of its
   own bottom plate, which Magic reports as wiring beside the cap_cmim device (a two-unit column
   extracted alone gives 0.30 fF per unit), so it grows with the units switched in. The coupling went
   to vss: the virtual grounds now carry 272 to 286 fF of wiring, the outputs 254 to 291 fF and each
   switched plate up to 183 fF to vss, and the stage bench gives 62.5 degrees at fast_cold and 64.8 to
   66.2 degrees at typical, slow_cold and slow_hot.

A Metal4 shield under the bottom plates
   A vss plane on Metal4 between the tracks and the units, open only at each unit's drop, cut the plate
   to track coupling to 0.01 fF per unit and track, but put each bottom plate 2.8 fF from vss and the
   virtual grounds near 430 fF. The plane was left out. With vss Metal3 shields beside each track the
   coupling is 0.07 fF per unit and track.

Code lines that shielded only their own bits
   The bank field puts a code line between every two plate buses, but each code line ended at its last
   gate while the plate buses run across the whole array, so neighbouring plates still met over most of
   their length (2 fF a pair). The code lines and the vss bus now run as far as the plate buses.

Tie stubs across the near bank's plate buses
   The near bank has its row away from the array, and with the output bus next to the array the ten
   tie stubs of the output crossed every plate bus, which gave 0.7 to 1.7 fF more from the output to
   each plate than in the far bank. The near bank's field is drawn in the reverse order, so that the
   output bus lies next to its row as in the far bank.

Array vss line against the OTA's at the channel
   The taller array put its vss line, 0.95 um past the dummy row, 0.5 um from the OTA's vss stub where
   both land on the channel's vss track, and the two via pads left a 0.11 um notch (M3.b). The line
   now runs 0.45 um past the dummy row.

Shield vias beside the track vias at the exit
   The Metal4 to Metal5 vias of the far bank's shields sat level with the tracks' vias, 0.19 um apart
   (M4.b, M5.b). They are placed 0.7 um further out.

Fingers wider than the MOS model covers
   Drawn with PMOS fingers of 30 to 40 um and NMOS fingers of up to 24 um, the extraction held 218
   transistors instead of 458, but the extracted stage settled with its outputs at 0.60 V instead of
   0.36 V and the stage bench gave 39.7 degrees at typical. The kit's MOS parameters are valid for
   fingers of 0.15 to 10 um, and above about 15 um the PMOS current per um falls steeply. At L = 1 um
   and 0.47 V of gate drive it is 0.66 uA/um with 10 um fingers, 0.50 with 20 um and 0.12 with 30 um,
   so the wide mirrors delivered a fraction of their current. No finger drawn anew is wider than 10 um.
   Each bank switch is one finger (bit 4 two of 6.4 um), and the input pair, cascodes and drivers have
   fingers of 10, 10 and 9.6 um. The loads keep the 6 um fingers of the cmfb diode, because the
   model's current per um at their bias still rises by a quarter from 6 to 10.5 um and unequal fingers
   would change the mirror ratio. The extraction now holds 314 transistors.

Error tails beside 20 um mirrors
   The bias diode and the mirrors on ibias kept the 20 um fingers of the earlier layout, where the model
   gives a quarter less current per um than at the 10 um of the schematic, while each error tail was
   one 10 um finger. In the extracted stage at typical the error tails carried 6.65 uA instead of 5 uA,
   and every other ratio of the bias was off by the model's finger-width dependence. Every mirror on
   ibias and the slow pair now have the schematic's 10 um fingers, which takes the extraction from 314
   to 420 transistors. The slow tail moved into the PMOS row beside its pair, so that the OTA is 153 um
   wide and 135 um tall instead of 151 by 155, and the stage 105,200 um2 instead of 104,700. At the
   operating point of the stage bench at typical every mirror of the extraction carries its schematic
   current within 0.05%: 5.01 uA in each error tail, 30.06 uA in the slow tail, 59.7 uA in each input
   tail and 144.2 uA in each output source, with 10 uA into ibias. The output sources lie 3% above
   their nominal 140 uA in the schematic too, because their drains sit 0.85 V below vdd.

Drain beside a tall tap
   A PMOS of one finger with a tap as tall as the finger had its drain strip next to the tap, which
   doubled the wiring between drain and source (4.4 against 2.2 fF for one 30 um finger drawn alone,
   13.5 against 7.5 fF from xp to sourcep in the stage). Where a transistor with its own tap has an odd
   number of fingers, the strip beside the tap is now a source.

Short parts far from their field
   A row placed all its parts on one origin line, so the 10 um cascodes left the 6 um loads 4 um
   further from the lower field, and their longer gate and drain stubs added 9 fF to cmfb. In the OTA
   each part now has its pin edge in line with the tallest part's, which also shortens the input
   pair's stubs. The extraction holds 41 to 44 fF on the first-stage outputs, 53 fF on cmfb, 266 to
   280 fF on the virtual grounds and 256 to 293 fF on the outputs, and the stage bench gives 62.1
   degrees at fast_cold and 64.4 to 65.9 degrees at typical, slow_cold and slow_hot.

Tall switches in the bank rows
   A bank switch of one 12.8 um finger made its row 12 um taller, and the stubs of the ties grew with
   it, which added 1.9 fF from each switched plate to the output and took the bank maximum to 45 fF.
   The switches now lie along the row with their fingers in x, and the banks keep their height, with
   4.1 to 5.2 fF of spread and at most 33.9 to 36.4 fF per bank.

Taps of the 14-finger sources
   A 14-finger output source with its well tap at one corner had its far fingers 21 um from the tap
   (LU.a). The bias diode and the mirrors on ibias share one well, so that the tap of each one's
   neighbour lies beside its far fingers.

Riser beside a stub of its own net
   A riser was placed where no Metal4 stub of another net was near, and one landed 0.15 um from a stub
   of its own net on the same bus (M4.b). Risers keep 0.7 um from every stub but one in the same place.

Common-mode margin from the error tails' wiring
   With the error tails drawn beside their pairs the stage bench gave 58.2 degrees of common-mode margin
   at fast_cold, against 62.1 before. The error tails' 5 uA, where the earlier layout gave them 6.65
   uA, cost about 2 degrees (the same extraction with 13.3 um tails gave 60.2). Most of the rest went
   with the 9 fF between the two error tails' buses, which had run side by side across the OTA and were
   now short (0.25 fF). That wiring lies across the 50 kohm between the error tails and raises the
   error pair's gain near the loop's crossing: 10 fF added there in the extracted netlist gave 2.5
   degrees, 20 fF gave 5 degrees. The error tails now sit at the far end of the PMOS row from their
   pairs, which leaves 13 fF between their buses. The stage bench gives 61.3 degrees at fast_cold and
   63.7 to 64.9 degrees at typical, slow_cold and slow_hot. Note that this margin rests on wiring that
   the schematic does not hold.

Layout build lost to a file of another build
   A clean-clone sign-off run failed the Miller fault, because its copy of the project could not draw
   stage2: the kit's PCell library writes each preprocessed PCell module to a fixed name in TMPDIR and
   deletes it after loading, and the layout fault of another copy, built at the same time, deleted
   /tmp/via_stack_code_pre.py under it. Every KLayout run of the layout targets now gets its own temporary
   folder under build/layout.

Model, logic and flow
---------------------

Model stepped with a step of delay
   The first real-number filter stepped every integrator from the states at the start of the step, so
   each coupling carried about half a step of delay. The centre moved with the step: +1.41 % at 0.05 ns,
   +1.49 % at 0.1 ns and +1.72 % at 0.25 ns against about +1.33 % in the limit, the same lag that the
   model is meant to show from GBW_eff. Heun's method, with the currents at both ends of the step
   averaged, gives +1.33 % at 0.05 ns and +1.35 % at 0.25 ns, so the model steps at 0.25 ns.

Unknown code before the logic's first clock
   The filter model computed its coefficients from the code while cal_ctrl still held it unknown, before
   its first clock edge in reset, and every state became NaN for the rest of the run. The model now holds
   its states and coefficients while the code is unknown.

Current reference of the OTA bench reversed
   The model's OTA deck sourced its 10 uA into ibias instead of sinking it from the node, and the open
   loop read -55.7 dB. The deck takes the reference as the block benches do.

StrongARM latches on shared sources
   Sixteen latches on one pair of 1 kohm sources gave offsets of -0.9 to +3.6 mV, one of them beyond the
   4 mV ramp, because every latch's kickback fell on the same nodes. Each latch has its own sources now.

Gear at the latch clock edge
   The offset deck stopped with a timestep too small on the clock node, through a buffer cell or 100 ohm,
   at fast_cold with gear at a tolerance of 1e-3 and at slow_cold at 5e-4. At 1e-4 it ran at every corner
   but took 71 s. Trapezoidal integration at 5e-4 runs through at both in 30 to 40 s.

Decision memory in a one-way ramp
   With the input ramped up only, every decision followed a low one, and the sixteen offsets averaged
   +1.1 mV at each corner. Ramped up and then down, with the two thresholds of each latch averaged, the
   mean is +0.5 to +0.65 mV.

Power grid on a narrow core
   The first floorplan of cal_ctrl, a 55 um core, stopped at power-grid generation (PDN-0185), because the
   platform's TopMetal2 stripes, at a 75.6 um pitch and a 13.6 um offset, need a core wider than about
   54 um. A 65 um core at 56 % utilisation passes.

Fifth-order version
-------------------

Common-mode margin of 28 to 30 degrees in ota5
   With its first-stage loads at L = 1 um, the cmfb diode's pole fell near the common-mode crossing and the
   margin in the integrator bench was 28 to 30 degrees. Loads at L = 0.75 um and a 200 kOhm fast error
   resistor, which puts the crossing at 14 to 24 MHz, gave 66 to 70 degrees.

A0 of 46 dB at slow_hot with strong degeneration
   With gm times the per-side degeneration at 2.3, the open-loop gain at slow_hot fell to 46 dB, because
   the NMOS cascode side has little headroom and the thin-oxide devices little gain there. A PMOS cascode
   on each input device, gate at vss and body at vdd, and 6 kOhm between the tails bring it to 50.8 dB.

GBW spread of ota5 against a fixed target
   ota5's gain-bandwidth in place runs from 89 MHz (slow_hot) to 148 MHz (fast_cold), 1.66 to 1, which a
   phasor model with fixed lead capacitors reads as 1.2 dB of ripple. The lead capacitors are cap_cmim on
   rppd and follow the same corners, so the figure that sets the ripple is the ratio of the OTA's GBW to the
   leads' own corner frequency, 0.947 to 1.113. The filter measured 0.33 to 0.71 dB.

IF gain stage with 47 degrees of differential margin
   The IF stage's feedback resistor and the capacitance of its virtual ground (the input lead capacitor and
   the OTA's input) made a pole in the feedback factor near 13 MHz, and the loops bench gave 47 degrees for
   the IF stage with an early ota5. An 80 fF capacitor across each feedback resistor holds the feedback
   factor flat, and the input lead capacitor was sized again for a flat gain with it. The IF stage's
   differential loops are now the best of the twelve (84 to 90 degrees).

Phase margin a turn too high
   The loops bench of the fifth-order version first read 426 to 435 degrees for four of its twelve OTAs.
   Its sweep started at 1 MHz, where their loop phase is already past -180 degrees, and the margin was
   taken a whole turn from the unwrapped phase. The margin is now brought into -180 to 180 degrees, and a
   test holds a loop that starts past half a turn.

Start-up that rang for 3.7 us at slow_hot
   After the start from vdd, the falling tails of the slow error pairs coupled through the reference gates
   of all twelve OTAs onto vcm, which sagged by 80 mV behind the 24.7 kOhm divider and 4 pF. The slow pairs
   then held the outputs low until their filtered gates reached the sagging vcm, and the outputs overshot
   into the input pairs' headroom limit three times, with ngspice stopping on a timestep too small at
   typical and slow_cold. The vcm capacitor of bias5 went to 16 pF, which cuts the sag to about 50 mV and
   brings start-up to 1.1 to 1.45 us, for about 0.7 degrees of common-mode margin.

Common-mode margin of ota5 taken at the wrong code
   The fifth-order loops bench first ran the common-mode loop at code 0, where it is worst for the
   third-order OTA. Both codes at every corner (doc/results/loops_codes.txt) showed ota5's common-mode loop
   worst at code 31, by up to 1.5 degrees (58.0 against 59.5 degrees at slow_cold), so loops5 ran both
   loops at code 31. With the 1.5/3 cascode diode the common-mode loop at slow_hot is worst at code 0, by
   0.3 degrees, so loops5 now runs the common-mode loop at both codes.

Ripple of 1.57 to 1.64 dB at fast transistors and 85 C
   At fast transistors with bcs passives, 1.08 V and 85 C the second-stage driver's gate, which is the
   first-stage output, sits at 0.318 V. The 1.2/4 cascode diode held the loads' drains at 0.212 V, 64 mV
   above their saturation voltage, and left the NMOS cascodes 0.105 V against the 0.175 V they need, so
   ota5's open-loop gain fell to 42.3 dB (``make crossed``). Each integrator then carried a phase lead
   falling as 1/f (+0.70 degrees at 3.092 MHz, -0.29 at 5.092 MHz in the integrator bench), and the ladder
   tilted the passband up by 1.57 to 1.64 dB over the four seeds of row ripple5_fast_hot_low. The tilt
   also put the passband maximum on the upper edge's peak, and the centre read 5 to 11 % high. Five
   changes were tried, each with two seeds of calibrated5 at the four corners and at the crossing, and
   loops5 at the four corners:

   * cascodes 60/1 with a 3.5/4 diode: 51.2 dB and 1.25 to 1.28 dB at the crossing, but the cascodes'
     drain capacitance on the first-stage output cut the gain-bandwidth by 4 to 6 %, and the ripple at
     slow_hot rose from 0.61 to 0.64 dB to 0.74 to 0.77 dB. Left out.
   * the same with 158 fF of Miller capacitance: 0.96 to 0.98 dB at the crossing, but 0.84 to 0.88 dB at
     slow_cold and a common-mode margin of 52.0 degrees at fast_cold, below the 55 of its row. Left out.
   * cascodes 40/1 with a 2.75/4 diode: 1.19 to 1.22 dB at the crossing and 0.68 to 0.71 dB at slow_hot.
     Left out.
   * a 1.8/4 diode alone: 1.16 to 1.19 dB at the crossing, the corners unchanged.
   * a 1.5/3 diode alone, which is kept: it holds the loads' drains within 5 mV of their saturation
     voltage at every corner and gives the cascodes the rest, 0.167 V at the crossing. The gain there is
     49.3 dB, and 50.5 to 56.1 dB at the four corners (50.8 to 57.3 before). The crossing reads 1.15 to
     1.21 dB over the four seeds of the row, and with two seeds the corners' ripple stays within 0.01 dB
     of where it was. The common-mode margin at fast_cold fell by 1.8 degrees, to 56.4.

   With the gain back, the integrator's phase error at the crossing runs from +0.17 degrees at 3.092 MHz
   to -0.42 at 5.092 MHz, a lag that the lead capacitors leave. ota5's gain-bandwidth falls by about
   16 % from -20 to 85 C, through the input pair's transconductance behind the degeneration and the second
   stage's gain into the 12 kOhm load, while the leads' rppd and cap_cmim corner moves by 2 %. At bcs
   passives and 85 C the ratio of the two is 0.91 (0.95 to 1.12 at the four corners), where it read 1.09
   before only because the low gain's phase lead offset the lag at 4.092 MHz. A bias that tracks the
   resistors over temperature would narrow that spread, and ota5 takes a fixed current from the bias
   tree. The row stays in signoff/pending with its figure.

Common-mode margin of 51.0 to 52.1 degrees at fast transistors and 85 C
   With the 1.5/3 cascode diode the first stage kept its common-mode gain at fast transistors and 85 C as
   well as its differential gain, and ota5's common-mode loop crossed at 16.7 MHz with 51.0 degrees at
   1.08 V and 52.1 at 1.32 V (rows ota_phase_margin5_fast_hot and cmfb_phase_margin5_fast_hot, loops5
   with bcs passives, worst at code 0 on stage 5). The loop's error signal is gm_f + gm_s/(1 + s tau):
   the degenerated fast pair and the slow pair behind the 400 kOhm and 2 pF of its sense gate. Above
   1/tau the slow path lags by atan(gm_s/(gm_f w tau)), which is 8 degrees at 16.7 MHz for the ratio of 12
   that the two pairs had there, and the loop's higher poles, lower at 85 C, took more as the crossing
   rose. Each change below was run through loops5 on the I side of every stage at the four corners and at
   85 C, 1.08 and 1.32 V with fast transistors and bcs passives (the Q side mirrors it without mismatch):

   * a 250 kOhm fast error resistor alone: the crossing fell to 14.3 MHz and the margin there rose to
     55.6 degrees, but slow_cold fell to 54.3, where the slow path's lag grows as the crossing falls.
     Left out.
   * the slow pair's tail at 5 uA, alone and with 250 kOhm: 61.4 degrees or more everywhere, but the
     cmfb diode then carries 5 uA against the 7.5 uA that its 1:4.5 mirror into the loads needs, and the
     output common mode sat 50 to 70 mV from vcm. Start-up did not settle, the whole circuit stopped on
     a time step at two corners and the ripple read 2.1 to 2.6 dB. Left out.
   * the slow gate's resistor at 800 kOhm with 250 kOhm: 63.8 degrees or more, but start-up at
     slow_cold took 2.79 us (1.45 before) with a second excursion of 0.73 V after the first release;
     600 kOhm gave 60.3 degrees and 2.35 us with the same excursion. Left out.
   * the slow pair on split 5 uA tails with 14 kOhm between them, beside about 18 kOhm of 1/gm, and
     250 kOhm in the fast pair, which is kept. The ratio of the pairs' gm is 9 at typical, the loop crosses
     at 8.6 to 17 MHz, and the margin is 59.9 degrees at 1.08 V, 61.6 at 1.32 V and 63.8 to 68.3 at the
     four corners. The currents of both pairs, the start-up (1.08 to 1.45 us) and the supply current are
     unchanged, and the output common mode stays within 10.1 mV of vcm over the 20 runs of calibrated5
     (7.8 mV with the slow pair undegenerated). With 225 kOhm in place of 250 the crossing read 57.3
     degrees.

   With the kept change row ripple5_fast_hot_low reads 1.125 to 1.191 dB (1.146 to 1.215 before) and the
   ripple at the four corners 0.41 to 0.66 dB, from calibrated5 with four seeds. The added devices move
   the order of the mismatch draws, so a seed is not the same draw as before, and the image rejection at
   the worst seed moved from 52.7 to 59.0 dB.

Start-up bench at slow_cold for 6.7 minutes
   With the slow pairs on split tails, the start-up bench's operating point with every output held at vdd
   failed dynamic and true gmin stepping at slow_cold and fell to source stepping, and the run took
   6.7 minutes against the bench's limit of 10 in the CI run of c49b21a (1.8 before). 1 TOhm from every node to ground (rshunt) lets dynamic
   gmin stepping find it; the run takes 1.5 minutes on an idle machine and settles at the same 1.445 us.

Bias tree and block benches
---------------------------

OTAs 4 to 16 % above their design current
   The six mirrors of the bias tree were plain 1:1 copies of the reference diode, with their drains on
   the OTAs' bias diodes 0.13 to 0.54 V above the reference's drain, so each OTA ran at 10.4 to 11.6 uA
   of ibias while the block benches and the model fed it an ideal 10 uA. Every mirror now has an NMOS
   cascode whose gate sits 23 kOhm of rppd above the mirror gates, so the reference and every mirror
   share one drain voltage. Each output is within 0.8 % of iref at every corner, and the whole
   circuit's supply current at typical fell from 3.102 to 2.836 mA.

Operating point of six loaded OTAs
   The bias_mirrors bench first solved an operating point of the bias tree with six OTAs in resistive
   feedback. It stopped at slow_hot with gmin stepping and at fast_cold (twelve ota5) with source
   stepping too. The bench now ramps the supply and the reference from zero and reads the currents at
   the end of a 4 us transient.

Start-up stopped on the cascode gate line
   With the cascoded mirrors the start-up bench stopped at slow_hot with a timestep too small on the
   iref node, 1.08 us into the recovery, when the OTA outputs fell from vdd and their bias lines kicked
   the shared cascode gate line through the cascodes' overlap capacitance. A 1 pF cap_cmim on that line
   let the start-up through, but the whole-circuit bench at typical then stopped the same way at 0.90 us,
   during the supply ramp, as the first OTA outputs swung. The bias nodes themselves sat still in both
   runs. The 1 pF went to the mirror gate line instead, which sets every OTA current and is the line
   whose noise and kicks matter, and both runs go through.
