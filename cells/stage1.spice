.subckt stage1 inip inin inqp inqn fip fin fqp fqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss lead=1 cross=1
xint_i vgip vgin outip outin b0 b1 b2 b3 b4 vcm ibi vdd vss integrator
xint_q vgqp vgqn outqp outqn b0 b1 b2 b3 b4 vcm ibq vdd vss integrator

* i: 2 in - x1 - x2, and +q for the shift to 4.092 mhz
xri1p inip vgip vss leadr r={r1/2} eps={eps1} lead={lead} rsource=1k
xri1n inin vgin vss leadr r={r1/2} eps={eps1} lead={lead} rsource=1k
xri2p outin vgip vss leadr r={r1} eps={eps1} lead={lead}
xri2n outip vgin vss leadr r={r1} eps={eps1} lead={lead}
xri3p fin vgip vss leadr r={r1} eps={eps1} lead={lead}
xri3n fip vgin vss leadr r={r1} eps={eps1} lead={lead}
xrixp outqn vgip vss leadr r={rx} eps={eps1} lead={cross}
xrixn outqp vgin vss leadr r={rx} eps={eps1} lead={cross}

* q: 2 in - x1 - x2, and -i
xrq1p inqp vgqp vss leadr r={r1/2} eps={eps1} lead={lead} rsource=1k
xrq1n inqn vgqn vss leadr r={r1/2} eps={eps1} lead={lead} rsource=1k
xrq2p outqn vgqp vss leadr r={r1} eps={eps1} lead={lead}
xrq2n outqp vgqn vss leadr r={r1} eps={eps1} lead={lead}
xrq3p fqn vgqp vss leadr r={r1} eps={eps1} lead={lead}
xrq3n fqp vgqn vss leadr r={r1} eps={eps1} lead={lead}
xrqxp outip vgqp vss leadr r={rx} eps={eps1} lead={cross}
xrqxn outin vgqn vss leadr r={rx} eps={eps1} lead={cross}
.ends stage1
