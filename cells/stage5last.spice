.subckt stage5last inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss
xint_i vgip vgin outip outin b0 b1 b2 b3 b4 vcm ibi vdd vss integrator5
xint_q vgqp vgqn outqp outqn b0 b1 b2 b3 b4 vcm ibq vdd vss integrator5

* i: outscale x4 - x5, and +q
xri1p inip vgip vss leadr5 r={r51/outscale} eps={eps55}
xri1n inin vgin vss leadr5 r={r51/outscale} eps={eps55}
xri2p outin vgip vss leadr5 r={r51} eps={eps55}
xri2n outip vgin vss leadr5 r={r51} eps={eps55}
xrixp outqn vgip vss leadr5 r={rx} eps={eps55}
xrixn outqp vgin vss leadr5 r={rx} eps={eps55}

* q: outscale x4 - x5, and -i
xrq1p inqp vgqp vss leadr5 r={r51/outscale} eps={eps55}
xrq1n inqn vgqn vss leadr5 r={r51/outscale} eps={eps55}
xrq2p outqn vgqp vss leadr5 r={r51} eps={eps55}
xrq2n outqp vgqn vss leadr5 r={r51} eps={eps55}
xrqxp outip vgqp vss leadr5 r={rx} eps={eps55}
xrqxn outin vgqn vss leadr5 r={rx} eps={eps55}
.ends stage5last
