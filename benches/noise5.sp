noise of the fifth-order version at code 14, integrated over 3.092 to 5.092 mhz at the if gain stage output
.include $ROOT/benches/filter5.inc

vdd vdd 0 {vdd}
iref vdd iref dc 10u

* quadrature drive, 1 kohm per leg
vip sip 0 dc {0.29*vdd} ac 0.5 0
vin sin 0 dc {0.29*vdd} ac 0.5 180
vqp sqp 0 dc {0.29*vdd} ac 0.5 -90
vqn sqn 0 dc {0.29*vdd} ac 0.5 90
rsip sip inip 1k
rsin sin inin 1k
rsqp sqp inqp 1k
rsqn sqn inqn 1k

* code 01110 on the bank lines
vb0 b0 0 0
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
vb3 b3 0 {vdd}
vb4 b4 0 0
xdut inip inin inqp inqn outip outin outqp outqn b0 b1 b2 b3 b4 iref vdd 0 filter5

* next-stage slicers, clock held low
vlclk lclk 0 0
xloadi outip outin lclk loadip loadin vdd 0 slicer
xloadq outqp outqn lclk loadqp loadqn vdd 0 slicer

.control
noise v(outip,outin) vip dec 100 3.092meg 5.092meg
setplot noise2
let output_noise_uvrms = onoise_total*1e6
print output_noise_uvrms
.endc
.end
