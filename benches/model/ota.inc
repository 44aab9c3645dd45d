* ota open loop and in place, for the model's a0 and gbw_eff
.param vcm={0.29*vdd}
.param side={sqrt(2p/1.5e-15)*1e-6}
.param dmv=0 dmi=0

vsupply vdd 0 {vdd}
vground vss 0 0
vreference vcm 0 {vcm}
vbiassupply biassupply 0 {vdd}
ireference 0 iref 10u

* bias from the bias tree, as in the filter, on a supply of its own so that idd is the ota's alone
* spare outputs loaded to stay in saturation
xbias iref biasopen biasplace ib3 ib4 ib5 ib6 vcmbias biassupply vss bias
rspare3 ib3 biassupply 60k
rspare4 ib4 biassupply 60k
rspare5 ib5 biassupply 60k
rspare6 ib6 biassupply 60k

* open loop: dc loop closed through the inductors
xopen openp openn openoutp openoutn vcm biasopen vdd vss ota
lservop openoutp openn 1k
lservon openoutn openp 1k
vdrive drive 0 dc 0 ac 1
edrivep sourcep vcm drive 0 0.5
edriven sourcen vcm drive 0 -0.5
cdrivep sourcep openp 1
cdriven sourcen openn 1
cgroundp openp 0 0.15p
cgroundn openn 0 0.15p
rloadp openoutp vcm 12k
rloadn openoutn vcm 12k
cloadp openoutp 0 0.7p
cloadn openoutn 0 0.7p

* in place: the integrator on 2 pF with the differential loop broken at the outputs
xplace inp inn otap otan vcm biasplace vdd vss ota
vmeasurep otap injectp 0
vmeasuren otan injectn 0
vinjectp outp injectp dc 0 ac {dmv}
vinjectn outn injectn dc 0 ac {-dmv}
iinjectp 0 injectp dc 0 ac {dmi}
iinjectn 0 injectn dc 0 ac {-dmi}
xfeedbackp outp inn cap_cmim w={side} l={side}
xfeedbackn outn inp cap_cmim w={side} l={side}
rservop outp inn 20meg
rservon outn inp 20meg

* virtual-ground resistors, leads and junctions of stage1
xinputp vcm inp vss rppd w=1u l=308.5u
xinputn vcm inn vss rppd w=1u l=308.5u
cinputp vcm inp 15f
cinputn vcm inn 15f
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
rplacep outp vcm 12k
rplacen outn vcm 12k
cplacep outp 0 0.6p
cplacen outn 0 0.6p

.control
save openp openn openoutp openoutn outp outn otap otan vinjectp#branch vinjectn#branch vmeasurep#branch vmeasuren#branch
alterparam dmv=0.5
reset
ac dec 40 1k 3g
let open_gain = db((v(openoutp) - v(openoutn)) / (v(openp) - v(openn)))
meas ac a0_db find open_gain at=1k
print a0_db
let tv = -(v(otap) - v(otan)) / (v(outp) - v(outn))
set voltageplot = $curplot
alterparam dmv=0
alterparam dmi=0.5
reset
ac dec 40 1k 3g
let ix = -(i(vmeasurep) - i(vmeasuren))
let iy = -(i(vinjectp) - i(vinjectn))
let tvi = {$voltageplot}.tv
let loop = (tvi * ix / iy - 1) / (tvi + ix / iy + 2)
let loop_db = db(loop)
meas ac crossing when loop_db=0 fall=1
let gbw_eff_mhz = crossing / 1e6
print gbw_eff_mhz
.endc
