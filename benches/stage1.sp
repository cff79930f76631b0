* despadrx first stage

.param vcm=1.1

* supply and enables, receiver on
Vsupply vdd 0 {vdd}
Ven en 0 {vdd}
Ven_b en_b 0 0

* drive the gates through the pad networks from 50 ohm sources
Vpadp padp_source 0 dc {vcm} ac 0.5
Vpadn padn_source 0 dc {vcm} ac 0.5 180
Rpadp padp_source padp 50
Rpadn padn_source padn 50
Xesdp padp inp mupp mdnp vdd 0 vdd 0 esd_network
Xesdn padn inn mupn mdnn vdd 0 vdd 0 esd_network

* first stage, biased as in mission mode and loaded by the second stage
Xbias nbias en en_b vdd 0 rx_bias
Xpair inp inn s1n s1p tail1 0 rx_input_pair
Xfront inp inn s1n s1p tail1 nbias vdd 0 rx_front
Xgain s1p s1n s2p s2n nbias vdd 0 rx_gain_stage

.control
set num_threads=1

* mark every figure unset, since a failed analysis keeps old values
foreach name sat_pair1_v sat_pair2_v sat_tail1_v vdsat_tail1_v gain1 gain1_250m
  let $name = 1e30
end

* take the margins and the low-frequency gain at the balanced input
op
let sat_pair1_v = v(s1n) - v(tail1) - @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_pair2_v = v(s1p) - v(tail1) - @m.xpair.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_tail1_v = v(tail1) - @m.xfront.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_tail1_v = @m.xfront.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let gain1 = @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[gm] * (v(vdd) - v(s1n)) / @m.xpair.xm1.msky130_fd_pr__nfet_01v8_lvt[id]

* take the differential gain from the gates at the clock frequency
ac lin 1 250meg 250meg
let gain1_250m = abs((v(s1p) - v(s1n)) / (v(inp) - v(inn)))

* check every figure
let failed = 0
foreach name sat_pair1_v sat_pair2_v sat_tail1_v vdsat_tail1_v gain1 gain1_250m
  if $name > 1e29
    echo "stage1: $name not computed"
    let failed = failed + 1
  end
end

if failed = 0
  echo "sat_pair1_v = $&sat_pair1_v"
  echo "sat_pair2_v = $&sat_pair2_v"
  echo "sat_tail1_v = $&sat_tail1_v"
  echo "vdsat_tail1_v = $&vdsat_tail1_v"
  echo "gain1 = $&gain1"
  echo "gain1_250m = $&gain1_250m"
end
.endc

.end
