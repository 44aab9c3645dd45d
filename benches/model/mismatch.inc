* replica against filter: r_rep and the replica's banks against the cross paths of the three stages, and the
* threshold divider; every copy is its own mismatch draw (copies added by benches/model.py)
.param probe=0.1 vcm={0.29*vdd} level={12/19*vdd}

.subckt resistors vdd probe rep cross1 cross2 cross3 vth vss

* r_rep
xrep0 probe rep1 vss rppd w=1u l=119.05u
xrep1 rep1 rep2 vss rppd w=1u l=119.05u
xrep2 rep2 rep3 vss rppd w=1u l=119.05u
xrep3 rep3 rep vss rppd w=1u l=119.05u

* cross paths: stage1 and stage3 as schematics, stage2 as drawn
xcross1 probe cross1 vss leadr r={rx} eps={eps1}
xcross2_0 probe cross2_1 vss rppd w=1u l=23.405u
xcross2_1 cross2_1 cross2_2 vss rppd w=1u l=23.405u
xcross2_2 cross2_2 cross2 vss rppd w=1u l=23.405u
xcross3 probe cross3 vss leadr r={rx} eps={eps3}

* threshold divider, 12 of 19 units below vth
xdivider0 vdd divider1 vss rppd w=4u l=15.4u
xdivider1 divider1 divider2 vss rppd w=4u l=15.4u
xdivider2 divider2 divider3 vss rppd w=4u l=15.4u
xdivider3 divider3 divider4 vss rppd w=4u l=15.4u
xdivider4 divider4 divider5 vss rppd w=4u l=15.4u
xdivider5 divider5 divider6 vss rppd w=4u l=15.4u
xdivider6 divider6 vth vss rppd w=4u l=15.4u
xdivider7 vth divider8 vss rppd w=4u l=15.4u
xdivider8 divider8 divider9 vss rppd w=4u l=15.4u
xdivider9 divider9 divider10 vss rppd w=4u l=15.4u
xdivider10 divider10 divider11 vss rppd w=4u l=15.4u
xdivider11 divider11 divider12 vss rppd w=4u l=15.4u
xdivider12 divider12 divider13 vss rppd w=4u l=15.4u
xdivider13 divider13 divider14 vss rppd w=4u l=15.4u
xdivider14 divider14 divider15 vss rppd w=4u l=15.4u
xdivider15 divider15 divider16 vss rppd w=4u l=15.4u
xdivider16 divider16 divider17 vss rppd w=4u l=15.4u
xdivider17 divider17 divider18 vss rppd w=4u l=15.4u
xdivider18 divider18 foot vss rppd w=4u l=15.4u
xdividerswitch foot vdd vss vss sg13_lv_nmos w=40u l=0.13u ng=8 ad=7.6p as=9.1p pd=43.04u ps=53.64u
.ends resistors

.subckt capacitors vdd b0 b1 b2 b3 b4 vc top bottom1 bottom2 bottom3 vss

* the replica's banks on vc
xbank0 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xbank1 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xbank2 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xbank3 vc vss b0 b1 b2 b3 b4 vdd vss capbank
xfixed0 vc vss cap_cmim w=31.20u l=31.20u
xfixed1 vc vss cap_cmim w=31.20u l=31.20u
xfixed2 vc vss cap_cmim w=31.20u l=31.20u
xfixed3 vc vss cap_cmim w=31.20u l=31.20u

* the integrators' banks of the three stages
xintbank1 top bottom1 b0 b1 b2 b3 b4 vdd vss capbank
xintfixed1 top bottom1 capfixed
xintbank2 top bottom2 b0 b1 b2 b3 b4 vdd vss capbank
xintfixed2 top bottom2 capfixed
xintbank3 top bottom3 b0 b1 b2 b3 b4 vdd vss capbank
xintfixed3 top bottom3 capfixed

.ends capacitors

vsupply vdd 0 {vdd}
vprobe probe 0 {probe}
vcommon vcm 0 {vcm}
vlevel vcdrive 0 dc {level} ac 1
vtop topdrive 0 dc {vcm} ac 1

* code through the bit lines
vbit0 b0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vbit1 b1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 b2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 b3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 b4 0 {vdd*(floor(code/16)-2*floor(code/32))}
