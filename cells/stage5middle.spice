.subckt stage5middle aip ain aqp aqn bip bin bqp bqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss r=80k rb=80k eps=0
xint_i vgip vgin outip outin b0 b1 b2 b3 b4 vcm ibi vdd vss integrator5
xint_q vgqp vgqn outqp outqn b0 b1 b2 b3 b4 vcm ibq vdd vss integrator5

* i: a - b, and +q
xri1p aip vgip vss leadr5 r={r} eps={eps}
xri1n ain vgin vss leadr5 r={r} eps={eps}
xri2p bin vgip vss leadr5 r={rb} eps={eps}
xri2n bip vgin vss leadr5 r={rb} eps={eps}
xrixp outqn vgip vss leadr5 r={rx} eps={eps}
xrixn outqp vgin vss leadr5 r={rx} eps={eps}

* q: a - b, and -i
xrq1p aqp vgqp vss leadr5 r={r} eps={eps}
xrq1n aqn vgqn vss leadr5 r={r} eps={eps}
xrq2p bqn vgqp vss leadr5 r={rb} eps={eps}
xrq2n bqp vgqn vss leadr5 r={rb} eps={eps}
xrqxp outip vgqp vss leadr5 r={rx} eps={eps}
xrqxn outin vgqn vss leadr5 r={rx} eps={eps}
.ends stage5middle
