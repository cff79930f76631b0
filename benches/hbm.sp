* despadrx 2 kV HBM, pad to VSS, unpowered

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

* One instance per zap: positive and negative on PADP, then on PADN. Each zapped part has
* its own floating VDD, test pins tied low through 10 kohm, the other pins open.

* positive zap on PADP
Chbm_pos_p zap_pos_p 0 100p
Rhbm_pos_p zap_pos_p zapr_pos_p 1.5k
Lhbm_pos_p zapr_pos_p padp_pos_p 7.5u
Rtm1_pos_p tm1_pos_p 0 10k
Rtm0_pos_p tm0_pos_p 0 10k
Cclk_pos_p clkout_pos_p 0 50f
Xpos_p padp_pos_p padn_pos_p clkout_pos_p atbp_pos_p atbn_pos_p tm1_pos_p tm0_pos_p vdd_pos_p 0 despadrx

* negative zap on PADP
Chbm_neg_p zap_neg_p 0 100p
Rhbm_neg_p zap_neg_p zapr_neg_p 1.5k
Lhbm_neg_p zapr_neg_p padp_neg_p 7.5u
Rtm1_neg_p tm1_neg_p 0 10k
Rtm0_neg_p tm0_neg_p 0 10k
Cclk_neg_p clkout_neg_p 0 50f
Xneg_p padp_neg_p padn_neg_p clkout_neg_p atbp_neg_p atbn_neg_p tm1_neg_p tm0_neg_p vdd_neg_p 0 despadrx

* positive zap on PADN
Chbm_pos_n zap_pos_n 0 100p
Rhbm_pos_n zap_pos_n zapr_pos_n 1.5k
Lhbm_pos_n zapr_pos_n padn_pos_n 7.5u
Rtm1_pos_n tm1_pos_n 0 10k
Rtm0_pos_n tm0_pos_n 0 10k
Cclk_pos_n clkout_pos_n 0 50f
Xpos_n padp_pos_n padn_pos_n clkout_pos_n atbp_pos_n atbn_pos_n tm1_pos_n tm0_pos_n vdd_pos_n 0 despadrx

* negative zap on PADN
Chbm_neg_n zap_neg_n 0 100p
Rhbm_neg_n zap_neg_n zapr_neg_n 1.5k
Lhbm_neg_n zapr_neg_n padn_neg_n 7.5u
Rtm1_neg_n tm1_neg_n 0 10k
Rtm0_neg_n tm0_neg_n 0 10k
Cclk_neg_n clkout_neg_n 0 50f
Xneg_n padp_neg_n padn_neg_n clkout_neg_n atbp_neg_n atbn_neg_n tm1_neg_n tm0_neg_n vdd_neg_n 0 despadrx

* charge only the HBM capacitors, every other node starts at 0 V
.ic v(zap_pos_p)=2000 v(zap_neg_p)=-2000 v(zap_pos_n)=2000 v(zap_neg_n)=-2000

.save xpos_p.inp xpos_p.inn xneg_p.inp xneg_p.inn xpos_n.inp xpos_n.inn xneg_n.inp xneg_n.inn
.save xpos_p.xclamp.gate xneg_p.xclamp.gate xpos_n.xclamp.gate xneg_n.xclamp.gate
.save padp_pos_p padp_neg_p padn_pos_n padn_neg_n

.control
set num_threads=1

* mark every figure unset, since a failed measure keeps its old value
foreach zap pos_p neg_p pos_n neg_n
  let inp_$zap = 1e30
  let inn_$zap = 1e30
  let gate_$zap = 1e30
  let pad_$zap = 1e30
  let vpair_{$zap}_v = 1e30
  let vreverse_{$zap}_v = 1e30
end

* apply the kit diode workarounds
set duts = ( xpos_p xneg_p xpos_n xneg_n )
source $ROOT/benches/kit_diodes.ctl

* save what the zap figures read
foreach zap pos_p neg_p pos_n neg_n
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

