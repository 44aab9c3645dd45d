.subckt complexfilter5 inip inin inqp inqn outip outin outqp outqn iref c0 c1 c2 c3 c4 en dis chg stb cmp vdd vss
xfilter inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 iref vdd vss filter5
xcal c0 c1 c2 c3 c4 en dis chg stb b0 b1 b2 b3 b4 cmp vdd vss calibrator
.ends complexfilter5
