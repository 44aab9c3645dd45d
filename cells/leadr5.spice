* fifth-order design constants
* gbw_eff of ota5 in place, from the integrator's phase lag at 4.092 mhz
.param fgbw5 = 115e6
.param gbw5 = {2*3.14159265*fgbw5}

* chebyshev-i, 0.25 db, n = 5: tau_k = g_k/wp on cnom
.param r51 = {1.4145/(wp*cnom)}
.param r52 = {1.3180/(wp*cnom)}
.param r53 = {2.2414/(wp*cnom)}

* the last integrator's output is scaled up by outscale, so its inputs are scaled down and the
* fourth integrator's input from it up
.param outscale = 2
.param eps51 = {(4/r51 + 1/rx)/(cnom*gbw5)}
.param eps52 = {(2/r52 + 1/rx)/(cnom*gbw5)}
.param eps53 = {(2/r53 + 1/rx)/(cnom*gbw5)}
.param eps54 = {((1 + 1/outscale)/r52 + 1/rx)/(cnom*gbw5)}
.param eps55 = {((1 + outscale)/r51 + 1/rx)/(cnom*gbw5)}

* if gain stage: gain ifgain over rif, a feedback capacitor cfif that keeps the loop's feedback factor
* from rolling off with the virtual ground's capacitance (cvgif, the ota5 input and wiring), and the input
* lead capacitor tauif/rif that keeps the stage's gain flat to the second order in w/gbw5
.param ifgain = 2
.param rif = 40k
.param cfif = 80f
.param cvgif = 130f
.param taufif = {ifgain*rif*cfif + (1 + ifgain)/gbw5}
.param ifcurve = {taufif*taufif - 2*(cfif + cvgif)*ifgain*rif/gbw5}
.param tauif = {-ifgain/gbw5 + sqrt(ifgain*ifgain/(gbw5*gbw5) + ifcurve)}

* input resistor with phase-lag compensation at ota5's gbw_eff
.subckt leadr5 a b vss r=80k eps=0 lead=1 rsource=0
.param rp = {r*(1 - eps*lead) - rsource}
.param cl = {1/((rp + rsource)*gbw5)}
.param side = {(-0.16 + sqrt(0.0256 + 6*cl*1e15))/3*1u}
xr a b vss rppd w=1u l={(rp - 72)/256.9*1u}
xc a b cap_cmim w={side} l={side} m={lead}
.ends leadr5
