.subckt capbank top bot b0 b1 b2 b3 b4 vdd vss

* bit 0
* 32.4 fF units, lsb 1.62% of c_nom
xunit0_0 top plate0 cap_cmim w=4.595u l=4.595u
* 0.8 um per unit holds ron loss to 0.76% of the unit reactance at slow_cold
xswitch0 plate0 b0 bot vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.272p as=0.272p pd=2.28u ps=2.28u
* minimum tie, it only carries junction charge
xtien0 plate0 b0n top vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum tie, passes top above the nmos reach
xtiep0 plate0 b0 top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvn0 b0n b0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvp0 b0n b0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 1
* 32.4 fF units, lsb 1.62% of c_nom
xunit1_0 top plate1 cap_cmim w=4.595u l=4.595u
xunit1_1 top plate1 cap_cmim w=4.595u l=4.595u
* 0.8 um per unit holds ron loss to 0.76% of the unit reactance at slow_cold
xswitch1 plate1 b1 bot vss sg13_lv_nmos w=1.6u l=0.13u ng=2 ad=0.304p as=0.544p pd=2.36u ps=4.56u
* minimum tie, it only carries junction charge
xtien1 plate1 b1n top vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum tie, passes top above the nmos reach
xtiep1 plate1 b1 top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvn1 b1n b1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvp1 b1n b1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 2
* 32.4 fF units, lsb 1.62% of c_nom
xunit2_0 top plate2 cap_cmim w=4.595u l=4.595u
xunit2_1 top plate2 cap_cmim w=4.595u l=4.595u
xunit2_2 top plate2 cap_cmim w=4.595u l=4.595u
xunit2_3 top plate2 cap_cmim w=4.595u l=4.595u
* 0.8 um per unit holds ron loss to 0.76% of the unit reactance at slow_cold
xswitch2 plate2 b2 bot vss sg13_lv_nmos w=3.2u l=0.13u ng=4 ad=0.608p as=0.848p pd=4.72u ps=6.92u
* minimum tie, it only carries junction charge
xtien2 plate2 b2n top vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum tie, passes top above the nmos reach
xtiep2 plate2 b2 top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvn2 b2n b2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvp2 b2n b2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 3
* 32.4 fF units, lsb 1.62% of c_nom
xunit3_0 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_1 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_2 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_3 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_4 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_5 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_6 top plate3 cap_cmim w=4.595u l=4.595u
xunit3_7 top plate3 cap_cmim w=4.595u l=4.595u
* 0.8 um per unit holds ron loss to 0.76% of the unit reactance at slow_cold
xswitch3 plate3 b3 bot vss sg13_lv_nmos w=6.4u l=0.13u ng=8 ad=1.216p as=1.456p pd=9.44u ps=11.64u
* minimum tie, it only carries junction charge
xtien3 plate3 b3n top vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum tie, passes top above the nmos reach
xtiep3 plate3 b3 top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvn3 b3n b3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvp3 b3n b3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

* bit 4
* 32.4 fF units, lsb 1.62% of c_nom
xunit4_0 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_1 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_2 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_3 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_4 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_5 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_6 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_7 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_8 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_9 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_10 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_11 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_12 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_13 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_14 top plate4 cap_cmim w=4.595u l=4.595u
xunit4_15 top plate4 cap_cmim w=4.595u l=4.595u
* 0.8 um per unit holds ron loss to 0.76% of the unit reactance at slow_cold
xswitch4 plate4 b4 bot vss sg13_lv_nmos w=12.8u l=0.13u ng=16 ad=2.432p as=2.672p pd=18.88u ps=21.08u
* minimum tie, it only carries junction charge
xtien4 plate4 b4n top vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum tie, passes top above the nmos reach
xtiep4 plate4 b4 top vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvn4 b4n b4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
* minimum inverter, static load only
xinvp4 b4n b4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u

.ends capbank
