.subckt bias iref ib1 ib2 ib3 ib4 ib5 ib6 vcm vdd vss

* reference, a diode through its cascode
* the resistor lifts the cascode gates above the mirror gates, so the reference and every mirror
* share one drain voltage whatever the ota bias diode leaves on each output
Xrlift iref mirrorgate vss rppd w=1u l=90u  $ about 23 kohm, 0.23 V keeps the drains near 0.25 V
Xmcascoderef mirrorgate iref cascoderef vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 0.1 V vdsat, its gain holds the drains within a few mV
Xmreference cascoderef mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long channel for 1:1 mirror accuracy
Xcgates mirrorgate vss cap_cmim w=25.82u l=25.82u  $ 1 pF on the line that sets every current, against what the six bias lines kick into it

* cascoded mirrors to the ota bias diodes
Xmmirror1 drain1 mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror2 drain2 mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror3 drain3 mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror4 drain4 mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror5 drain5 mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror6 drain6 mirrorgate vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmcascode1 ib1 iref drain1 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches the reference cascode
Xmcascode2 ib2 iref drain2 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches the reference cascode
Xmcascode3 ib3 iref drain3 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches the reference cascode
Xmcascode4 ib4 iref drain4 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches the reference cascode
Xmcascode5 ib5 iref drain5 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches the reference cascode
Xmcascode6 ib6 iref drain6 vss sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ matches the reference cascode

* common-mode reference
Xrupper vdd vcm vss rppd w=1u l=329.4u  $ upper leg, 10 uA at 1.2 V
Xrlower vcm vss vss rppd w=1u l=134.4u  $ lower leg, 0.29 of vdd
Xcdecouple vcm vss cap_cmim w=51.59u l=51.59u  $ 100 ns with the 24.7 kohm divider

.ends bias
