digital pin levels: switching thresholds of the kit cells that clk and rst_n enter, output levels and drive of the code and done drivers

vsupply vdd 0 {vdd}
vhalf half 0 {vdd/2}
vtenth tenth 0 {0.1*vdd}
vnine nine 0 {0.9*vdd}

* inputs: the routed cal_ctrl takes clk on its clock tree's root buffer and rst_n on an input buffer
vsweep sweep 0 0
xclk clkout sweep vdd 0 sg13g2_buf_2
xrst rstout sweep vdd 0 sg13g2_buf_1

* outputs, each held high or low against a load current of 1 ma for every volt on load, swept from 0 to 2 ma;
* sg13g2_buf_4 drives each code line to the banks and the pins, and the routed cal_ctrl sends done out
* through sg13g2_buf_1
vhigh high 0 {vdd}
vlow low 0 0
vload load 0 0
xcodeh codeh high vdd 0 sg13g2_buf_4
gcodeh codeh 0 load 0 1m
xcodel codel low vdd 0 sg13g2_buf_4
gcodel vdd codel load 0 1m
xdoneh doneh high vdd 0 sg13g2_buf_1
gdoneh doneh 0 load 0 1m
xdonel donel low vdd 0 sg13g2_buf_1
gdonel vdd donel load 0 1m

.control
save v(clkout) v(rstout) v(half) v(tenth) v(nine) v(codeh) v(codel) v(doneh) v(donel)
dc vsweep 0 1.32 0.5m
meas dc clk_threshold_v when v(clkout)=v(half)
meas dc clk_low_v when v(clkout)=v(tenth)
meas dc clk_high_v when v(clkout)=v(nine)
meas dc rst_threshold_v when v(rstout)=v(half)
meas dc rst_low_v when v(rstout)=v(tenth)
meas dc rst_high_v when v(rstout)=v(nine)

* levels at 10 ua, which bounds the leakage of the cmos inputs that these pins drive; the current at which each
* level leaves the outer 10 % of the supply is the least that the driver gives over a 10 to 90 % edge, so
* 10 pf (a pad and a long route) over 0.8 vdd at that current bounds the edge time from above
dc vload 0 2 10m
meas dc code_high_v find v(codeh) at=0.01
meas dc code_low_v find v(codel) at=0.01
meas dc done_high_v find v(doneh) at=0.01
meas dc done_low_v find v(donel) at=0.01
meas dc code_source_ma when v(codeh)=v(nine)
meas dc code_sink_ma when v(codel)=v(tenth)
meas dc done_source_ma when v(doneh)=v(nine)
meas dc done_sink_ma when v(donel)=v(tenth)
let swing = mean(v(nine) - v(tenth))
let code_rise_10pf_ns = 10p*swing/code_source_ma*1e12
let code_fall_10pf_ns = 10p*swing/code_sink_ma*1e12
let done_rise_10pf_ns = 10p*swing/done_source_ma*1e12
let done_fall_10pf_ns = 10p*swing/done_sink_ma*1e12
print code_rise_10pf_ns code_fall_10pf_ns done_rise_10pf_ns done_fall_10pf_ns
.endc
.end
