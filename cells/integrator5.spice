.subckt integrator5 vgp vgn outp outn b0 b1 b2 b3 b4 vcm ibias vdd vss
xota vgp vgn outp outn vcm ibias vdd vss ota5
* bank from each output back to the opposite virtual ground
xbankp outp vgn b0 b1 b2 b3 b4 vdd vss capbank
xfixp outp vgn capfixed
xbankn outn vgp b0 b1 b2 b3 b4 vdd vss capbank
xfixn outn vgp capfixed

* wire loads
* virtual ground: short local wiring to four resistor heads and the bank
xwvgp vgp vss cparasitic c=8f
xwvgn vgn vss cparasitic c=8f
* output: routed to the neighbouring stages, the cross path and the own damping path
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
.ends integrator5
