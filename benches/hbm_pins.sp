* despadrx 2 kV HBM, pad to VDD and pad to pad, unpowered

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

* One instance per zap, PADP zapped each time: against VDD with VSS floating, then against
* PADN with both supplies floating. The return pin is the ground and the other pins are open.
* The test pins are tied to the part's own VSS through 10 kohm. The deck uses no {vdd},
* because the zapped part has no supply.

* A floating supply reaches the rest of the part only through junctions and the clamp, so
* it gets 1 Gohm to the return. That gives ngspice a path to ground and carries under 30 nA
* at the zap's voltages, which moves no figure.

* positive zap on PADP against VDD
Chbm_pos_vdd zap_pos_vdd 0 100p
Rhbm_pos_vdd zap_pos_vdd zapr_pos_vdd 1.5k
Lhbm_pos_vdd zapr_pos_vdd padp_pos_vdd 7.5u
Rfloat_pos_vdd vss_pos_vdd 0 1g
Rtm1_pos_vdd tm1_pos_vdd vss_pos_vdd 10k
Rtm0_pos_vdd tm0_pos_vdd vss_pos_vdd 10k
Cclk_pos_vdd clkout_pos_vdd vss_pos_vdd 50f
Xpos_vdd padp_pos_vdd padn_pos_vdd clkout_pos_vdd atbp_pos_vdd atbn_pos_vdd tm1_pos_vdd tm0_pos_vdd 0 vss_pos_vdd despadrx

* negative zap on PADP against VDD
Chbm_neg_vdd zap_neg_vdd 0 100p
Rhbm_neg_vdd zap_neg_vdd zapr_neg_vdd 1.5k
Lhbm_neg_vdd zapr_neg_vdd padp_neg_vdd 7.5u
Rfloat_neg_vdd vss_neg_vdd 0 1g
Rtm1_neg_vdd tm1_neg_vdd vss_neg_vdd 10k
Rtm0_neg_vdd tm0_neg_vdd vss_neg_vdd 10k
Cclk_neg_vdd clkout_neg_vdd vss_neg_vdd 50f
Xneg_vdd padp_neg_vdd padn_neg_vdd clkout_neg_vdd atbp_neg_vdd atbn_neg_vdd tm1_neg_vdd tm0_neg_vdd 0 vss_neg_vdd despadrx

* positive zap on PADP, PADN returning
Chbm_pos_pad zap_pos_pad 0 100p
Rhbm_pos_pad zap_pos_pad zapr_pos_pad 1.5k
Lhbm_pos_pad zapr_pos_pad padp_pos_pad 7.5u
Rfloat_vdd_pos_pad vdd_pos_pad 0 1g
Rfloat_vss_pos_pad vss_pos_pad 0 1g
Rtm1_pos_pad tm1_pos_pad vss_pos_pad 10k
Rtm0_pos_pad tm0_pos_pad vss_pos_pad 10k
Cclk_pos_pad clkout_pos_pad vss_pos_pad 50f
Xpos_pad padp_pos_pad 0 clkout_pos_pad atbp_pos_pad atbn_pos_pad tm1_pos_pad tm0_pos_pad vdd_pos_pad vss_pos_pad despadrx

* negative zap on PADP, PADN returning
Chbm_neg_pad zap_neg_pad 0 100p
Rhbm_neg_pad zap_neg_pad zapr_neg_pad 1.5k
Lhbm_neg_pad zapr_neg_pad padp_neg_pad 7.5u
Rfloat_vdd_neg_pad vdd_neg_pad 0 1g
Rfloat_vss_neg_pad vss_neg_pad 0 1g
Rtm1_neg_pad tm1_neg_pad vss_neg_pad 10k
Rtm0_neg_pad tm0_neg_pad vss_neg_pad 10k
Cclk_neg_pad clkout_neg_pad vss_neg_pad 50f
Xneg_pad padp_neg_pad 0 clkout_neg_pad atbp_neg_pad atbn_neg_pad tm1_neg_pad tm0_neg_pad vdd_neg_pad vss_neg_pad despadrx

* charge only the HBM capacitors, every other node starts at 0 V
.ic v(zap_pos_vdd)=2000 v(zap_neg_vdd)=-2000 v(zap_pos_pad)=2000 v(zap_neg_pad)=-2000

.save padp_pos_vdd padp_neg_vdd padp_pos_pad padp_neg_pad
.save vss_pos_vdd vss_neg_vdd vss_pos_pad vss_neg_pad

.control
set num_threads=1

* mark every figure unset, since a failed measure keeps its old value
foreach zap pos_vdd neg_vdd pos_pad neg_pad
  let pad_$zap = 1e30
  let vpair_{$zap}_v = 1e30
  let vreverse_{$zap}_v = 1e30
end

* apply the kit diode workarounds
set duts = ( xpos_vdd xneg_vdd xpos_pad xneg_pad )
source $ROOT/benches/kit_diodes.ctl

