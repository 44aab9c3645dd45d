.subckt strongarm inp inn clk outp outn vdd vss

* input pair
* 64 um2 for 0.69 mV sigma
xinputp drainp inp tail vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* 64 um2 for 0.69 mV sigma
xinputn drainn inn tail vss sg13_lv_nmos w=32u l=2u ng=4 ad=6.08p as=8.48p pd=33.52u ps=50.12u
* weak tail holds the pair near threshold until the latch commits, which delays most of the kickback past the decision
xtail tail clk vss vss sg13_lv_nmos w=0.5u l=2u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* regenerative latch
* 8 um2 for offset, short channel so the latch regenerates ahead of the kickback
xlatchnp setn resetn drainp vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* 8 um2 for offset, short channel so the latch regenerates ahead of the kickback
xlatchnn resetn setn drainn vss sg13_lv_nmos w=16u l=0.5u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u
* 8.4 um2 for offset, short channel so the latch regenerates ahead of the kickback
xlatchpp setn resetn vdd vdd sg13_lv_pmos w=24u l=0.35u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
* 8.4 um2 for offset, short channel so the latch regenerates ahead of the kickback
xlatchpn resetn setn vdd vdd sg13_lv_pmos w=24u l=0.35u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* reset
* 1 um precharges within a few ns
xresetsp setn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1 um precharges within a few ns
xresetsn resetn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1 um precharges within a few ns
xresetdp drainp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 1 um precharges within a few ns
xresetdn drainn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* nand set-reset latch
* kit nand2_1 sizes
xnandpa outp setn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit nand2_1 sizes
xnandpb outp outn vdd vdd sg13_lv_pmos w=1.12u l=0.13u ng=1 ad=0.3808p as=0.3808p pd=2.92u ps=2.92u
* kit nand2_1 sizes
xnandpc outp setn stackp vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* kit nand2_1 sizes
xnandpd stackp outn vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* half pull-up breaks the symmetry, so the operating point lands in a stable state
* a symmetric latch stays metastable in the operating point and draws 26 uA
xnandna outn resetn vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
* half pull-up breaks the symmetry
xnandnb outn outp vdd vdd sg13_lv_pmos w=0.56u l=0.13u ng=1 ad=0.1904p as=0.1904p pd=1.8u ps=1.8u
* kit nand2_1 sizes
xnandnc outn resetn stackn vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u
* kit nand2_1 sizes
xnandnd stackn outp vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 ad=0.2516p as=0.2516p pd=2.16u ps=2.16u

.ends strongarm
