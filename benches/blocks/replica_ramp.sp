replica ramp time against code
.include $ROOT/cells/replica.spice
.param code=13 strobe=0 period=61.0948n start=10n edge=1n
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* control sequence through the logic's drivers
venable enable 0 pwl(0 0 {start} 0 {start+edge} {vdd})
vdischarge discharge 0 pwl(0 0 {start+4*period} 0 {start+4*period+edge} {vdd} {start+6*period} {vdd} {start+6*period+edge} 0)
vcharge charge 0 pwl(0 0 {start+6*period} 0 {start+6*period+edge} {vdd})
vclock clock 0 pwl(0 0 {start+22*period} 0 {start+22*period+edge} {strobe*vdd} {start+22.5*period} {strobe*vdd} {start+22.5*period+edge} 0)
xdriveen rep_en enable vdd 0 sg13g2_buf_2
xdrivedis rep_dis discharge vdd 0 sg13g2_buf_2
xdrivechg rep_chg charge vdd 0 sg13g2_buf_2
xdrivestrobe strobe clock vdd 0 sg13g2_buf_2

* code through the bit drivers
vbit0 code0 0 {vdd*(floor(code/1)-2*floor(code/2))}
vbit1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vbit2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vbit3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vbit4 code4 0 {vdd*(floor(code/16)-2*floor(code/32))}
xdrive0 b0 code0 vdd 0 sg13g2_buf_4
xdrive1 b1 code1 vdd 0 sg13g2_buf_4
xdrive2 b2 code2 vdd 0 sg13g2_buf_4
xdrive3 b3 code3 vdd 0 sg13g2_buf_4
xdrive4 b4 code4 vdd 0 sg13g2_buf_4

xreplica b0 b1 b2 b3 b4 rep_en rep_dis rep_chg vc vth vdd 0 replica
xcomparator vc vth strobe outp outn vdd 0 strongarm

.control
let target = 16*61.0948n
let strobe_time = 10n + 22*61.0948n
let sample_time = strobe_time + 20n
save vc vth rep_chg outp vdd

* crossings alone, the strobe's kickback would bend those after it
foreach code 0 1 13 31
  alterparam code=$code
  alterparam strobe=0
  reset
  tran 0.5n 2u
  let half = v(vdd)[0]/2
  meas tran charge_start when v(rep_chg)=$&half rise=1
  let difference = v(vc) - v(vth)
  meas tran crossing when difference=0 cross=1 td=$&charge_start
  let tcross = (crossing - charge_start)*1e9
  echo "t_cross_code{$code}_ns = $&tcross"
  set t{$code} = $&tcross
end

* truncating search lands on the last code that crosses before the strobe
let slope = ($t31 - $t0)/31
let crossing_code = (target*1e9 - $t0)/slope
let nearest = floor(crossing_code + 0.5)
let found = floor(crossing_code)
let step_ratio = ($t1 - $t0)/slope
let monotonic = ($t1 gt $t0) and ($t13 gt $t1) and ($t31 gt $t13)
let lsb_pct = 100*slope/(target*1e9)
echo "lsb_step_ns = $&slope"
echo "lsb_pct = $&lsb_pct"
echo "step_ratio_code0_1 = $&step_ratio"
echo "monotonic = $&monotonic"
echo "crossing_code = $&crossing_code"
echo "code_nearest = $&nearest"
echo "code_found = $&found"

* the strobe must keep the found code and clear the next one
let above = found + 1
set found = "$&found"
set above = "$&above"
foreach code $found
  alterparam code=$code
  alterparam strobe=1
  reset
  tran 0.5n 1.45u
  meas tran decision find v(outp) at=$&sample_time
  let cmp = floor(decision/v(vdd)[0] + 0.5)
  echo "cmp_found = $&cmp"
end
foreach code $above
  alterparam code=$code
  alterparam strobe=1
  reset
  tran 0.5n 1.45u
  meas tran decision find v(outp) at=$&sample_time
  let cmp = floor(decision/v(vdd)[0] + 0.5)
  echo "cmp_next = $&cmp"
end
.endc
.end
