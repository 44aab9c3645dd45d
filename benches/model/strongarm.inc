* strongarm latches, each its own mismatch draw and its own copy of the replica's sources (added by
* benches/model.py): vc held at the threshold behind r_rep and the replica's capacitance at the code, vth swept
* slowly down and up through it by the threshold divider and its decoupling
.param period=61.0948n edge=1n span=10m cycles=40
.param level={12/19*vdd}

vsupply vdd 0 {vdd}

* each decision is read 25 ns after its edge; behind the replica's sources trapezoidal integration stopped
* on a timestep too small at one corner or another whatever the step ceiling, and gear at 5e-4 runs through
* every corner within 0.15 mV of gear at 1e-4
.options reltol=5e-4 method=gear

* ramp from -span to +span and back, each way over the cycles, so that the decision's memory of the last one
* cancels in the mean; both ends of the divider move with it, so vth moves behind the divider's own resistance
vramp ramp 0 pwl(0 {-span} {cycles*period} {span} {2*cycles*period} {-span})
vlevel level 0 {level}
eupper upper vdd ramp 0 -1
elower lower 0 ramp 0 -1

* clock rising mid-cycle, through 100 ohm into the strobe line's wire load
vclock clock 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clock strobe 100
xwirestrobe strobe 0 cparasitic c=10f

.subckt sources level upper lower vc vth vss

* r_rep and the replica's fixed parts on vc; the code's units are added beside each copy
xrep0 level rep1 vss rppd w=1u l=119.05u
xrep1 rep1 rep2 vss rppd w=1u l=119.05u
xrep2 rep2 rep3 vss rppd w=1u l=119.05u
xrep3 rep3 vc vss rppd w=1u l=119.05u
xfixed0 vc vss cap_cmim w=31.20u l=31.20u
xfixed1 vc vss cap_cmim w=31.20u l=31.20u
xfixed2 vc vss cap_cmim w=31.20u l=31.20u
xfixed3 vc vss cap_cmim w=31.20u l=31.20u
xwirevc vc vss cparasitic c=15f

* threshold divider, 7 units above vth and 12 below, and its decoupling
xdivider0 upper divider1 vss rppd w=4u l=15.4u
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
xdivider18 divider18 lower vss rppd w=4u l=15.4u
xdecouple0 vth vss cap_cmim w=36.46u l=36.46u
xdecouple1 vth vss cap_cmim w=36.46u l=36.46u
xdecouple2 vth vss cap_cmim w=36.46u l=36.46u
xdecouple3 vth vss cap_cmim w=36.46u l=36.46u
xwirevth vth vss cparasitic c=15f

.ends sources
