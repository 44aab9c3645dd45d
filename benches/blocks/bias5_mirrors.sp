bias5 mirrors loaded by their ota5s
* supply and reference ramp up from zero, whose operating point is trivial
vsupply vdd 0 pwl(0 0 1u {vdd})
ireference vdd iref pwl(0 0 1u 10u)

xbias iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vcm vdd 0 bias5

* one ota5, inputs on vcm through 80 kohm feedback as in the filter at dc
.subckt loaded ibias vcm vdd vss
xota p n outp outn vcm ibias vdd vss ota5
rfeedp outp n 80k
rfeedn outn p 80k
rinp p vcm 80k
rinn n vcm 80k
.ends loaded

* vmN measures the current of output N
vm1 sense1 ib1 0
xload1 sense1 vcm vdd 0 loaded
vm2 sense2 ib2 0
xload2 sense2 vcm vdd 0 loaded
vm3 sense3 ib3 0
xload3 sense3 vcm vdd 0 loaded
vm4 sense4 ib4 0
xload4 sense4 vcm vdd 0 loaded
vm5 sense5 ib5 0
xload5 sense5 vcm vdd 0 loaded
vm6 sense6 ib6 0
xload6 sense6 vcm vdd 0 loaded
vm7 sense7 ib7 0
xload7 sense7 vcm vdd 0 loaded
vm8 sense8 ib8 0
xload8 sense8 vcm vdd 0 loaded
vm9 sense9 ib9 0
xload9 sense9 vcm vdd 0 loaded
vm10 sense10 ib10 0
xload10 sense10 vcm vdd 0 loaded
vm11 sense11 ib11 0
xload11 sense11 vcm vdd 0 loaded
vm12 sense12 ib12 0
xload12 sense12 vcm vdd 0 loaded

* the operating point of many otas from nothing stalls at some corners, so the state is taken
* at the end of a start-up transient
.options method=gear
.control
tran 10n 4u
meas tran current1 find i(vm1) at=4u
let ratio1 = current1 / 10u
meas tran current2 find i(vm2) at=4u
let ratio2 = current2 / 10u
meas tran current3 find i(vm3) at=4u
let ratio3 = current3 / 10u
meas tran current4 find i(vm4) at=4u
let ratio4 = current4 / 10u
meas tran current5 find i(vm5) at=4u
let ratio5 = current5 / 10u
meas tran current6 find i(vm6) at=4u
let ratio6 = current6 / 10u
meas tran current7 find i(vm7) at=4u
let ratio7 = current7 / 10u
meas tran current8 find i(vm8) at=4u
let ratio8 = current8 / 10u
meas tran current9 find i(vm9) at=4u
let ratio9 = current9 / 10u
meas tran current10 find i(vm10) at=4u
let ratio10 = current10 / 10u
meas tran current11 find i(vm11) at=4u
let ratio11 = current11 / 10u
meas tran current12 find i(vm12) at=4u
let ratio12 = current12 / 10u
let high = max(max(max(max(max(max(max(max(max(max(max(ratio1, ratio2), ratio3), ratio4), ratio5), ratio6), ratio7), ratio8), ratio9), ratio10), ratio11), ratio12)
let low = min(min(min(min(min(min(min(min(min(min(min(ratio1, ratio2), ratio3), ratio4), ratio5), ratio6), ratio7), ratio8), ratio9), ratio10), ratio11), ratio12)
let error_pct = 100 * max(high - 1, 1 - low)
meas tran drain1 find v(xbias.drain1) at=4u
meas tran drainlast find v(xbias.drain12) at=4u
meas tran drainref find v(xbias.cascoderef) at=4u
meas tran iref_v find v(iref) at=4u
meas tran ibias_v find v(ib1) at=4u
let drain_gap_mv = 1e3 * max(abs(drain1 - drainref), abs(drainlast - drainref))
let drain_v = drainref
print ratio1 ratio2 ratio3 ratio4 ratio5 ratio6 ratio7 ratio8 ratio9 ratio10 ratio11 ratio12 error_pct drain_gap_mv iref_v ibias_v drain_v
.endc
.end
