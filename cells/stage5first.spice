.subckt stage5first inip inin inqp inqn fip fin fqp fqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss
xint_i vgip vgin outip outin b0 b1 b2 b3 b4 vcm ibi vdd vss integrator5
xint_q vgqp vgqn outqp outqn b0 b1 b2 b3 b4 vcm ibq vdd vss integrator5

* i: 2 in - x1 - x2, and +q
xri1p inip vgip vss leadr5 r={r51/2} eps={eps51} rsource=1k
xri1n inin vgin vss leadr5 r={r51/2} eps={eps51} rsource=1k
xri2p outin vgip vss leadr5 r={r51} eps={eps51}
xri2n outip vgin vss leadr5 r={r51} eps={eps51}
xri3p fin vgip vss leadr5 r={r51} eps={eps51}
xri3n fip vgin vss leadr5 r={r51} eps={eps51}
xrixp outqn vgip vss leadr5 r={rx} eps={eps51}
xrixn outqp vgin vss leadr5 r={rx} eps={eps51}

* q: 2 in - x1 - x2, and -i
xrq1p inqp vgqp vss leadr5 r={r51/2} eps={eps51} rsource=1k
xrq1n inqn vgqn vss leadr5 r={r51/2} eps={eps51} rsource=1k
xrq2p outqn vgqp vss leadr5 r={r51} eps={eps51}
xrq2n outqp vgqn vss leadr5 r={r51} eps={eps51}
xrq3p fqn vgqp vss leadr5 r={r51} eps={eps51}
xrq3n fqp vgqn vss leadr5 r={r51} eps={eps51}
xrqxp outip vgqp vss leadr5 r={rx} eps={eps51}
xrqxn outin vgqn vss leadr5 r={rx} eps={eps51}
.ends stage5first
