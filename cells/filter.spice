.subckt filter inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 iref vdd vss lead=1 cross=1
xbias iref ib1 ib2 ib3 ib4 ib5 ib6 vcm vdd vss bias
xs1 inip inin inqp inqn x2ip x2in x2qp x2qn x1ip x1in x1qp x1qn b0 b1 b2 b3 b4 vcm ib1 ib2 vdd vss stage1 lead={lead} cross={cross}
xs2 x1ip x1in x1qp x1qn outip outin outqp outqn x2ip x2in x2qp x2qn b0 b1 b2 b3 b4 vcm ib3 ib4 vdd vss stage2
xs3 x2ip x2in x2qp x2qn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ib5 ib6 vdd vss stage3 lead={lead} cross={cross}

* wire loads
* vcm runs to all six otas
xwvcm vcm vss cparasitic c=60f
* bias lines run from the tree to each ota
xwib1 ib1 vss cparasitic c=20f
xwib2 ib2 vss cparasitic c=20f
xwib3 ib3 vss cparasitic c=20f
xwib4 ib4 vss cparasitic c=20f
xwib5 ib5 vss cparasitic c=20f
xwib6 ib6 vss cparasitic c=20f
.ends filter
