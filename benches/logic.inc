* cal_ctrl under co-simulation in icarus, bridged on its own side of the kit buffers
.model logic_in adc_bridge(in_low = {vdd/2} in_high = {vdd/2})
.model logic_out dac_bridge(out_low = 0 out_high = {vdd})
.model logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cal_cosim.vvp"]
alogicin [cmp rst_n clk] [dcmp drst_n dclk] logic_in
alogic [dcmp drst_n dclk] [ddone dc4 dc3 dc2 dc1 dc0 dstb dchg ddis den] logic
alogicout [ddone dc4 dc3 dc2 dc1 dc0 dstb dchg ddis den] [done c4 c3 c2 c1 c0 stb chg dis en] logic_out
