* filter design constants
* unit rppd at w = 1 um: 256.9 ohm/um plus 72 ohm of heads (kit model, typical)
* cap_cmim: 1.5 fF/um2 plus 0.04 fF/um of edge
.param cnom = 2p
* gbw_eff of the otas in place: the dm loop crosses unity near 230 mhz (loops bench, typical),
* but the higher poles add lag, and 190 mhz holds the 0.25 db design ripple at typical, slow_hot and fast_cold
.param fgbw = 190e6
.param gbw = {2*3.14159265*fgbw}
.param wp = {2*3.14159265*1.3e6}
.param wc = {2*3.14159265*4.092e6}

* chebyshev-i, 0.25 db, n = 3: tau_k = g_k/wp on cnom
.param r1 = {1.3034/(wp*cnom)}
.param r2 = {1.1463/(wp*cnom)}
.param rx = {1/(wc*cnom)}
.param eps1 = {(4/r1 + 1/rx)/(cnom*gbw)}
.param eps2 = {(2/r2 + 1/rx)/(cnom*gbw)}
.param eps3 = {(2/r1 + 1/rx)/(cnom*gbw)}

* input resistor with phase-lag compensation
* r' = r (1 - eps) restores the integrator gain lost to finite gbw, and the lead
* capacitor 1/(r' gbw) cancels the lag of w/gbw; lead = 0 leaves the bare r
.subckt leadr a b vss r=80k eps=0 lead=1 rsource=0
.param rp = {r*(1 - eps*lead) - rsource}
.param cl = {1/((rp + rsource)*gbw)}
.param side = {(-0.16 + sqrt(0.0256 + 6*cl*1e15))/3*1u}
xr a b vss rppd w=1u l={(rp - 72)/256.9*1u}
xc a b cap_cmim w={side} l={side} m={lead}
.ends leadr
