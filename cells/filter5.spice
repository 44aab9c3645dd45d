.subckt filter5 inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 iref vdd vss
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 ib7 ib8 ib9 ib10 ib11 ib12 vcm vdd vss bias5
xs1 inip inin inqp inqn x2ip x2in x2qp x2qn x1ip x1in x1qp x1qn b0 b1 b2 b3 b4 vcm ib1 ib2 vdd vss stage5first
xs2 x1ip x1in x1qp x1qn x3ip x3in x3qp x3qn x2ip x2in x2qp x2qn b0 b1 b2 b3 b4 vcm ib3 ib4 vdd vss stage5middle r={r52} rb={r52} eps={eps52}
xs3 x2ip x2in x2qp x2qn x4ip x4in x4qp x4qn x3ip x3in x3qp x3qn b0 b1 b2 b3 b4 vcm ib5 ib6 vdd vss stage5middle r={r53} rb={r53} eps={eps53}
xs4 x3ip x3in x3qp x3qn x5ip x5in x5qp x5qn x4ip x4in x4qp x4qn b0 b1 b2 b3 b4 vcm ib7 ib8 vdd vss stage5middle r={r52} rb={outscale*r52} eps={eps54}
xs5 x4ip x4in x4qp x4qn x5ip x5in x5qp x5qn b0 b1 b2 b3 b4 vcm ib9 ib10 vdd vss stage5last
xif x5ip x5in x5qp x5qn outip outin outqp outqn vcm ib11 ib12 vdd vss ifstage

* wire loads
* vcm runs to all twelve otas
xwvcm vcm vss cparasitic c=110f
* bias lines run from the tree to each ota
xwib1 ib1 vss cparasitic c=20f
xwib2 ib2 vss cparasitic c=20f
xwib3 ib3 vss cparasitic c=20f
xwib4 ib4 vss cparasitic c=20f
xwib5 ib5 vss cparasitic c=20f
xwib6 ib6 vss cparasitic c=20f
xwib7 ib7 vss cparasitic c=20f
xwib8 ib8 vss cparasitic c=20f
xwib9 ib9 vss cparasitic c=20f
xwib10 ib10 vss cparasitic c=20f
xwib11 ib11 vss cparasitic c=20f
xwib12 ib12 vss cparasitic c=20f
* the code lines run on past the six integrators that the calibrator's own wiring covers
xwb0 b0 vss cparasitic c=100f
xwb1 b1 vss cparasitic c=100f
xwb2 b2 vss cparasitic c=100f
xwb3 b3 vss cparasitic c=100f
xwb4 b4 vss cparasitic c=100f
.ends filter5
