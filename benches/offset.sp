* despadrx offset test

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

.param vcm=1.1
.param ramp_time=1m
.param hold_time=2u

* drive the supply
Vsupply vdd_source 0 {vdd}
Rsupply vdd_source vdd 0.2

* select offset test (TM1 high, TM0 low)
Vtm1 tm1_source 0 {vdd}
Rtm1 tm1_source tm1 1k
Vtm0 tm0_source 0 0
Rtm0 tm0_source tm0 1k

* ramp the pads from -20 mV to +20 mV and back
* The ramp runs at 0.04 mV/us because ATBP lags the pads by about 0.25 us (receiver, switch and
* tester load), which moves each toggle point by about 0.01 mV at this rate.
Vpadp padp_source 0 pwl(0 {vcm-0.01} {hold_time} {vcm-0.01} {hold_time+ramp_time} {vcm+0.01} {hold_time+2*ramp_time} {vcm-0.01})
Vpadn padn_source 0 pwl(0 {vcm+0.01} {hold_time} {vcm+0.01} {hold_time+ramp_time} {vcm-0.01} {hold_time+2*ramp_time} {vcm+0.01})
Rpadp padp_source padp 50
Rpadn padn_source padn 50
Cbondp padp 0 50f
Cbondn padn 0 50f

* load the test bus with the tester input and park ATBN
Rtester atbp 0 1Meg
Ctester atbp 0 10p
Rpark atbn 0 1k

Xdut padp padn clkout atbp atbn tm1 tm0 vdd 0 despadrx

* Use Gear integration because the trapezoidal rule rings on the stiff pad wiring and
* drives the time step to a fraction of a picosecond.
.options method=gear

.control
set num_threads=1

* apply the kit diode workarounds
set duts = ( xdut )
source $ROOT/benches/kit_diodes.ctl
save v(atbp) v(padp) v(padn) v(vdd)
tran 50n 2.002m 0 0.5u

* find both toggle points at half the supply
meas tran supply find v(vdd) at=1u
let half = supply / 2
let vdiff = v(padp) - v(padn)
let above = v(atbp) gt half
let count = length(above)
let toggles = mean(abs(above[1,count-1] - above[0,count-2])) * (count - 1)
let time_up = -1
let time_down = -1
meas tran time_up when v(atbp)=$&half rise=1
meas tran time_down when v(atbp)=$&half fall=1
print toggles

* report only when ATBP rose once and then fell once
if toggles > 1.5 & toggles < 2.5 & time_up > 0 & time_down > time_up
  meas tran vup find vdiff at=$&time_up
  meas tran vdown find vdiff at=$&time_down
  let vup_mv = 1000 * vup
  let vdown_mv = 1000 * vdown
  let vos_mv = (vup_mv + vdown_mv) / 2
  let hysteresis_mv = vup_mv - vdown_mv
  print vup_mv vdown_mv vos_mv hysteresis_mv
else
  echo "offset: error: ATBP did not rise once and fall once within the ramp"
end
.endc

.end
