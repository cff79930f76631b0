* despadrx pad and clamp leakage

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

.param vdd=1.98

* supply
Vsupply vdd 0 {vdd}

* leakage test mode, TM1 low and TM0 high
Vtm0 tm0_source 0 {vdd}
Rtm0 tm0_source tm0 10k
Rtm1 tm1 0 10k

* force each test bus line to 0 V, then to VDD, through the tester's 1 kohm
* A faster ramp couples enough charge through D1 to lift the mid node above VDD.
Vatbp atbp_source 0 pwl(0 0 4u 0 5u {vdd})
Vatbn atbn_source 0 pwl(0 0 4u 0 5u {vdd})
Rforcep atbp_source atbp 1k
Rforcen atbn_source atbn 1k

* pads open, output loaded
Cclkout clkout 0 50f

Xdut padp padn clkout atbp atbn tm1 tm0 vdd 0 despadrx

.save atbp_source atbp atbn_source atbn xdut.mupp xdut.mdnp xdut.mupn xdut.mdnn
.save @r.xdut.rvdd_pin[i] @r.xdut.rvdd_esd[i]

.control
set num_threads=1

* mark every figure unset, since a failed measure keeps its old value
foreach name ip_low ip_high in_low in_high iclamp_avg mupp_v mdnp_v mupn_v mdnn_v
  let $name = 1e30
end

* apply the kit diode workarounds
set duts = ( xdut )
source $ROOT/benches/kit_diodes.ctl

tran 10n 25u

* average over the last microsecond of each level
* The high level needs about 20 us before the junctions behind the switches settle.
let ip = (v(atbp_source) - v(atbp)) / 1k
let in = (v(atbn_source) - v(atbn)) / 1k
meas tran ip_low avg ip from=3u to=4u
meas tran ip_high avg ip from=24u to=25u
meas tran in_low avg in from=3u to=4u
meas tran in_high avg in from=24u to=25u

* take the clamp current by KCL at vdd_clamp
let iclamp = @r.xdut.rvdd_pin[i] + @r.xdut.rvdd_esd[i]
meas tran iclamp_avg avg iclamp from=24u to=25u

* record the mid-node levels
meas tran mupp_v avg v(xdut.mupp) from=24u to=25u
meas tran mdnp_v avg v(xdut.mdnp) from=24u to=25u
meas tran mupn_v avg v(xdut.mupn) from=24u to=25u
meas tran mdnn_v avg v(xdut.mdnn) from=24u to=25u

* check every measure and that the run reached its end
let failed = 0
let tend = time[length(time) - 1]
if tend < 24.99u
  echo "leak: transient stopped at $&tend"
  let failed = failed + 1
end
foreach name ip_low ip_high in_low in_high iclamp_avg mupp_v mdnp_v mupn_v mdnn_v
  if $name > 1e29
    echo "leak: measure $name failed"
    let failed = failed + 1
  end
end

* report the larger magnitude of the two levels
if failed = 0
  let ileak_p = abs(ip_low)
  if abs(ip_high) > ileak_p
    let ileak_p = abs(ip_high)
  end
  let ileak_n = abs(in_low)
  if abs(in_high) > ileak_n
    let ileak_n = abs(in_high)
  end
  let ileak_p_na = ileak_p * 1e9
  let ileak_n_na = ileak_n * 1e9
  let iclamp_ua = iclamp_avg * 1e6
  echo "ileak_p_na = $&ileak_p_na"
  echo "ileak_n_na = $&ileak_n_na"
  echo "iclamp_ua = $&iclamp_ua"
  echo "mupp_v = $&mupp_v"
  echo "mdnp_v = $&mdnp_v"
  echo "mupn_v = $&mupn_v"
  echo "mdnn_v = $&mdnn_v"
end
.endc

.end
