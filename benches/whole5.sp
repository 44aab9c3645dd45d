fifth-order version, whole circuit: supply ramp, reset release, calibration, idle current, then tones at +4.092 and -4.092 mhz
.include $ROOT/benches/filter5.inc
.include $ROOT/benches/logic.inc
* the sparse solver klu gave the whole-circuit waveforms to within 1e-7 in 0.57 of the time of the default one;
* with it the slow_cold supply ramp stopped on a timestep too small at the comparator output until every node
* had 1 tohm to ground (1 pa a volt)
.options klu rshunt=1e12

* tone and window times, in whole_post.py too
* the band-edge poles ring with a 0.9 us time constant about 1.35 mhz either side of the tone, so the
* window of three tone periods, which spans about one period of that offset, is taken after nine
.param period = {1/16.368e6}
.param ftone = 4.092e6
.param ttone = {1/ftone}
.param clockstart = 1.5u
.param tplus = 9.1u
.param settle = 9
.param measured = 3
.param tminus = {tplus + (settle + measured)*ttone}
.param tend = {tminus + (settle + measured)*ttone}
.param tone = 0.025

* this later line overrides the header's reltol of 1e-4: with the slicer loads gear converges at 1e-3
* at every corner, for about 0.2 dB of image rejection and a third of the run time
.options reltol=1e-3

* supply ramp and a reference current from its own bench supply
vdd vdd 0 pwl(0 0 1u {vdd})
vref vref 0 {vdd}
iref vref iref dc 10u

* clock and reset with 1 ns edges
* the clock stops at the last edge before the tones, about eleven cycles after the search ends: past done
* it reaches no analog node, and its edges were two thirds of the time steps of the tones
.param clockcycles = {floor((tplus - clockstart)/period)}
vclk clksource 0 pulse(0 {vdd} {clockstart} 1n 1n {period/2 - 1n} {period} {clockcycles})
rclk clksource clk 100
vrst rst_n 0 pwl(0 0 2u 0 2.001u {vdd})

* quadrature tones, 1 kohm per leg; q lags i from tplus and leads it from tminus
* each leg starts at a zero crossing, so the inputs carry no offset before the tones
vip sip 0 dc {0.29*vdd} sin({0.29*vdd} {tone} {ftone} {tplus - 0.25*ttone} 0 0)
vin sin 0 dc {0.29*vdd} sin({0.29*vdd} {tone} {ftone} {tplus - 0.75*ttone} 0 0)
vqp sqp1 0 dc {0.29*vdd} sin({0.29*vdd} {tone} {ftone} {tplus} 0 0)
vqpflip sqp sqp1 dc 0 sin(0 {2*tone} {ftone} {tminus - 0.5*ttone} 0 0)
vqn sqn1 0 dc {0.29*vdd} sin({0.29*vdd} {tone} {ftone} {tplus - 0.5*ttone} 0 0)
vqnflip sqn sqn1 dc 0 sin(0 {2*tone} {ftone} {tminus} 0 0)
rsip sip inip 1k
rsin sin inin 1k
rsqp sqp inqp 1k
rsqn sqn inqn 1k

xdut inip inin inqp inqn outip outin outqp outqn iref c0 c1 c2 c3 c4 en dis chg stb cmp vdd 0 complexfilter5

* next-stage slicers on the bench clock
* their clock runs on the edges of clk over each measured window only and is held low elsewhere,
* because the slicers' decisions cost more run time than the rest of the circuit
.param plusclock = {clockstart + period*ceil((tplus + settle*ttone - clockstart)/period - 1e-6)}
.param minusclock = {clockstart + period*ceil((tminus + settle*ttone - clockstart)/period - 1e-6)}
.param strobes = {4*measured}
vlclkplus lclksource1 0 pulse(0 {vdd} {plusclock} 1n 1n {period/2 - 1n} {period} {strobes})
vlclkminus lclksource lclksource1 pulse(0 {vdd} {minusclock} 1n 1n {period/2 - 1n} {period} {strobes})
rlclk lclksource lclk 100
xloadi outip outin lclk loadip loadin vdd 0 slicer
xloadq outqp outqn lclk loadqp loadqn vdd 0 slicer

.tran 1n {tend + 10n} 0 10n

.control
save v(rst_n) v(done) i(vdd) v(lclk) v(sip) v(sin) v(sqp) v(sqn) v(outip) v(outin) v(outqp) v(outqn) v(c4) v(c3) v(c2) v(c1) v(c0)
run
set wr_singlescale
set wr_vecnames
let reset = v(rst_n)
let ready = v(done)
let idd = -i(vdd)
let strobe = v(lclk)
let xi = v(sip) - v(sin)
let xq = v(sqp) - v(sqn)
let yi = v(outip) - v(outin)
let yq = v(outqp) - v(outqn)
let bit4 = v(c4)
let bit3 = v(c3)
let bit2 = v(c2)
let bit1 = v(c1)
let bit0 = v(c0)
wrdata whole.txt reset ready idd strobe xi xq yi yq bit4 bit3 bit2 bit1 bit0
.endc
.end
