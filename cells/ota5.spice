.subckt ota5 inp inn outp outn vcm ibias vdd vss
xcore inp inn outp outn cmsense vcm ibias vdd vss ota5_core
xsense outp outn cmsense vss ota5_sense
.ends ota5

.subckt ota5_core inp inn outp outn cmsense vcm ibias vdd vss

* bias
Xmbias ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ four 5/1 units for the 10 uA from the bias tree

* input pair with split tail and cascodes
Xmtailp sourcep ibias vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ twelve units, 30 uA, l=1 for ratio accuracy
Xmtailn sourcen ibias vdd vdd sg13_lv_pmos w=60u l=1u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ twelve units, 30 uA, l=1 for ratio accuracy
Xminp drainp inp sourcep sourcep sg13_lv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/0.4 in moderate inversion, lifts the sources for the cascode below
Xminn drainn inn sourcen sourcen sg13_lv_pmos w=20u l=0.4u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/0.4 in moderate inversion, lifts the sources for the cascode below
* gate at vss and body at vdd, so the body effect lifts the source above the driver gate
* by more than a saturation voltage and the cascode needs no bias line of its own
Xmpaircascp xp vss drainp vdd sg13_lv_pmos w=20u l=0.7u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/0.7 shares the 0.4 V between pair and cascode at slow_hot
Xmpaircascn xn vss drainn vdd sg13_lv_pmos w=20u l=0.7u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/0.7 shares the 0.4 V between pair and cascode at slow_hot
Xrdegen sourcep sourcen vss rppd w=1u l=23.08u  $ 6 kohm, 3 kohm a side against 2.6 kohm of 1/gm, so gbw follows the rppd and cmim of the leads

* first stage loads
Xmloadp foldp cmfb vss vss sg13_lv_nmos w=36u l=0.75u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u  $ nine units, 33.75 uA, l=0.75 keeps the cmfb pole above the cm crossing
Xmloadn foldn cmfb vss vss sg13_lv_nmos w=36u l=0.75u ng=9 as=7.44p ad=7.44p ps=43.72u pd=43.72u  $ nine units, 33.75 uA, l=0.75 keeps the cmfb pole above the cm crossing
Xmcascp xp cascode foldp vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/1 for gain within what the load leaves below the driver gate, 0.17 V at fast and hot
Xmcascn xn cascode foldn vss sg13_lv_nmos w=20u l=1u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/1 for gain within what the load leaves below the driver gate, 0.17 V at fast and hot
Xmcasbias cascode ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ two units, 5 uA for the cascode gate
Xmcasdiode cascode cascode vss vss sg13_lv_nmos w=1.5u l=3u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5/3 holds the load drains at their saturation voltage at every corner, the cascodes take the rest

* second stage
Xmdrivep outp xp vss vss sg13_lv_nmos w=15u l=0.3u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ 15/0.3, 1.2 mS at 80 uA, gate near 0.4 V for the cascodes
Xmdriven outn xn vss vss sg13_lv_nmos w=15u l=0.3u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u  $ 15/0.3, 1.2 mS at 80 uA, gate near 0.4 V for the cascodes
Xmsourcep outp ibias vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u  $ thirty-two units, 80 uA
Xmsourcen outn ibias vdd vdd sg13_lv_pmos w=160u l=1u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u  $ thirty-two units, 80 uA

* miller compensation
Xrzerop xp zerop vss rppd w=1u l=26.42u  $ 6.9 kohm puts the zero near the output pole
Xrzeron xn zeron vss rppd w=1u l=26.42u  $ 6.9 kohm puts the zero near the output pole
Xccompp zerop outp cap_cmim w=10.75u l=10.75u  $ 175 fF with the degenerated pair, 115 MHz of gbw in place at typical
Xccompn zeron outn cap_cmim w=10.75u l=10.75u  $ 175 fF with the degenerated pair, 115 MHz of gbw in place at typical

* fast common-mode error pair
* the reference half drives the first-stage outputs directly, so outputs that start at vdd
* still pull those nodes up and recover
Xmerrtailsense errtailsense ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ one unit, 2.5 uA a side, the 250 kohm sets the gain
Xmerrtailref errtailref ibias vdd vdd sg13_lv_pmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ one unit, 2.5 uA a side, the 250 kohm sets the gain
* 250 kohm holds the fast cm loop crossing near 15 MHz, drawn as ten segments
Xrerror0 errtailsense rerror1 vss rppd w=0.5u l=48.44u
Xrerror1 rerror1 rerror2 vss rppd w=0.5u l=48.44u
Xrerror2 rerror2 rerror3 vss rppd w=0.5u l=48.44u
Xrerror3 rerror3 rerror4 vss rppd w=0.5u l=48.44u
Xrerror4 rerror4 rerror5 vss rppd w=0.5u l=48.44u
Xrerror5 rerror5 rerror6 vss rppd w=0.5u l=48.44u
Xrerror6 rerror6 rerror7 vss rppd w=0.5u l=48.44u
Xrerror7 rerror7 rerror8 vss rppd w=0.5u l=48.44u
Xrerror8 rerror8 rerror9 vss rppd w=0.5u l=48.44u
Xrerror9 rerror9 errtailref vss rppd w=0.5u l=48.44u
Xmsense cmfb cmsense errtailsense errtailsense sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 10/0.5 keeps the error tail drain near the pair tail drain
Xmrefp xp vcm errtailref errtailref sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ half of the sense device, 1.25 uA into each first-stage output
Xmrefn xn vcm errtailref errtailref sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ half of the sense device, 1.25 uA into each first-stage output

