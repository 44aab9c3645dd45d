.subckt calibrator c0 c1 c2 c3 c4 en dis chg stb b0 b1 b2 b3 b4 cmp vdd vss
* code drivers, each bit fans out to sixteen banks
xbuf0 b0 c0 vdd vss sg13g2_buf_4
xbuf1 b1 c1 vdd vss sg13g2_buf_4
xbuf2 b2 c2 vdd vss sg13g2_buf_4
xbuf3 b3 c3 vdd vss sg13g2_buf_4
xbuf4 b4 c4 vdd vss sg13g2_buf_4

* replica controls and strobe
xbufen rep_en en vdd vss sg13g2_buf_2
xbufdis rep_dis dis vdd vss sg13g2_buf_2
xbufchg rep_chg chg vdd vss sg13g2_buf_2
xbufstb strobe stb vdd vss sg13g2_buf_2

xrep b0 b1 b2 b3 b4 rep_en rep_dis rep_chg vc vth vdd vss replica
xcmp vc vth strobe cmp cmpn vdd vss strongarm

* wire loads
* code lines span the six integrators and the replica
xwb0 b0 vss cparasitic c=150f
xwb1 b1 vss cparasitic c=150f
xwb2 b2 vss cparasitic c=150f
xwb3 b3 vss cparasitic c=150f
xwb4 b4 vss cparasitic c=150f
* vc and vth are routed side by side to the comparator, so kickback sees equal loads
xwvc vc vss cparasitic c=15f
xwvth vth vss cparasitic c=15f
xwstb strobe vss cparasitic c=10f
.ends calibrator
