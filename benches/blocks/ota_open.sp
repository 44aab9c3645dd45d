ota open loop
.param vcm={0.29*vdd}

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

* dc loop closed through the inductors, open above 1 Hz
xota inp inn outp outn vcm ibias vdd vss ota
lservop outp inn 1k
lservon outn inp 1k
vdrive drive 0 dc 0 ac 1
edrivep sourcep vcm drive 0 0.5
edriven sourcen vcm drive 0 -0.5
cdrivep sourcep inp 1
cdriven sourcen inn 1

* virtual-ground and output loads
cgroundp inp 0 0.15p
cgroundn inn 0 0.15p
rloadp outp vcm 12k
rloadn outn vcm 12k
cloadp outp 0 0.7p
cloadn outn 0 0.7p

.control
op
let idd_ma = -i(vsupply) * 1e3
let out_cm = (v(outp) + v(outn)) / 2
print idd_ma out_cm vcm
ac dec 40 10 10g
let gain = (v(outp) - v(outn)) / (v(inp) - v(inn))
let gain_db = db(gain)
let phase_deg = 180 / pi * cph(gain)
meas ac a0_db find gain_db at=1k
meas ac gbw_hz when gain_db=0
meas ac phase_at_gbw find phase_deg when gain_db=0
let gbw_mhz = gbw_hz / 1e6
let pm_deg = 180 + phase_at_gbw
print a0_db gbw_mhz pm_deg
.endc
.end
