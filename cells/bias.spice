.subckt bias iref ib1 ib2 ib3 ib4 ib5 ib6 vcm vdd vss

* reference
Xmreference iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long channel for 1:1 mirror accuracy

* mirrors to the ota bias diodes
* not cascoded because the ota diode leaves about 0.57 V at slow_cold, less than a cascode needs
Xmmirror1 ib1 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference, drain near its gate voltage
Xmmirror2 ib2 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference, drain near its gate voltage
Xmmirror3 ib3 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference, drain near its gate voltage
Xmmirror4 ib4 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference, drain near its gate voltage
Xmmirror5 ib5 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference, drain near its gate voltage
Xmmirror6 ib6 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference, drain near its gate voltage

* common-mode reference
Xrupper vdd vcm vss rppd w=1u l=329.4u  $ upper leg, 10 uA at 1.2 V
Xrlower vcm vss vss rppd w=1u l=134.4u  $ lower leg, 0.29 of vdd
Xcdecouple vcm vss cap_cmim w=51.59u l=51.59u  $ 100 ns with the 24.7 kohm divider

.ends bias
