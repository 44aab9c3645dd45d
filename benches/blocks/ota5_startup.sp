ota5 start-up from every node at vdd
.include $ROOT/cells/ota5.spice

vsupply vdd 0 {vdd}
vground vss 0 0
ireference 0 iref 10u

xbias iref ibias ib2 ib3 ib4 ib5 ib6 vcm vdd vss bias
rspare2 ib2 vdd 60k
rspare3 ib3 vdd 60k
rspare4 ib4 vdd 60k
rspare5 ib5 vdd 60k
rspare6 ib6 vdd 60k

* damped integrator, damping resistors back from its own outputs
xota inp inn outp outn vcm ibias vdd vss ota5
xfeedbackp outp inn cap_cmim w=36.48u l=36.48u
xfeedbackn outn inp cap_cmim w=36.48u l=36.48u
xdampp outp inn vss rppd w=1u l=308.5u
xdampn outn inp vss rppd w=1u l=308.5u
xcrossp outp inn vss rppd w=1u l=75.0u
xcrossn outn inp vss rppd w=1u l=75.0u
cjunctionp inp 0 0.15p
cjunctionn inn 0 0.15p
cloadp outp 0 0.6p
cloadn outn 0 0.6p

.ic v(inp)={vdd} v(inn)={vdd} v(outp)={vdd} v(outn)={vdd} v(vcm)={vdd} v(ibias)={vdd} v(iref)={vdd}
.ic v(xota.cmsense)={vdd} v(xota.xcore.sourcep)={vdd} v(xota.xcore.sourcen)={vdd} v(xota.xcore.drainp)={vdd} v(xota.xcore.drainn)={vdd} v(xota.xcore.xp)={vdd} v(xota.xcore.xn)={vdd}
.ic v(xota.xcore.foldp)={vdd} v(xota.xcore.foldn)={vdd} v(xota.xcore.cascode)={vdd}
.ic v(xota.xcore.zerop)={vdd} v(xota.xcore.zeron)={vdd} v(xota.xcore.errtailsense)={vdd} v(xota.xcore.errtailref)={vdd} v(xota.xcore.cmfb)={vdd} v(xota.xcore.foldcmfb)={vdd}

.options method=gear reltol=1e-4
.control
save v(outp) v(outn) v(vcm)
tran 1n 2u uic
meas tran outp_end find v(outp) at=2u
meas tran outn_end find v(outn) at=2u
meas tran vcm_end find v(vcm) at=2u
let error_mv = 1e3 * abs(outp_end - vcm_end)
if abs(outn_end - vcm_end) > abs(outp_end - vcm_end)
  let error_mv = 1e3 * abs(outn_end - vcm_end)
end
let recovered = error_mv lt 50
print error_mv recovered
.endc
.end