* slow common-mode error pair
* split tails and a light degeneration hold the output common mode within about 10 mV of vcm against
* mirror mismatch, and the rc on its sense gate hands the loop to the fast pair; the lag of that path at
* the crossing grows with the ratio of the slow pair's gm to the fast pair's, which the degeneration holds to 9
Xmslowtailsense slowtailsense ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ two units, 5 uA a side
Xmslowtailref slowtailref ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ two units, 5 uA a side
Xrslowdegen slowtailsense slowtailref vss rppd w=0.5u l=27.3u  $ 14 kohm beside 18 kohm of 1/gm at typical, a little over half the gm left
Xmslowsense cmfb slowgate slowtailsense slowtailsense sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ 40/1 in weak inversion for gm and a low offset
Xmslowrefp xp vcm slowtailref slowtailref sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ half of the sense device, 2.5 uA into each first-stage output
Xmslowrefn xn vcm slowtailref slowtailref sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ half of the sense device, 2.5 uA into each first-stage output
* 400 kohm with 2 pF, 200 kHz corner, drawn as sixteen segments
Xrslow0 cmsense rslow1 vss rppd w=0.5u l=48.315u
Xrslow1 rslow1 rslow2 vss rppd w=0.5u l=48.315u
Xrslow2 rslow2 rslow3 vss rppd w=0.5u l=48.315u
Xrslow3 rslow3 rslow4 vss rppd w=0.5u l=48.315u
Xrslow4 rslow4 rslow5 vss rppd w=0.5u l=48.315u
Xrslow5 rslow5 rslow6 vss rppd w=0.5u l=48.315u
Xrslow6 rslow6 rslow7 vss rppd w=0.5u l=48.315u
Xrslow7 rslow7 rslow8 vss rppd w=0.5u l=48.315u
Xrslow8 rslow8 rslow9 vss rppd w=0.5u l=48.315u
Xrslow9 rslow9 rslow10 vss rppd w=0.5u l=48.315u
Xrslow10 rslow10 rslow11 vss rppd w=0.5u l=48.315u
Xrslow11 rslow11 rslow12 vss rppd w=0.5u l=48.315u
Xrslow12 rslow12 rslow13 vss rppd w=0.5u l=48.315u
Xrslow13 rslow13 rslow14 vss rppd w=0.5u l=48.315u
Xrslow14 rslow14 rslow15 vss rppd w=0.5u l=48.315u
Xrslow15 rslow15 slowgate vss rppd w=0.5u l=48.315u
Xcslow slowgate vss cap_cmim w=36.48u l=36.48u  $ 2 pF, short enough a time constant for start-up within 2 us

* clamp the filtered gate to within a threshold of the sense node, so that a supply ramp or
* outputs at a rail cannot leave the slow pair pulling against the start-up path
Xmclampup slowgate slowgate cmsense cmsense sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ own well, off within a threshold, gigaohms beside the 400 kohm
Xmclampdown cmsense cmsense slowgate slowgate sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ own well, off within a threshold, gigaohms beside the 400 kohm

* cmfb diode
Xmcmfbcasc cmfb cascode foldcmfb vss sg13_lv_nmos w=4.444u l=1u ng=1 as=1.511p ad=1.511p ps=9.568u pd=9.568u  $ cascode scaled to 7.5 uA, copies the load drain voltage
Xmcmfb foldcmfb cmfb vss vss sg13_lv_nmos w=8u l=0.75u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ two units, 7.5 uA, 2 to 9 into the loads

.ends ota5_core

.subckt ota5_sense outp outn cmsense vss
* 100 kohm in four segments, light beside the 12 kohm load
Xrsensep0 outp rsensep1 vss rppd w=0.5u l=48.38u
Xrsensep1 rsensep1 rsensep2 vss rppd w=0.5u l=48.38u
Xrsensep2 rsensep2 rsensep3 vss rppd w=0.5u l=48.38u
Xrsensep3 rsensep3 cmsense vss rppd w=0.5u l=48.38u
* 100 kohm in four segments, light beside the 12 kohm load
Xrsensen0 outn rsensen1 vss rppd w=0.5u l=48.38u
Xrsensen1 rsensen1 rsensen2 vss rppd w=0.5u l=48.38u
Xrsensen2 rsensen2 rsensen3 vss rppd w=0.5u l=48.38u
Xrsensen3 rsensen3 cmsense vss rppd w=0.5u l=48.38u
Xcsensep outp cmsense cap_cmim w=9.947u l=9.947u  $ 150 fF lead, its zero with the 100 kohm near 10 MHz, below the cm crossing
Xcsensen outn cmsense cap_cmim w=9.947u l=9.947u  $ 150 fF lead, its zero with the 100 kohm near 10 MHz, below the cm crossing
.ends ota5_sense
