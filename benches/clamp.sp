* despadrx rail clamp power-up

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

.param vcm=1.1

* One instance per supply ramp: 100 ns, 1 us and 10 us from 0 V to VDD. Each supply comes
* through 1 ohm and 1 nH of regulator output, package and bond wire. The pads follow the
* supply from 50 ohm sources, 100 mV apart, so the receiver settles to a defined state.

* 100 ns ramp
Vsup_100n sup_100n 0 pwl(0 0 100n {vdd})
Rsrc_100n sup_100n supr_100n 1
Lsrc_100n supr_100n vdd_100n 1n
Vpadp_100n padp_src_100n 0 pwl(0 0 100n {vcm + 0.05})
Vpadn_100n padn_src_100n 0 pwl(0 0 100n {vcm - 0.05})
Rpadp_100n padp_src_100n padp_100n 50
Rpadn_100n padn_src_100n padn_100n 50
Cbondp_100n padp_100n 0 50f
Cbondn_100n padn_100n 0 50f
Rtm1_100n tm1_100n 0 10k
Rtm0_100n tm0_100n 0 10k
Rparkp_100n atbp_100n 0 100k
Rparkn_100n atbn_100n 0 100k
Cclkout_100n clkout_100n 0 50f
X100n padp_100n padn_100n clkout_100n atbp_100n atbn_100n tm1_100n tm0_100n vdd_100n 0 despadrx

* 1 us ramp
Vsup_1u sup_1u 0 pwl(0 0 1u {vdd})
Rsrc_1u sup_1u supr_1u 1
Lsrc_1u supr_1u vdd_1u 1n
Vpadp_1u padp_src_1u 0 pwl(0 0 1u {vcm + 0.05})
Vpadn_1u padn_src_1u 0 pwl(0 0 1u {vcm - 0.05})
Rpadp_1u padp_src_1u padp_1u 50
Rpadn_1u padn_src_1u padn_1u 50
Cbondp_1u padp_1u 0 50f
Cbondn_1u padn_1u 0 50f
Rtm1_1u tm1_1u 0 10k
Rtm0_1u tm0_1u 0 10k
Rparkp_1u atbp_1u 0 100k
Rparkn_1u atbn_1u 0 100k
Cclkout_1u clkout_1u 0 50f
X1u padp_1u padn_1u clkout_1u atbp_1u atbn_1u tm1_1u tm0_1u vdd_1u 0 despadrx

* 10 us ramp
Vsup_10u sup_10u 0 pwl(0 0 10u {vdd})
Rsrc_10u sup_10u supr_10u 1
Lsrc_10u supr_10u vdd_10u 1n
Vpadp_10u padp_src_10u 0 pwl(0 0 10u {vcm + 0.05})
Vpadn_10u padn_src_10u 0 pwl(0 0 10u {vcm - 0.05})
Rpadp_10u padp_src_10u padp_10u 50
Rpadn_10u padn_src_10u padn_10u 50
Cbondp_10u padp_10u 0 50f
Cbondn_10u padn_10u 0 50f
Rtm1_10u tm1_10u 0 10k
Rtm0_10u tm0_10u 0 10k
Rparkp_10u atbp_10u 0 100k
Rparkn_10u atbn_10u 0 100k
Cclkout_10u clkout_10u 0 50f
X10u padp_10u padn_10u clkout_10u atbp_10u atbn_10u tm1_10u tm0_10u vdd_10u 0 despadrx

* The pad nodes see femtosecond time constants through the met3 wire, which gear damps.
.options method=gear

.save sup_100n vdd_100n sup_1u vdd_1u sup_10u vdd_10u
.save @r.x100n.rvdd_pin[i] @r.x100n.rvdd_esd[i]
.save @r.x1u.rvdd_pin[i] @r.x1u.rvdd_esd[i]
.save @r.x10u.rvdd_pin[i] @r.x10u.rvdd_esd[i]

.control
set num_threads=1

* mark every figure unset, since a failed measure keeps its old value
foreach ramp 100n 1u 10u
  let peak_$ramp = 1e30
  let settled_$ramp = 1e30
  let final_$ramp = 1e30
  let source_$ramp = 1e30
end

* apply the kit diode workarounds
set duts = ( x100n x1u x10u )
source $ROOT/benches/kit_diodes.ctl

* start every node at 0 V, as in an unpowered part
tran 5n 15.2u 0 5n uic

* take the clamp current by KCL at vdd_clamp
let iclamp_100n = @r.x100n.rvdd_pin[i] + @r.x100n.rvdd_esd[i]
let iclamp_1u = @r.x1u.rvdd_pin[i] + @r.x1u.rvdd_esd[i]
let iclamp_10u = @r.x10u.rvdd_pin[i] + @r.x10u.rvdd_esd[i]

* take each peak, then the current and supply 5 us after the 10 us ramp ends
foreach ramp 100n 1u 10u
  meas tran peak_$ramp max iclamp_$ramp from=0 to=15u
  meas tran settled_$ramp avg iclamp_$ramp from=14.9u to=15.1u
  meas tran final_$ramp avg v(vdd_$ramp) from=14.9u to=15.1u
  meas tran source_$ramp avg v(sup_$ramp) from=14.9u to=15.1u
end

* check every measure and that the run reached its end
let failed = 0
let tend = time[length(time) - 1]
if tend < 15.19u
  echo "clamp: transient stopped at $&tend"
  let failed = failed + 1
end
foreach ramp 100n 1u 10u
  foreach part peak settled final source
    let value = {$part}_$ramp
    if value > 1e29
      echo "clamp: measure {$part}_$ramp failed"
      let failed = failed + 1
    end
  end
end

* report each ramp, then the worst of the three
if failed = 0
  let clamp_peak_ma = -1e30
  let clamp_settled_ua = -1e30
  let vdd_final_v = 1e30
  let vdd_deficit_mv = -1e30
  foreach ramp 100n 1u 10u
    let ipeak = peak_$ramp * 1e3
    let isettled = settled_$ramp * 1e6
    let vfinal = final_$ramp
    let deficit = (source_$ramp - final_$ramp) * 1e3
    echo "clamp_peak_{$ramp}_ma = $&ipeak"
    echo "clamp_settled_{$ramp}_ua = $&isettled"
    echo "vdd_final_{$ramp}_v = $&vfinal"
    if ipeak > clamp_peak_ma
      let clamp_peak_ma = ipeak
    end
    if isettled > clamp_settled_ua
      let clamp_settled_ua = isettled
    end
    if vfinal < vdd_final_v
      let vdd_final_v = vfinal
    end
    if deficit > vdd_deficit_mv
      let vdd_deficit_mv = deficit
    end
  end
  echo "clamp_peak_ma = $&clamp_peak_ma"
  echo "clamp_settled_ua = $&clamp_settled_ua"
  echo "vdd_final_v = $&vdd_final_v"
  echo "vdd_deficit_mv = $&vdd_deficit_mv"
end
.endc

.end
