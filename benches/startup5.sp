start-up of the fifth-order version with every ota output and virtual ground held at vdd
.include $ROOT/benches/filter5.inc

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

* code 01110 on the bank lines
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
xdut inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 iref vdd 0 filter5

vlclk lclk 0 0
xloadi outip outin lclk loadip loadin vdd 0 slicer
xloadq outqp outqn lclk loadqp loadqn vdd 0 slicer

* the operating point with the outputs held at vdd needs more iterations than the default at slow_cold,
* and 1 tohm from every node to ground lets gmin stepping find it there instead of minutes of source stepping
.options itl1=1000 rshunt=1e12
* a large-signal settling to 50 mv: a tolerance of 1e-3 and a 10 ns step limit are enough for it
.options reltol=1e-3
* the latch-up state: all twenty-four ota outputs and virtual grounds at vdd
.ic v(xdut.x1ip)={vdd} v(xdut.x1in)={vdd} v(xdut.x1qp)={vdd} v(xdut.x1qn)={vdd}
.ic v(xdut.x2ip)={vdd} v(xdut.x2in)={vdd} v(xdut.x2qp)={vdd} v(xdut.x2qn)={vdd}
.ic v(xdut.x3ip)={vdd} v(xdut.x3in)={vdd} v(xdut.x3qp)={vdd} v(xdut.x3qn)={vdd}
.ic v(xdut.x4ip)={vdd} v(xdut.x4in)={vdd} v(xdut.x4qp)={vdd} v(xdut.x4qn)={vdd}
.ic v(xdut.x5ip)={vdd} v(xdut.x5in)={vdd} v(xdut.x5qp)={vdd} v(xdut.x5qn)={vdd}
.ic v(outip)={vdd} v(outin)={vdd} v(outqp)={vdd} v(outqn)={vdd}
.ic v(xdut.xs1.vgip)={vdd} v(xdut.xs1.vgin)={vdd} v(xdut.xs1.vgqp)={vdd} v(xdut.xs1.vgqn)={vdd}
.ic v(xdut.xs2.vgip)={vdd} v(xdut.xs2.vgin)={vdd} v(xdut.xs2.vgqp)={vdd} v(xdut.xs2.vgqn)={vdd}
.ic v(xdut.xs3.vgip)={vdd} v(xdut.xs3.vgin)={vdd} v(xdut.xs3.vgqp)={vdd} v(xdut.xs3.vgqn)={vdd}
.ic v(xdut.xs4.vgip)={vdd} v(xdut.xs4.vgin)={vdd} v(xdut.xs4.vgqp)={vdd} v(xdut.xs4.vgqn)={vdd}
.ic v(xdut.xs5.vgip)={vdd} v(xdut.xs5.vgin)={vdd} v(xdut.xs5.vgqp)={vdd} v(xdut.xs5.vgqn)={vdd}
.ic v(xdut.xif.vgip)={vdd} v(xdut.xif.vgin)={vdd} v(xdut.xif.vgqp)={vdd} v(xdut.xif.vgqn)={vdd}

.control
save v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(xdut.x4ip) v(xdut.x4in) v(xdut.x4qp) v(xdut.x4qn) v(xdut.x5ip) v(xdut.x5in) v(xdut.x5qp) v(xdut.x5qn) v(outip) v(outin) v(outqp) v(outqn) v(xdut.vcm)
tran 2n 4u 0 10n
set wr_singlescale
let reference = v(xdut.vcm)
wrdata startup.txt reference v(xdut.x1ip) v(xdut.x1in) v(xdut.x1qp) v(xdut.x1qn) v(xdut.x2ip) v(xdut.x2in) v(xdut.x2qp) v(xdut.x2qn) v(xdut.x3ip) v(xdut.x3in) v(xdut.x3qp) v(xdut.x3qn) v(xdut.x4ip) v(xdut.x4in) v(xdut.x4qp) v(xdut.x4qn) v(xdut.x5ip) v(xdut.x5in) v(xdut.x5qp) v(xdut.x5qn) v(outip) v(outin) v(outqp) v(outqn)
.endc
.end
