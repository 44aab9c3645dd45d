.subckt stage2 aip ain aqp aqn bip bin bqp bqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss lead=1 cross=1
xint_i vgip vgin outip outin b0 b1 b2 b3 b4 vcm ibi vdd vss integrator
xint_q vgqp vgqn outqp outqn b0 b1 b2 b3 b4 vcm ibq vdd vss integrator

* i: x1 - x3, and +q
xri1p aip vgip vss leadr r={r2} eps={eps2} lead={lead}
xri1n ain vgin vss leadr r={r2} eps={eps2} lead={lead}
xri2p bin vgip vss leadr r={r2} eps={eps2} lead={lead}
xri2n bip vgin vss leadr r={r2} eps={eps2} lead={lead}
xrixp outqn vgip vss leadr r={rx} eps={eps2} lead={cross}
xrixn outqp vgin vss leadr r={rx} eps={eps2} lead={cross}

* q: x1 - x3, and -i
xrq1p aqp vgqp vss leadr r={r2} eps={eps2} lead={lead}
xrq1n aqn vgqn vss leadr r={r2} eps={eps2} lead={lead}
xrq2p bqn vgqp vss leadr r={r2} eps={eps2} lead={lead}
xrq2n bqp vgqn vss leadr r={r2} eps={eps2} lead={lead}
xrqxp outip vgqp vss leadr r={rx} eps={eps2} lead={cross}
xrqxn outin vgqn vss leadr r={rx} eps={eps2} lead={cross}
.ends stage2
