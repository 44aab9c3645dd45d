* strongarm latches, each its own mismatch draw and its own 1 kohm sources (added by benches/model.py), on one slow
* ramp up and down through the threshold
.param period=61.0948n edge=1n span=3.5m cycles=28
.param vth={12/19*vdd}

vsupply vdd 0 {vdd}

* each decision is read 25 ns after its edge; gear stopped on a timestep too small at the clock edge at
* slow_cold and fast_cold where trapezoidal integration runs through
.options reltol=5e-4 method=trap

* differential ramp from -span to +span and back, each way over the cycles, so that the decision's memory of the
* last one cancels in the mean
vramp ramp 0 pwl(0 {-span} {cycles*period} {span} {2*cycles*period} {-span})
vshift shift 0 {vth}
ebiasp biasp shift ramp 0 0.5
ebiasn biasn shift ramp 0 -0.5

* clock rising mid-cycle, through 100 ohm
vclock clock 0 pulse(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
rclock clock strobe 100
