start-up of the filter with every ota output and virtual ground held at vdd
.include $ROOT/benches/filter.inc

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* inputs at the common mode, 1 kohm per leg
vip sip 0 {0.29*vdd}
vin sin 0 {0.29*vdd}
vqp sqp 0 {0.29*vdd}
vqn sqn 0 {0.29*vdd}
rsip sip inip 1k
rsin sin inin 1k
rsqp sqp inqp 1k
rsqn sqn inqn 1k

* code 01101, replica off
vc0 c0 0 {vdd}
vc1 c1 0 0
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
ven en 0 0
vdis dis 0 0
vchg chg 0 0
vstb stb 0 0
xdut inip inin inqp inqn outip outin outqp outqn iref c0 c1 c2 c3 c4 en dis chg stb cmp vdd 0 complexfilter

vlclk lclk 0 0
xloadi outip outin lclk loadip loadin vdd 0 strongarm
xloadq outqp outqn lclk loadqp loadqn vdd 0 strongarm

* the operating point with the outputs held at vdd needs more iterations than the default at slow_cold
.options itl1=1000
* the latch-up state: all twelve outputs and twelve virtual grounds at vdd
.ic v(xdut.xfilter.x1ip)={vdd} v(xdut.xfilter.x1in)={vdd} v(xdut.xfilter.x1qp)={vdd} v(xdut.xfilter.x1qn)={vdd}
.ic v(xdut.xfilter.x2ip)={vdd} v(xdut.xfilter.x2in)={vdd} v(xdut.xfilter.x2qp)={vdd} v(xdut.xfilter.x2qn)={vdd}
.ic v(outip)={vdd} v(outin)={vdd} v(outqp)={vdd} v(outqn)={vdd}
.ic v(xdut.xfilter.xs1.vgip)={vdd} v(xdut.xfilter.xs1.vgin)={vdd} v(xdut.xfilter.xs1.vgqp)={vdd} v(xdut.xfilter.xs1.vgqn)={vdd}
.ic v(xdut.xfilter.xs2.vgip)={vdd} v(xdut.xfilter.xs2.vgin)={vdd} v(xdut.xfilter.xs2.vgqp)={vdd} v(xdut.xfilter.xs2.vgqn)={vdd}
.ic v(xdut.xfilter.xs3.vgip)={vdd} v(xdut.xfilter.xs3.vgin)={vdd} v(xdut.xfilter.xs3.vgqp)={vdd} v(xdut.xfilter.xs3.vgqn)={vdd}

.control
save v(xdut.xfilter.x1ip) v(xdut.xfilter.x1in) v(xdut.xfilter.x1qp) v(xdut.xfilter.x1qn) v(xdut.xfilter.x2ip) v(xdut.xfilter.x2in) v(xdut.xfilter.x2qp) v(xdut.xfilter.x2qn) v(outip) v(outin) v(outqp) v(outqn) v(xdut.xfilter.vcm)
tran 2n 4u 0 5n
set wr_singlescale
let reference = v(xdut.xfilter.vcm)
wrdata startup.txt reference v(xdut.xfilter.x1ip) v(xdut.xfilter.x1in) v(xdut.xfilter.x1qp) v(xdut.xfilter.x1qn) v(xdut.xfilter.x2ip) v(xdut.xfilter.x2in) v(xdut.xfilter.x2qp) v(xdut.xfilter.x2qn) v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
