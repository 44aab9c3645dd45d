.subckt bias5 iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vcm vdd vss

* reference
Xmreference iref iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ long channel for 1:1 mirror accuracy

* mirrors to the ota5 bias diodes, one each
Xmmirror1 ib1 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror2 ib2 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror3 ib3 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror4 ib4 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror5 ib5 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror6 ib6 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror7 ib7 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror8 ib8 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror9 ib9 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror10 ib10 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror11 ib11 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference
Xmmirror12 ib12 iref vss vss sg13_lv_nmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches the reference

* common-mode reference
Xrupper vdd vcm vss rppd w=1u l=329.4u  $ upper leg, 10 uA at 1.2 V
Xrlower vcm vss vss rppd w=1u l=134.4u  $ lower leg, 0.29 of vdd
* at start-up the falling error-pair tails of all twelve otas couple through their reference gates
* onto vcm, so the line is decoupled well beyond the divider's needs to keep the cm loops from ringing
Xcdecouple vcm vss cap_cmim w=103.2u l=103.2u  $ 16 pF, holds the start-up sag of vcm near 50 mV

.ends bias5
