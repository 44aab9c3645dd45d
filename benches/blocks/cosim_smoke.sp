cal_ctrl co-simulation smoke test

.param period = {1 / 16.368e6}
.param half = {vdd / 2}

vsupply vdd 0 {vdd}
vclock clk 0 pulse(0 {vdd} 0 1n 1n {period / 2 - 1n} {period})
vreset rst_n 0 pwl(0 0 1u 0 1.001u {vdd})

* logic under co-simulation
.model sense adc_bridge(in_low = {half} in_high = {half})
.model drive dac_bridge(out_low = 0 out_high = {vdd})
.model logic d_cosim simulation = "ivlng" sim_args = ["$ROOT/build/rtl/cal_cosim.vvp"]

asense [cmp rst_n clk] [logic_cmp logic_rst_n logic_clk] sense
alogic [logic_cmp logic_rst_n logic_clk] [logic_done logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_strobe logic_rep_chg logic_rep_dis logic_rep_en] logic
adrive [logic_done logic_code4 logic_code3 logic_code2 logic_code1 logic_code0 logic_strobe logic_rep_chg logic_rep_dis logic_rep_en] [drive_done drive_code4 drive_code3 drive_code2 drive_code1 drive_code0 drive_strobe drive_rep_chg drive_rep_dis drive_rep_en] drive

* output buffers
xcode4 code4 drive_code4 vdd 0 sg13g2_buf_4 $ drives its bit in every bank
xcode3 code3 drive_code3 vdd 0 sg13g2_buf_4 $ drives its bit in every bank
xcode2 code2 drive_code2 vdd 0 sg13g2_buf_4 $ drives its bit in every bank
xcode1 code1 drive_code1 vdd 0 sg13g2_buf_4 $ drives its bit in every bank
xcode0 code0 drive_code0 vdd 0 sg13g2_buf_4 $ drives its bit in every bank
xstrobe strobe drive_strobe vdd 0 sg13g2_buf_2 $ one latch clock
xcharge rep_chg drive_rep_chg vdd 0 sg13g2_buf_2 $ one replica switch
xdischarge rep_dis drive_rep_dis vdd 0 sg13g2_buf_2 $ one replica switch
xenable rep_en drive_rep_en vdd 0 sg13g2_buf_2 $ replica and divider enables
xdone done drive_done vdd 0 sg13g2_buf_2 $ pin only

* wire and gate loads
ccode4 code4 0 0.5p $ bank switch gates and routing, estimated
ccode3 code3 0 0.5p $ bank switch gates and routing, estimated
ccode2 code2 0 0.5p $ bank switch gates and routing, estimated
ccode1 code1 0 0.5p $ bank switch gates and routing, estimated
ccode0 code0 0 0.5p $ bank switch gates and routing, estimated
cstrobe strobe 0 50f $ latch clock pair
ccharge rep_chg 0 50f $ replica switch gate
cdischarge rep_dis 0 50f $ replica switch gate
cenable rep_en 0 50f $ replica enables
cdone done 0 20f $ pin

* replica and comparator stand-in
* the comparator tracks while strobe is high and holds while it is low, and it reads high for
* every applied code up to 13, so a truncating search must end on 13
bcomparator 0 cmp i = u(v(strobe) - half) * 1m * ((u(13.5 - (u(v(code4) - half) * 16 + u(v(code3) - half) * 8 + u(v(code2) - half) * 4 + u(v(code1) - half) * 2 + u(v(code0) - half))) * vdd) - v(cmp))
ccomparator cmp 0 1p $ 1 ns tracking
rcomparator cmp 0 1g $ keeps the held node defined

.save v(vdd) v(rst_n) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)

.control
tran 0.2n 8.5u

let level = -1
let release = -1
let finish = -1
meas tran level find v(vdd) at = 8.4u
let half = level / 2
meas tran release when v(rst_n) = $&half rise = 1
meas tran finish when v(done) = $&half rise = 1
if finish lt release
  echo error: done never rose after reset release
  quit 1
end

let code_found = 0
let weight = 16
foreach bit code4 code3 code2 code1 code0
  meas tran level_$bit find v($bit) at = 8.4u
  let code_found = code_found + weight * (level_$bit gt half)
  let weight = weight / 2
end
let done_us = (finish - release) * 1e6
echo code_found = $&code_found
echo done_us = $&done_us
if code_found ne 13
  echo error: the search ended on $&code_found instead of 13
  quit 1
end
.endc

.end
