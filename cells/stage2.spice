.subckt stage2 aip ain aqp aqn bip bin bqp bqn outip outin outqp outqn b0 b1 b2 b3 b4 vcm ibi ibq vdd vss

* otas
xota_i vgip vgin outip outin vcm ibi vdd vss ota
xota_q vgqp vgqn outqp outqn vcm ibq vdd vss ota

* banks, each output back to the opposite virtual ground
xbank_ip outip vgin b0 b1 b2 b3 b4 vdd vss capbank
xfix_ip outip vgin capfixed
xbank_in outin vgip b0 b1 b2 b3 b4 vdd vss capbank
xfix_in outin vgip capfixed
xbank_qp outqp vgqn b0 b1 b2 b3 b4 vdd vss capbank
xfix_qp outqp vgqn capfixed
xbank_qn outqn vgqp b0 b1 b2 b3 b4 vdd vss capbank
xfix_qn outqn vgqp capfixed

* input networks
* sized for the drawn stage's own gbw_eff of 140 mhz and its 1.017 c_nom, the virtual-ground wiring and the bank's
* 35 fF of array wiring counted: r' = 65.86 kohm as ten 25.355 um segments with 17.3 fF of lead, r'x = 18.25 kohm
* as three 23.405 um segments with 62.3 fF
* i: x1 - x3, and +q
xri1p_0 aip ri1p_1 vss rppd w=1u l=25.355u
xri1p_1 ri1p_1 ri1p_2 vss rppd w=1u l=25.355u
xri1p_2 ri1p_2 ri1p_3 vss rppd w=1u l=25.355u
xri1p_3 ri1p_3 ri1p_4 vss rppd w=1u l=25.355u
xri1p_4 ri1p_4 ri1p_5 vss rppd w=1u l=25.355u
xri1p_5 ri1p_5 ri1p_6 vss rppd w=1u l=25.355u
xri1p_6 ri1p_6 ri1p_7 vss rppd w=1u l=25.355u
xri1p_7 ri1p_7 ri1p_8 vss rppd w=1u l=25.355u
xri1p_8 ri1p_8 ri1p_9 vss rppd w=1u l=25.355u
xri1p_9 ri1p_9 vgip vss rppd w=1u l=25.355u
xcri1p aip vgip cap_cmim w=3.34u l=3.34u
xri1n_0 ain ri1n_1 vss rppd w=1u l=25.355u
xri1n_1 ri1n_1 ri1n_2 vss rppd w=1u l=25.355u
xri1n_2 ri1n_2 ri1n_3 vss rppd w=1u l=25.355u
xri1n_3 ri1n_3 ri1n_4 vss rppd w=1u l=25.355u
xri1n_4 ri1n_4 ri1n_5 vss rppd w=1u l=25.355u
xri1n_5 ri1n_5 ri1n_6 vss rppd w=1u l=25.355u
xri1n_6 ri1n_6 ri1n_7 vss rppd w=1u l=25.355u
xri1n_7 ri1n_7 ri1n_8 vss rppd w=1u l=25.355u
xri1n_8 ri1n_8 ri1n_9 vss rppd w=1u l=25.355u
xri1n_9 ri1n_9 vgin vss rppd w=1u l=25.355u
xcri1n ain vgin cap_cmim w=3.34u l=3.34u
xri2p_0 bin ri2p_1 vss rppd w=1u l=25.355u
xri2p_1 ri2p_1 ri2p_2 vss rppd w=1u l=25.355u
xri2p_2 ri2p_2 ri2p_3 vss rppd w=1u l=25.355u
xri2p_3 ri2p_3 ri2p_4 vss rppd w=1u l=25.355u
xri2p_4 ri2p_4 ri2p_5 vss rppd w=1u l=25.355u
xri2p_5 ri2p_5 ri2p_6 vss rppd w=1u l=25.355u
xri2p_6 ri2p_6 ri2p_7 vss rppd w=1u l=25.355u
xri2p_7 ri2p_7 ri2p_8 vss rppd w=1u l=25.355u
xri2p_8 ri2p_8 ri2p_9 vss rppd w=1u l=25.355u
xri2p_9 ri2p_9 vgip vss rppd w=1u l=25.355u
xcri2p bin vgip cap_cmim w=3.34u l=3.34u
xri2n_0 bip ri2n_1 vss rppd w=1u l=25.355u
xri2n_1 ri2n_1 ri2n_2 vss rppd w=1u l=25.355u
xri2n_2 ri2n_2 ri2n_3 vss rppd w=1u l=25.355u
xri2n_3 ri2n_3 ri2n_4 vss rppd w=1u l=25.355u
xri2n_4 ri2n_4 ri2n_5 vss rppd w=1u l=25.355u
xri2n_5 ri2n_5 ri2n_6 vss rppd w=1u l=25.355u
xri2n_6 ri2n_6 ri2n_7 vss rppd w=1u l=25.355u
xri2n_7 ri2n_7 ri2n_8 vss rppd w=1u l=25.355u
xri2n_8 ri2n_8 ri2n_9 vss rppd w=1u l=25.355u
xri2n_9 ri2n_9 vgin vss rppd w=1u l=25.355u
xcri2n bip vgin cap_cmim w=3.34u l=3.34u
xrixp_0 outqn rixp_1 vss rppd w=1u l=23.405u
xrixp_1 rixp_1 rixp_2 vss rppd w=1u l=23.405u
xrixp_2 rixp_2 vgip vss rppd w=1u l=23.405u
xcrixp outqn vgip cap_cmim w=6.39u l=6.39u
xrixn_0 outqp rixn_1 vss rppd w=1u l=23.405u
xrixn_1 rixn_1 rixn_2 vss rppd w=1u l=23.405u
xrixn_2 rixn_2 vgin vss rppd w=1u l=23.405u
xcrixn outqp vgin cap_cmim w=6.39u l=6.39u

