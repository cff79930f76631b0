* despadrx core pad capacitance at 1 GHz

.include $ROOT/circuits/esd_wells.spice
.include $ROOT/circuits/rx_bias.spice
.include $ROOT/circuits/rx_front.spice
.include $ROOT/circuits/rx_gain_stage.spice

.param vcm=1.1

* supply, every rail of the core on it, receiver on
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Ven_b en_b 0 0

* differential drive straight into the core's pad ports
Vpadp padp 0 dc {vcm} ac 1
Vpadn padn 0 dc {vcm} ac 1 180

* core with what its extraction can't see, every rail on the supply
.subckt core_with_wells PADP PADN INP INN DRAINP DRAINN TAIL MUPP MDNP VDD VSS
Xcore PADP PADN INP INN MUPP MDNP mupn mdnn DRAINP DRAINN TAIL VDD VSS VDD VSS VDD VSS VSS core
Xwellp PADP INP MUPP MDNP VDD VSS VSS esd_wells
Xwelln PADN INN mupn mdnn VDD VSS VSS esd_wells
.ends core_with_wells

Xdut padp padn inp inn s1n s1p tail1 mupp mdnp vdd 0 core_with_wells

* first stage's loads, tail and bias, with the second stage as its load
Xbias nbias en en_b vdd 0 rx_bias
Xfront inp inn s1n s1p tail1 nbias vdd 0 rx_front
Xgain s1p s1n s2p s2n nbias vdd 0 rx_gain_stage

.save padp padn i(vpadp) mupp mdnp

.control
set num_threads=1

* apply the kit diode workarounds
set duts = ( xdut )
source $ROOT/benches/kit_diodes.ctl

* mark every figure unset, since a failed analysis keeps old values
foreach name mupp_v mdnp_v cpad_p_ff
  let $name = 1e30
end

* record the mid-node levels
op
let mupp_v = v(mupp)
let mdnp_v = v(mdnp)

* take the current into the core's PADP port
ac lin 1 1g 1g
let omega = 2 * pi * 1e9
let cpad_p_ff = imag(-i(vpadp) / v(padp)) / omega * 1e15

* check every figure
let failed = 0
foreach name mupp_v mdnp_v cpad_p_ff
  if $name > 1e29
    echo "core_cap: $name not computed"
    let failed = failed + 1
  end
end

if failed = 0
  echo "cpad_p_ff = $&cpad_p_ff"
  echo "mupp_v = $&mupp_v"
  echo "mdnp_v = $&mdnp_v"
end
.endc

.end
