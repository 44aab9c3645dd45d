ota integrator loops and distortion
* the common-mode loop is broken between ota_core and ota_sense, which only the ota's own file defines;
* signoff drops the ota subcircuit from this copy and keeps those two
.include $ROOT/cells/ota.spice

.param vcm={0.29*vdd}
.param cfb=2p
.param side={sqrt(cfb/1.5e-15)*1e-6}
.param amplitude=0.821
.param ftone=4.092e6
.param dmv=0 dmi=0 cmv=0 tone=0

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}
vbiassupply biassupply 0 {vdd}
ireference 0 iref 10u

* bias from the bias tree, as in the filter, on a supply of its own so that idd is the ota's alone
* spare outputs loaded to stay in saturation
xbias iref ibias ib2 ib3 ib4 ib5 ib6 vcmbias biassupply vss bias
rspare2 ib2 biassupply 60k
rspare3 ib3 biassupply 60k
rspare4 ib4 biassupply 60k
rspare5 ib5 biassupply 60k
rspare6 ib6 biassupply 60k

* ota with its common-mode loop broken at the sense gate
xcore inp inn otap otan sensegate vcm ibias vdd vss ota_core
xsense otap otan sensereturn vss ota_sense
vinjectcm sensegate sensereturn dc 0 ac {cmv}

* differential loop broken at the outputs
vmeasurep otap injectp 0
vmeasuren otan injectn 0
vinjectp outp injectp dc 0 ac {dmv}
vinjectn outn injectn dc 0 ac {-dmv}
iinjectp 0 injectp dc 0 ac {dmi}
iinjectn 0 injectn dc 0 ac {-dmi}

* feedback bank and dc servo
xfeedbackp outp inn cap_cmim w={side} l={side}
xfeedbackn outn inp cap_cmim w={side} l={side}
rservop outp inn 20meg
rservon outn inp 20meg

* input resistors with lead capacitors
vdrive drive 0 dc 0 sin(0 {tone*amplitude} {ftone} 0 0 90)
edrivep drivep vcm drive 0 1
edriven driven vcm drive 0 -1
xinputp drivep inp vss rppd w=1u l=308.5u
xinputn driven inn vss rppd w=1u l=308.5u
cinputp drivep inp 15f
cinputn driven inn 15f

* remaining virtual-ground resistors, leads and junctions
xwidep inp vcm vss rppd w=1u l=150.6u
xwiden inn vcm vss rppd w=1u l=150.6u
cwidep inp vcm 30f
cwiden inn vcm 30f
xlongp inp vcm vss rppd w=1u l=308.5u
xlongn inn vcm vss rppd w=1u l=308.5u
clongp inp vcm 15f
clongn inn vcm 15f
xcrossp inp vcm vss rppd w=1u l=75.0u
xcrossn inn vcm vss rppd w=1u l=75.0u
ccrossp inp vcm 60f
ccrossn inn vcm 60f
cjunctionp inp 0 30f
cjunctionn inn 0 30f

* next-stage loads
rloadp outp vcm 12k
rloadn outn vcm 12k
cloadp outp 0 0.6p
cloadn outn 0 0.6p

.options method=gear reltol=1e-4
.control
set worstdm = 180
set worstcm = 180
set crossing2p = 0
foreach bank 2p 1.56p 2.58p
  alterparam cfb=$bank
  alterparam dmv=0.5
  alterparam dmi=0
  alterparam cmv=0
  reset
  ac dec 40 1k 3g
  let tv = -(v(otap) - v(otan)) / (v(outp) - v(outn))
  set voltageplot = $curplot
  alterparam dmv=0
  alterparam dmi=0.5
  reset
  ac dec 40 1k 3g
  let ix = -(i(vmeasurep) - i(vmeasuren))
  let iy = -(i(vinjectp) - i(vinjectn))
  let ti = ix / iy
  let tvi = {$voltageplot}.tv
  let loop = (tvi * ti - 1) / (tvi + ti + 2)
  let loop_db = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_cross find loop_phase when loop_db=0 fall=1
  let dm_pm = 180 + phase_cross
  if dm_pm > 180
    let dm_pm = dm_pm - 360
  end
  echo bank $bank crossing $&crossing dm_pm $&dm_pm
  if dm_pm < $worstdm
    set worstdm = "$&dm_pm"
  end
  if $crossing2p = 0
    set crossing2p = "$&crossing"
  end
  alterparam dmi=0
  alterparam cmv=1
  reset
  ac dec 40 1k 3g
  let cmloop = -v(sensereturn) / v(sensegate)
  let cm_db = db(cmloop)
  let cm_phase = 180 / pi * cph(cmloop)
  meas ac cm_crossing when cm_db=0 fall=1
  meas ac cm_phase_cross find cm_phase when cm_db=0 fall=1
  let cm_pm = 180 + cm_phase_cross
  if cm_pm > 180
    let cm_pm = cm_pm - 360
  end
  if cm_pm < $worstcm
    set worstcm = "$&cm_pm"
  end
  echo bank $bank cm_crossing $&cm_crossing cm_pm $&cm_pm
end

alterparam cfb=2p
alterparam cmv=0
alterparam tone=1
reset
* drive rescaled once so that each output swings 200 mV at this corner
tran 0.25n 4.15503u 2.2u
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let phase1 = 2 * pi * 4.092e6 * time
let h1 = 2 * sqrt(mean(vd * cos(phase1))^2 + mean(vd * sin(phase1))^2)
let scaled = 0.821 * 0.4 / h1
alterparam amplitude = $&scaled
reset
tran 0.25n 4.15503u 2.2u
linearize v(outp) v(outn)
let vd = v(outp) - v(outn)
let phase1 = 2 * pi * 4.092e6 * time
let h1 = 2 * sqrt(mean(vd * cos(phase1))^2 + mean(vd * sin(phase1))^2)
let h3 = 2 * sqrt(mean(vd * cos(3 * phase1))^2 + mean(vd * sin(3 * phase1))^2)
let hd3_dbc = 20 * log10(h3 / h1)
let swing_mv = 1e3 * h1
echo
let gbw_eff_mhz = $crossing2p / 1e6
let dm_pm_deg = $worstdm
let cm_pm_deg = $worstcm
print gbw_eff_mhz dm_pm_deg cm_pm_deg hd3_dbc swing_mv
.endc
.end
