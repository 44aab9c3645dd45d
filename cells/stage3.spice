.subckt stage3 inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss lead=1 cross=1
xint_i vgip vgin outip outin b0 b1 b2 b3 b4 vcm ibi vdd vss integrator
xint_q vgqp vgqn outqp outqn b0 b1 b2 b3 b4 vcm ibq vdd vss integrator

* i: x2 - x3, and +q
xri1p inip vgip vss leadr r={r1} eps={eps3} lead={lead}
xri1n inin vgin vss leadr r={r1} eps={eps3} lead={lead}
xri2p outin vgip vss leadr r={r1} eps={eps3} lead={lead}
xri2n outip vgin vss leadr r={r1} eps={eps3} lead={lead}
xrixp outqn vgip vss leadr r={rx} eps={eps3} lead={cross}
xrixn outqp vgin vss leadr r={rx} eps={eps3} lead={cross}

* q: x2 - x3, and -i
xrq1p inqp vgqp vss leadr r={r1} eps={eps3} lead={lead}
xrq1n inqn vgqn vss leadr r={r1} eps={eps3} lead={lead}
xrq2p outqn vgqp vss leadr r={r1} eps={eps3} lead={lead}
xrq2n outqp vgqn vss leadr r={r1} eps={eps3} lead={lead}
xrqxp outip vgqp vss leadr r={rx} eps={eps3} lead={cross}
xrqxn outin vgqn vss leadr r={rx} eps={eps3} lead={cross}
.ends stage3
