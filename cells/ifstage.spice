.subckt ifstage inip inin inqp inqn outip outin outqp outqn vcm ibi ibq vdd vss
.param cif = {tauif/rif}
.param side = {(-0.16 + sqrt(0.0256 + 6*cif*1e15))/3*1u}
.param sidef = {(-0.16 + sqrt(0.0256 + 6*cfif*1e15))/3*1u}
xota_i vgip vgin outip outin vcm ibi vdd vss ota5
xota_q vgqp vgqn outqp outqn vcm ibq vdd vss ota5

* input resistors with their lead capacitors
xrinip inip vgip vss rppd w=1u l={(rif - 72)/256.9*1u}
xrinin inin vgin vss rppd w=1u l={(rif - 72)/256.9*1u}
xrinqp inqp vgqp vss rppd w=1u l={(rif - 72)/256.9*1u}
xrinqn inqn vgqn vss rppd w=1u l={(rif - 72)/256.9*1u}
xcinip inip vgip cap_cmim w={side} l={side}
xcinin inin vgin cap_cmim w={side} l={side}
xcinqp inqp vgqp cap_cmim w={side} l={side}
xcinqn inqn vgqn cap_cmim w={side} l={side}

* feedback, each output back to the opposite virtual ground
xrfip outip vgin vss rppd w=1u l={(ifgain*rif - 72)/256.9*1u}
xrfin outin vgip vss rppd w=1u l={(ifgain*rif - 72)/256.9*1u}
xrfqp outqp vgqn vss rppd w=1u l={(ifgain*rif - 72)/256.9*1u}
xrfqn outqn vgqp vss rppd w=1u l={(ifgain*rif - 72)/256.9*1u}
xcfip outip vgin cap_cmim w={sidef} l={sidef}
xcfin outin vgip cap_cmim w={sidef} l={sidef}
xcfqp outqp vgqn cap_cmim w={sidef} l={sidef}
xcfqn outqn vgqp cap_cmim w={sidef} l={sidef}

* wire loads
xwvgip vgip vss cparasitic c=8f
xwvgin vgin vss cparasitic c=8f
xwvgqp vgqp vss cparasitic c=8f
xwvgqn vgqn vss cparasitic c=8f
* outputs leave the block for the next stage
xwoutip outip vss cparasitic c=40f
xwoutin outin vss cparasitic c=40f
xwoutqp outqp vss cparasitic c=40f
xwoutqn outqn vss cparasitic c=40f
.ends ifstage