* save what the zap figures read
foreach zap pos_vdd neg_vdd pos_pad neg_pad
  save lhbm_{$zap}#branch
  set dut = x{$zap}
  save {$dut}.inp {$dut}.inn {$dut}.s1n {$dut}.s1p {$dut}.tail1
  save {$dut}.vdd_sec {$dut}.vss_sec
  foreach side p n
    save {$dut}.pad{$side}_core {$dut}.mup{$side} {$dut}.mdn{$side}
    save {$dut}.vdd_stack_{$side} {$dut}.vss_stack_{$side}
    save @r.{$dut}.xwell{$side}.rd1_well[i] @r.{$dut}.xwell{$side}.rd12_sub[i]
    save @r.{$dut}.xwell{$side}.rd3_well[i] @r.{$dut}.xwell{$side}.rd3_sub[i]
    save @r.{$dut}.xwell{$side}.rd4_sub[i]
  end
end

tran 0.2n 1u uic

* take the pad extreme of each zap against its return
meas tran pad_pos_vdd max v(padp_pos_vdd)
meas tran pad_neg_vdd min v(padp_neg_vdd)
meas tran pad_pos_pad max v(padp_pos_pad)
meas tran pad_neg_pad min v(padp_neg_pad)

* read the kit diodes' breakdown at this corner, which the kit scales with the junction corner
let bv_stack = -1
let bv_sec_up = -1
let bv_stack = @xpos_vdd.xcore.xesdp.xd1:ndiode[bv]
let bv_sec_up = @xpos_vdd.xcore.xesdp.xdsec_up:pdiode[bv]

* take the figures of each zap against the part's own VSS
set bench = hbm_pins
set zap_figures = ( )
foreach zap pos_vdd neg_vdd pos_pad neg_pad
  set dut = x{$zap}
  let vss_part = 1e30
  let vss_part = v(vss_{$zap})
  source $ROOT/benches/zap_figures.ctl

  * and each gate's extreme, signed
  foreach side p n
    let wave = 1e30
    let wave = v({$dut}.in{$side}) - vss_part
    let high = vecmax(wave)
    let low = vecmin(wave)
    let in{$side}_{$zap}_v = low + (high - low) * ((high + low) ge 0)
    set zap_figures = ( $zap_figures in{$side}_{$zap}_v )
  end
end

* check every measure and that the run reached its end
let failed = 0
if bv_stack <= 0 or bv_sec_up <= 0
  echo "hbm_pins: no diode breakdown read from the models"
  let failed = failed + 1
end
let tend = time[length(time) - 1]
if tend < 0.999u
  echo "hbm_pins: transient stopped at $&tend"
  let failed = failed + 1
end
foreach zap pos_vdd neg_vdd pos_pad neg_pad
  let value = pad_$zap
  if value > 1e29
    echo "hbm_pins: measure pad_$zap failed"
    let failed = failed + 1
  end
  foreach part vpair vreverse
    let value = {$part}_{$zap}_v
    if value > 1e29
      echo "hbm_pins: measure {$part}_{$zap}_v failed"
      let failed = failed + 1
    end
  end
end
foreach name $zap_figures
  let value = $name
  if abs(value) > 1e29
    echo "hbm_pins: measure $name failed"
    let failed = failed + 1
  end
end

* report each zap, then the worst pair and reverse-diode figures of the four
if failed = 0
  let vpair_max_v = -1e30
  let vreverse_max_v = -1e30
  let vreverse_max_pct = -1e30
  let vstack_max_pct = -1e30
  foreach zap pos_vdd neg_vdd pos_pad neg_pad
    let value = pad_$zap
    echo "pad_{$zap}_v = $&value"
    let vgate = abs(inp_{$zap}_v)
    let vother = abs(inn_{$zap}_v)
    if vother > vgate
      let vgate = vother
    end
    echo "vgate_{$zap}_v = $&vgate"
    let value = vpair_{$zap}_v
    if value > vpair_max_v
      let vpair_max_v = value
    end
    let value = vreverse_{$zap}_v
    if value > vreverse_max_v
      let vreverse_max_v = value
    end
    let value = vreverse_{$zap}_pct
    if value > vreverse_max_pct
      let vreverse_max_pct = value
    end
    let value = vstack_{$zap}_pct
    if value > vstack_max_pct
      let vstack_max_pct = value
    end
  end
  foreach name $zap_figures
    let value = $name
    echo "$name = $&value"
  end
  echo "vpair_max_v = $&vpair_max_v"
  echo "vreverse_max_v = $&vreverse_max_v"
  echo "vreverse_max_pct = $&vreverse_max_pct"
  echo "vstack_max_pct = $&vstack_max_pct"
  echo "bv_stack_v = $&bv_stack"
  echo "bv_sec_up_v = $&bv_sec_up"
end
.endc

.end
