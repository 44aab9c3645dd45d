.subckt ota inp inn outp outn vcm ibias vdd vss
xcore inp inn outp outn cmsense vcm ibias vdd vss ota_core
xsense outp outn cmsense vss ota_sense
.ends ota

.subckt ota_core inp inn outp outn cmsense vcm ibias vdd vss

* bias
Xmbias ibias ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ two units for the 10 uA from the bias tree

* input pair with split tail
Xmtailp sourcep ibias vdd vdd sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  $ six units, 60 uA at 0.15 V vdsat, l=1 for ratio accuracy
Xmtailn sourcen ibias vdd vdd sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  $ six units, 60 uA at 0.15 V vdsat, l=1 for ratio accuracy
Xminp xp inp sourcep sourcep sg13_lv_pmos w=60u l=0.4u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ 60/0.4 near weak inversion, 1 mS, little gate load
Xminn xn inn sourcen sourcen sg13_lv_pmos w=60u l=0.4u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ 60/0.4 near weak inversion, 1 mS, little gate load
Xrdegen sourcep sourcen vss rppd w=1u l=3.598u  $ 1 kohm across the sources cuts pair gm by a third, so gbw leans on rppd and cmim

* first stage loads
Xmloadp foldp cmfb vss vss sg13_lv_nmos w=42u l=0.5u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u  $ seven units, 70 uA, mirrors the cmfb diode
Xmloadn foldn cmfb vss vss sg13_lv_nmos w=42u l=0.5u ng=7 as=8.88p ad=8.88p ps=50.96u pd=50.96u  $ seven units, 70 uA, mirrors the cmfb diode
Xmcascp xp cascode foldp vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/0.3, 0.1 V vdsat below the driver gate
Xmcascn xn cascode foldn vss sg13_lv_nmos w=20u l=0.3u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ 20/0.3, 0.1 V vdsat below the driver gate
Xmcasbias cascode ibias vdd vdd sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ two units, 10 uA for the cascode gate
Xmcasdiode cascode cascode vss vss sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ 1.2/2 splits the headroom under the driver gate between load and cascode

* second stage
Xmdrivep outp xp vss vss sg13_lv_nmos w=48u l=0.4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  $ 48/0.4, 2.5 mS at 140 uA against the 12 kohm load
Xmdriven outn xn vss vss sg13_lv_nmos w=48u l=0.4u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  $ 48/0.4, 2.5 mS at 140 uA against the 12 kohm load
Xmsourcep outp ibias vdd vdd sg13_lv_pmos w=280u l=1u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u  $ fourteen units, 140 uA
Xmsourcen outn ibias vdd vdd sg13_lv_pmos w=280u l=1u ng=28 as=56.2p ad=53.2p ps=311.2u pd=290.6u  $ fourteen units, 140 uA

* miller compensation
Xrzerop xp zerop vss rppd w=1u l=7.468u  $ 2 kohm puts the zero near the output pole
Xrzeron xn zeron vss rppd w=1u l=7.468u  $ 2 kohm puts the zero near the output pole
Xccompp zerop outp cap_cmim w=16.28u l=16.28u  $ 0.4 pF, 75 degrees at 180 MHz in the integrator loop
Xccompn zeron outn cap_cmim w=16.28u l=16.28u  $ 0.4 pF, 75 degrees at 180 MHz in the integrator loop

* fast common-mode error pair
* the reference half drives the first-stage outputs directly, so outputs that start at vdd
* still pull those nodes up and recover
Xmerrtailsense errtailsense ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one unit, 5 uA a side, the 50 kohm sets the gain
Xmerrtailref errtailref ibias vdd vdd sg13_lv_pmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ one unit, 5 uA a side, the 50 kohm sets the gain
* 50 kohm holds the fast cm loop crossing near 19 MHz, drawn as two segments
Xrerror0 errtailsense rerror1 vss rppd w=0.5u l=48.44u
Xrerror1 rerror1 errtailref vss rppd w=0.5u l=48.44u
Xmsense cmfb cmsense errtailsense errtailsense sg13_lv_pmos w=20u l=0.5u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 20/0.5 keeps the error tail drain near the pair tail drain
Xmrefp xp vcm errtailref errtailref sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ half of the sense device, 2.5 uA into each first-stage output
Xmrefn xn vcm errtailref errtailref sg13_lv_pmos w=10u l=0.5u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ half of the sense device, 2.5 uA into each first-stage output

* slow common-mode error pair
* left undegenerated to hold the output common mode within a few mV of vcm against mirror mismatch,
* and the rc on its sense gate hands the loop to the fast pair well below the crossing
Xmslowtail slowtail ibias vdd vdd sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ six units, 30 uA
Xmslowsense cmfb slowgate slowtail slowtail sg13_lv_pmos w=80u l=1u ng=8 as=18.2p ad=15.2p ps=103.6u pd=83.04u  $ 80/1 near weak inversion for gm, 0.25 mV sigma
Xmslowrefp xp vcm slowtail slowtail sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ half of the sense device, 7.5 uA into each first-stage output
Xmslowrefn xn vcm slowtail slowtail sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ half of the sense device, 7.5 uA into each first-stage output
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
Xmcmfbcasc cmfb cascode foldcmfb vss sg13_lv_nmos w=5.714u l=0.3u ng=1 as=1.943p ad=1.943p ps=12.11u pd=12.11u  $ cascode scaled to 20 uA, copies the load drain voltage
Xmcmfb foldcmfb cmfb vss vss sg13_lv_nmos w=12u l=0.5u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  $ two units, 20 uA, 1 to 3.5 into the loads

.ends ota_core

.subckt ota_sense outp outn cmsense vss
* 50 kohm in two segments, light beside the 12 kohm load
Xrsensep0 outp rsensep1 vss rppd w=0.5u l=48.38u
Xrsensep1 rsensep1 cmsense vss rppd w=0.5u l=48.38u
* 50 kohm in two segments, light beside the 12 kohm load
Xrsensen0 outn rsensen1 vss rppd w=0.5u l=48.38u
Xrsensen1 rsensen1 cmsense vss rppd w=0.5u l=48.38u
Xcsensep outp cmsense cap_cmim w=14.09u l=14.09u  $ 300 fF lead holds 62 degrees of cm margin at fast_cold
Xcsensen outn cmsense cap_cmim w=14.09u l=14.09u  $ 300 fF lead holds 62 degrees of cm margin at fast_cold
.ends ota_sense
