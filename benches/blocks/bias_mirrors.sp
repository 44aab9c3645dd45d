bias mirrors loaded by their otas
* supply and reference ramp up from zero, whose operating point is trivial
vsupply vdd 0 pwl(0 0 1u {vdd})
ireference vdd iref pwl(0 0 1u 10u)

xbias iref ib1 ib2 ib3 ib4 ib5 ib6 vcm vdd 0 bias

* one ota, inputs on vcm through 80 kohm feedback as in the filter at dc
.subckt loaded ibias vcm vdd vss
xota p n outp outn vcm ibias vdd vss ota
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

* the operating point of many otas from nothing stalls at some corners, so the state is taken
* at the end of a start-up transient
.options method=gear
.control
tran 10n 4u
let last = length(time) - 1
let ratio1 = i(vm1)[last] / 10u
let ratio2 = i(vm2)[last] / 10u
let ratio3 = i(vm3)[last] / 10u
let ratio4 = i(vm4)[last] / 10u
let ratio5 = i(vm5)[last] / 10u
let ratio6 = i(vm6)[last] / 10u
let high = max(max(max(max(max(ratio1, ratio2), ratio3), ratio4), ratio5), ratio6)
let low = min(min(min(min(min(ratio1, ratio2), ratio3), ratio4), ratio5), ratio6)
let error_pct = 100 * max(high - 1, 1 - low)
let drain1 = v(xbias.drain1)[last]
let drainlast = v(xbias.drain6)[last]
let drainref = v(xbias.cascoderef)[last]
let iref_v = v(iref)[last]
let ibias_v = v(ib1)[last]
let drain_gap_mv = 1e3 * max(abs(drain1 - drainref), abs(drainlast - drainref))
let drain_v = drainref
print error_pct drain_gap_mv iref_v ibias_v drain_v
.endc
.end