* take the gate extremes, the clamp gate peak and the pad extreme of each zap
meas tran inp_pos_p max v(xpos_p.inp)
meas tran inn_pos_p max v(xpos_p.inn)
meas tran gate_pos_p max v(xpos_p.xclamp.gate)
meas tran pad_pos_p max v(padp_pos_p)
meas tran inp_neg_p min v(xneg_p.inp)
meas tran inn_neg_p min v(xneg_p.inn)
meas tran gate_neg_p max v(xneg_p.xclamp.gate)
meas tran pad_neg_p min v(padp_neg_p)
meas tran inp_pos_n max v(xpos_n.inp)
meas tran inn_pos_n max v(xpos_n.inn)
meas tran gate_pos_n max v(xpos_n.xclamp.gate)
meas tran pad_pos_n max v(padn_pos_n)
meas tran inp_neg_n min v(xneg_n.inp)
meas tran inn_neg_n min v(xneg_n.inn)
meas tran gate_neg_n max v(xneg_n.xclamp.gate)
meas tran pad_neg_n min v(padn_neg_n)

* read the kit diodes' breakdown at this corner, which the kit scales with the junction corner
let bv_stack = -1
let bv_sec_up = -1
let bv_stack = @xpos_p.xcore.xesdp.xd1:ndiode[bv]
let bv_sec_up = @xpos_p.xcore.xesdp.xdsec_up:pdiode[bv]

* take the pair, reverse-diode, current and well figures of each zap against VSS, the ground
set bench = hbm
set zap_figures = ( )
let vss_part = 0
foreach zap pos_p neg_p pos_n neg_n
  set dut = x{$zap}
  source $ROOT/benches/zap_figures.ctl
end

* check every measure and that the run reached its end
let failed = 0
if bv_stack <= 0 or bv_sec_up <= 0
  echo "hbm: no diode breakdown read from the models"
  let failed = failed + 1
end
let tend = time[length(time) - 1]
if tend < 0.999u
  echo "hbm: transient stopped at $&tend"
  let failed = failed + 1
end
foreach zap pos_p neg_p pos_n neg_n
  foreach part inp inn gate pad
    let value = {$part}_$zap
    if value > 1e29
      echo "hbm: measure {$part}_$zap failed"
      let failed = failed + 1
    end
  end
end
foreach zap pos_p neg_p pos_n neg_n
  foreach part vpair vreverse
    let value = {$part}_{$zap}_v
    if value > 1e29
      echo "hbm: measure {$part}_{$zap}_v failed"
      let failed = failed + 1
    end
  end
end
foreach name $zap_figures
  let value = $name
  if abs(value) > 1e29
    echo "hbm: measure $name failed"
    let failed = failed + 1
  end
end

* report the larger gate magnitude of the two inputs for each zap
if failed = 0
  foreach zap pos_p neg_p pos_n neg_n
    let vgate = abs(inp_$zap)
    let vother = abs(inn_$zap)
    if vother > vgate
      let vgate = vother
    end
    let vclamp = gate_$zap
    let vpad = pad_$zap
    echo "vgate_{$zap}_v = $&vgate"
    echo "clamp_gate_{$zap}_v = $&vclamp"
    echo "pad_{$zap}_v = $&vpad"
  end

  * then every zap figure and the worst pair and reverse-diode figures of the four zaps
  let vpair_max_v = -1e30
  let vreverse_max_v = -1e30
  let vreverse_max_pct = -1e30
  let vstack_max_pct = -1e30
  foreach name $zap_figures
    let value = $name
    echo "$name = $&value"
  end
  foreach zap pos_p neg_p pos_n neg_n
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
  echo "vpair_max_v = $&vpair_max_v"
  echo "vreverse_max_v = $&vreverse_max_v"
  echo "vreverse_max_pct = $&vreverse_max_pct"
  echo "vstack_max_pct = $&vstack_max_pct"
  echo "bv_stack_v = $&bv_stack"
  echo "bv_sec_up_v = $&bv_sec_up"
end

* write the first 400 ns of both zaps on PADP for the datasheet
set tranplot = $curplot
let count = floor(mean(time le 400n) * length(time) + 0.5)
setplot new
let time = {$tranplot}.time[0,{$tranplot}.count-1]
foreach zap pos_p neg_p
  let pad_wave_$zap = {$tranplot}.v(padp_$zap)[0,{$tranplot}.count-1]
  let inp_wave_$zap = {$tranplot}.v(x{$zap}.inp)[0,{$tranplot}.count-1]
  let inn_wave_$zap = {$tranplot}.v(x{$zap}.inn)[0,{$tranplot}.count-1]
end
setscale time
set wr_singlescale
set wr_vecnames
wrdata hbm_zaps.txt pad_wave_pos_p inp_wave_pos_p inn_wave_pos_p pad_wave_neg_p inp_wave_neg_p inn_wave_neg_p
.endc

.end
