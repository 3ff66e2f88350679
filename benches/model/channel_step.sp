model bench: step response of the channel behind the driver's source resistance and capacitance

.include spice/channel.sp

* a 1 V differential step at t = 0, 0.5 V on each side, behind rsource; cdriver is the driver's
* capacitance on each pad, and the channel holds the pad and ESD capacitance at both ends
vstepp stepp 0 dc 0.5 pwl(0 0 0.1p 0.5)
vstepn stepn 0 dc -0.5 pwl(0 0 0.1p -0.5)
rsourcep stepp padp {rsource}
rsourcen stepn padn {rsource}
cdriverp padp 0 {cdriver}
cdrivern padn 0 {cdriver}
xchannel padp padn farp farn 0 channel
rterm farp farn 100

.tran 0.1p {step_stop} 0 0.25p

* The skin-effect branches hold time constants of several ns, so the DC check takes a second, long
* run with a coarse step.
.control
op
let far_dc = v(farp) - v(farn)
let near_dc = v(padp) - v(padn)
print far_dc near_dc
run
let far = v(farp) - v(farn)
let near = v(padp) - v(padn)
wrdata step.txt far near
tran 10p 60n 0 10p
let far_long = v(farp) - v(farn)
meas tran far_settled avg far_long from=58n to=60n
echo channel_run_complete
quit
.endc
.end