* q: x1 - x3, and -i
xrq1p_0 aqp rq1p_1 vss rppd w=1u l=25.355u
xrq1p_1 rq1p_1 rq1p_2 vss rppd w=1u l=25.355u
xrq1p_2 rq1p_2 rq1p_3 vss rppd w=1u l=25.355u
xrq1p_3 rq1p_3 rq1p_4 vss rppd w=1u l=25.355u
xrq1p_4 rq1p_4 rq1p_5 vss rppd w=1u l=25.355u
xrq1p_5 rq1p_5 rq1p_6 vss rppd w=1u l=25.355u
xrq1p_6 rq1p_6 rq1p_7 vss rppd w=1u l=25.355u
xrq1p_7 rq1p_7 rq1p_8 vss rppd w=1u l=25.355u
xrq1p_8 rq1p_8 rq1p_9 vss rppd w=1u l=25.355u
xrq1p_9 rq1p_9 vgqp vss rppd w=1u l=25.355u
xcrq1p aqp vgqp cap_cmim w=3.34u l=3.34u
xrq1n_0 aqn rq1n_1 vss rppd w=1u l=25.355u
xrq1n_1 rq1n_1 rq1n_2 vss rppd w=1u l=25.355u
xrq1n_2 rq1n_2 rq1n_3 vss rppd w=1u l=25.355u
xrq1n_3 rq1n_3 rq1n_4 vss rppd w=1u l=25.355u
xrq1n_4 rq1n_4 rq1n_5 vss rppd w=1u l=25.355u
xrq1n_5 rq1n_5 rq1n_6 vss rppd w=1u l=25.355u
xrq1n_6 rq1n_6 rq1n_7 vss rppd w=1u l=25.355u
xrq1n_7 rq1n_7 rq1n_8 vss rppd w=1u l=25.355u
xrq1n_8 rq1n_8 rq1n_9 vss rppd w=1u l=25.355u
xrq1n_9 rq1n_9 vgqn vss rppd w=1u l=25.355u
xcrq1n aqn vgqn cap_cmim w=3.34u l=3.34u
xrq2p_0 bqn rq2p_1 vss rppd w=1u l=25.355u
xrq2p_1 rq2p_1 rq2p_2 vss rppd w=1u l=25.355u
xrq2p_2 rq2p_2 rq2p_3 vss rppd w=1u l=25.355u
xrq2p_3 rq2p_3 rq2p_4 vss rppd w=1u l=25.355u
xrq2p_4 rq2p_4 rq2p_5 vss rppd w=1u l=25.355u
xrq2p_5 rq2p_5 rq2p_6 vss rppd w=1u l=25.355u
xrq2p_6 rq2p_6 rq2p_7 vss rppd w=1u l=25.355u
xrq2p_7 rq2p_7 rq2p_8 vss rppd w=1u l=25.355u
xrq2p_8 rq2p_8 rq2p_9 vss rppd w=1u l=25.355u
xrq2p_9 rq2p_9 vgqp vss rppd w=1u l=25.355u
xcrq2p bqn vgqp cap_cmim w=3.34u l=3.34u
xrq2n_0 bqp rq2n_1 vss rppd w=1u l=25.355u
xrq2n_1 rq2n_1 rq2n_2 vss rppd w=1u l=25.355u
xrq2n_2 rq2n_2 rq2n_3 vss rppd w=1u l=25.355u
xrq2n_3 rq2n_3 rq2n_4 vss rppd w=1u l=25.355u
xrq2n_4 rq2n_4 rq2n_5 vss rppd w=1u l=25.355u
xrq2n_5 rq2n_5 rq2n_6 vss rppd w=1u l=25.355u
xrq2n_6 rq2n_6 rq2n_7 vss rppd w=1u l=25.355u
xrq2n_7 rq2n_7 rq2n_8 vss rppd w=1u l=25.355u
xrq2n_8 rq2n_8 rq2n_9 vss rppd w=1u l=25.355u
xrq2n_9 rq2n_9 vgqn vss rppd w=1u l=25.355u
xcrq2n bqp vgqn cap_cmim w=3.34u l=3.34u
xrqxp_0 outip rqxp_1 vss rppd w=1u l=23.405u
xrqxp_1 rqxp_1 rqxp_2 vss rppd w=1u l=23.405u
xrqxp_2 rqxp_2 vgqp vss rppd w=1u l=23.405u
xcrqxp outip vgqp cap_cmim w=6.39u l=6.39u
xrqxn_0 outin rqxn_1 vss rppd w=1u l=23.405u
xrqxn_1 rqxn_1 rqxn_2 vss rppd w=1u l=23.405u
xrqxn_2 rqxn_2 vgqn vss rppd w=1u l=23.405u
xcrqxn outin vgqn cap_cmim w=6.39u l=6.39u

.ends stage2
