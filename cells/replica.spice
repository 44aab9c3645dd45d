.subckt replica b0 b1 b2 b3 b4 rep_en rep_dis rep_chg vc vth vdd vss

* four filter banks on the ramp
xbank0 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xbank1 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xbank2 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xbank3 vc vss b0 b1 b2 b3 b4 vdd vss capbank

* fixed parts
* each is the filter's 48 units less 90 fF, a quarter of the ramp node's own capacitance, so the ramp tracks the filter bank at every code
xfixed0 vc vss cap_cmim w=31.20u l=31.20u
xfixed1 vc vss cap_cmim w=31.20u l=31.20u
xfixed2 vc vss cap_cmim w=31.20u l=31.20u
xfixed3 vc vss cap_cmim w=31.20u l=31.20u

* charge path
* minimum inverter, static gate load only
xchargeinvn chargen rep_chg vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum inverter, static gate load only
xchargeinvp chargen rep_chg vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* 120 ohm, 0.1% of r_rep, on the supply side to keep its junctions off vc
xcharge head chargen vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4 ad=3.8p as=5.3p pd=21.52u ps=32.12u
* a quarter of r_rep at the filter resistor width, trimmed so the search centres its half-lsb quantization on the extracted filter at typical
xrep0 head rep1 vss rppd w=1u l=119.05u
* a quarter of r_rep at the filter resistor width, trimmed so the search centres its half-lsb quantization on the extracted filter at typical
xrep1 rep1 rep2 vss rppd w=1u l=119.05u
* a quarter of r_rep at the filter resistor width, trimmed so the search centres its half-lsb quantization on the extracted filter at typical
xrep2 rep2 rep3 vss rppd w=1u l=119.05u
* a quarter of r_rep at the filter resistor width, trimmed so the search centres its half-lsb quantization on the extracted filter at typical
xrep3 rep3 vc vss rppd w=1u l=119.05u

* discharge
* 2 um empties 8 pF to below 0.1 mV in two cycles at slow_cold
xdischarge vc rep_dis vss vss sg13_lv_nmos w=2u l=0.13u ng=2 ad=0.38p as=0.68p pd=2.76u ps=5.36u

* park
* vc is held at vss while the replica is off, so the ramp node never floats
* minimum inverter, static gate load only
xparkinvn enable_n rep_en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* minimum inverter, static gate load only
xparkinvp enable_n rep_en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* minimum switch, it only holds the discharged ramp, 0.3 fF of junction on vc
xpark vc enable_n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u

* threshold divider, 12 of 19 units below vth for k = 0.6316
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider0 vdd divider1 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider1 divider1 divider2 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider2 divider2 divider3 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider3 divider3 divider4 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider4 divider4 divider5 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider5 divider5 divider6 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider6 divider6 vth vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider7 vth divider8 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider8 divider8 divider9 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider9 divider9 divider10 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider10 divider10 divider11 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider11 divider11 divider12 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider12 divider12 divider13 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider13 divider13 divider14 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider14 divider14 divider15 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider15 divider15 divider16 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider16 divider16 divider17 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider17 divider17 divider18 vss rppd w=4u l=15.4u
* 1 kohm units of 62 um2 keep each leg above 400 um2 and 4.5 kohm thevenin
xdivider18 divider18 foot vss rppd w=4u l=15.4u
* 16 ohm, 0.13% of the lower leg, taken up in the r_rep trim
xdividerswitch foot rep_en vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u

* vth decoupling, one c_nom per bank so both comparator inputs see 8 pF at code 14
* 2.0 pF, a c_nom
xdecouple0 vth vss cap_cmim w=36.46u l=36.46u
* 2.0 pF, a c_nom
xdecouple1 vth vss cap_cmim w=36.46u l=36.46u
* 2.0 pF, a c_nom
xdecouple2 vth vss cap_cmim w=36.46u l=36.46u
* 2.0 pF, a c_nom
xdecouple3 vth vss cap_cmim w=36.46u l=36.46u

.ends replica
