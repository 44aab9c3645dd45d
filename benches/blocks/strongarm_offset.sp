strongarm offset on the replica ramp
.include $ROOT/cells/replica.spice
.param code=13 strobe=0 strobe_at=1.3u period=61.0948n start=10n edge=1n
.option method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* control sequence through the logic's drivers
venable enable 0 pwl(0 0 {start} 0 {start+edge} {vdd})
vdischarge discharge 0 pwl(0 0 {start+4*period} 0 {start+4*period+edge} {vdd} {start+6*period} {vdd} {start+6*period+edge} 0)
vcharge charge 0 pwl(0 0 {start+6*period} 0 {start+6*period+edge} {vdd})
vclock clock 0 pwl(0 0 {strobe_at} 0 {strobe_at+edge} {strobe*vdd} {strobe_at+period/2} {strobe*vdd} {strobe_at+period/2+edge} 0)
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
let ratio = 12/19
save vc vth rep_chg strobe outp vdd xcomparator.setn xcomparator.resetn

* code the search would find, from the ends of the bank
foreach code 0 31
  alterparam code=$code
  alterparam strobe=0
  reset
  tran 0.5n 2u
  let half = v(vdd)[0]/2
  meas tran charge_start when v(rep_chg)=$&half rise=1
  let difference = v(vc) - v(vth)
  meas tran crossing when difference=0 cross=1 td=$&charge_start
  let tcross = crossing - charge_start
  set t{$code} = $&tcross
end
let found = floor(31*(target - $t0)/($t31 - $t0))
echo "code = $&found"
set found = "$&found"

* unstrobed ramp at that code
alterparam code=$found
alterparam strobe=0
reset
tran 0.5n 2u
let difference = v(vc) - v(vth)
meas tran crossing when difference=0 cross=1 td=400n
let before = crossing - 2n
let after = crossing + 2n
meas tran early find difference at=$&before
meas tran late find difference at=$&after
let slope = (late - early)/4n
let vsupply = v(vdd)[0]
let low = crossing - 20n
let high = crossing + 20n
set crossing = "$&crossing"
set slope = "$&slope"
set vsupply = "$&vsupply"
set low = "$&low"
set high = "$&high"
set bottom = "$&low"
set top = "$&high"
set worst = 0

* bisection of the strobe time over +-20 ns around the crossing
repeat 10
  let middle = ($low + $high)/2
  let at = middle - 1n
  set middle = "$&middle"
  alterparam strobe_at=$&at
  alterparam strobe=1
  reset
  tran 0.5n 1.45u
  let half = v(vdd)[0]/2
  let split = abs(v(xcomparator.setn) - v(xcomparator.resetn))
  meas tran edge when v(strobe)=$&half rise=1
  meas tran settled when split=$&half rise=1 td=$&edge
  meas tran decision find v(outp) at=$&edge+25n
  let delay = settled - edge
  let edge_offset = edge - $middle
  set edge_offset = "$&edge_offset"
  if delay gt $worst
    set worst = "$&delay"
  end
  if decision gt half
    set high = "$middle"
  else
    set low = "$middle"
  end
end

* threshold time, taken at the buffered strobe edge
let pinned = ($low eq $bottom) or ($high eq $top)
if pinned
  echo "error: threshold outside the bisection bracket"
  quit 1
end
let flip = ($low + $high)/2 + $edge_offset
let offset = 1e3*$slope*(flip - $crossing)
let rc_error = 100*offset/(1e3*$vsupply*(1 - ratio)*ln(1/(1 - ratio)))
let worst_ns = $worst*1e9
echo "offset_mv = $&offset"
echo "rc_error_pct = $&rc_error"
echo "decision_worst_ns = $&worst_ns"

* decision time 1 mV either side of the threshold
let above = flip - $edge_offset + 1m/$slope - 1n
let below = flip - $edge_offset - 1m/$slope - 1n
set above = "$&above"
set below = "$&below"
foreach at $below $above
  alterparam strobe_at=$at
  reset
  tran 0.5n 1.45u
  let half = v(vdd)[0]/2
  let split = abs(v(xcomparator.setn) - v(xcomparator.resetn))
  meas tran edge when v(strobe)=$&half rise=1
  meas tran settled when split=$&half rise=1 td=$&edge
  let delay = 1e9*(settled - edge)
  echo "decision_1mv_ns = $&delay"
end
.endc
.end
