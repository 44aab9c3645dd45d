.subckt slicer inp inn clk outp outn vdd vss

* clock inverter
* kit inv_1 sizes
xclkp clkb clk vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit inv_1 sizes
xclkn clkb clk vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* input pair
* pmos, since the inputs sit at 0.29 vdd, below an nmos pair's threshold at slow_cold
* 3 um2 for 1.8 mV sigma, under 1% of the 600 mV output at 3 sigma; 9 fF idle and 38 fF deciding, small beside stage 3's 0.7 pF
xinputp drainp inp tail vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* 3 um2 for 1.8 mV sigma, under 1% of the 600 mV output at 3 sigma; 9 fF idle and 38 fF deciding, small beside stage 3's 0.7 pF
xinputn drainn inn tail vdd sg13_lv_pmos w=6u l=0.5u ng=2 ad=1.14p as=2.04p pd=6.76u ps=13.36u
* weak, so the pair integrates for about a nanosecond before the latch takes over, which keeps the latch's offset small
* off with the clock low and every node at vss, so the slicer draws no static current
xtail tail clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* regenerative latch
* short channel, decides within 2.5 ns at slow_cold against a 30 ns half period
xlatchps set reset drainn vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* short channel, as its partner
xlatchpr reset set drainp vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* short channel, decides within 2.5 ns at slow_cold against a 30 ns half period
xlatchns set reset vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* short channel, as its partner
xlatchnr reset set vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset to vss while the clock is low
* 0.5 um empties each node within a few ns
xresetss set clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5 um empties each node within a few ns
xresetsr reset clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5 um empties each node within a few ns
xresetdp drainp clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* 0.5 um empties each node within a few ns
xresetdn drainn clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* buffers
* the held decision would load set and reset unequally and turn into offset, so each side sees an inverter
* that starts every decision in the same state; kit inv_1 sizes
xbufsp setb set vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit inv_1 sizes
xbufsn setb set vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* kit inv_1 sizes
xbufrp resetb reset vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit inv_1 sizes
xbufrn resetb reset vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

* nand set-reset latch, holding the decision while the clock is low
* kit nand2_1 sizes
xnandpa outp setb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit nand2_1 sizes
xnandpb outp outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit nand2_1 sizes
xnandpc outp setb stackp vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* kit nand2_1 sizes
xnandpd stackp outn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* kit nand2_1 sizes
xnandna outn resetb vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* half pull-up breaks the symmetry, so the operating point lands in a stable state
xnandnb outn outp vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
* kit nand2_1 sizes
xnandnc outn resetb stackn vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* kit nand2_1 sizes
xnandnd stackn outp vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

.ends slicer
