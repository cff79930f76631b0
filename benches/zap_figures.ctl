*ng_script
* Zap figures of one despadrx instance

* The deck sets zap, dut, bench and the vectors vss_part (the part's own VSS, 0 where VSS is the
* ground), bv_stack and bv_sec_up (the breakdown of the pw2nd and pd2nw diodes at this corner),
* saves what is read here, and prints the figures named in zap_figures. Voltages are taken at
* the core's ports.

* A let that fails keeps the old value, so each waveform is set to 1e30 before it is taken.
* A waveform that can't be taken then gives 1e30 or -1e30 to every figure made from it,
* which the deck's check counts as a failed measure.

* refuse a VSS waveform that is neither one value nor one value a time point
* ngspice pairs vectors of unequal length without a word, which would give wrong figures.
let vss_length = 0
let vss_length = length(vss_part)
if vss_length ne 1
  if vss_length ne length(time)
    echo "$bench: zap $zap, vss_part has $&vss_length values"
    let vss_part = 1e30
  end
end

* collect this zap's figure names
foreach part vgs vgd vgb vpair vrev_stack vrev_sec vreverse vrev_stacks vss_sec_min vss_sec_max
  set zap_figures = ( $zap_figures {$part}_{$zap}_v )
end
foreach part vreverse vstack
  set zap_figures = ( $zap_figures {$part}_{$zap}_pct )
end
foreach side p n
  set zap_figures = ( $zap_figures mdn{$side}_min_{$zap}_v mdn{$side}_max_{$zap}_v )
  foreach junction d1_pw d12_dn d3_pw d3_dn d4_dn
    set zap_figures = ( $zap_figures iwell_{$side}_{$junction}_{$zap}_ma )
  end
end
set zap_figures = ( $zap_figures ipeak_{$zap}_a )

* take the first pair's gate to source and bulk, both devices
let vgs = -1e30
let vgb = -1e30
foreach side p n
  let wave = 1e30
  let wave = abs(v({$dut}.in{$side}) - v({$dut}.tail1))
  let other = vecmax(wave)
  if other > vgs
    let vgs = other
  end
  let wave = 1e30
  let wave = abs(v({$dut}.in{$side}) - vss_part)
  let other = vecmax(wave)
  if other > vgb
    let vgb = other
  end
end

* and gate to drain, DRAINP on s1n and DRAINN on s1p
let wave = 1e30
let wave = abs(v({$dut}.inp) - v({$dut}.s1n))
let vgd = vecmax(wave)
let wave = 1e30
let wave = abs(v({$dut}.inn) - v({$dut}.s1p))
let other = vecmax(wave)
if other > vgd
  let vgd = other
end

* keep the worst of the three
let vpair = vgs
if vgd > vpair
  let vpair = vgd
end
if vgb > vpair
  let vpair = vgb
end
let vgs_{$zap}_v = vgs
let vgd_{$zap}_v = vgd
let vgb_{$zap}_v = vgb
let vpair_{$zap}_v = vpair

* take every stack diode's reverse voltage, cathode above anode, and name the worst
let vrev_stack = -1e30
set worst_diode = none
foreach side p n
  let wave_d1 = 1e30
  let wave_d2 = 1e30
  let wave_d3 = 1e30
  let wave_d4 = 1e30
  let wave_d1 = v({$dut}.mup{$side}) - v({$dut}.pad{$side}_core)
  let wave_d2 = v({$dut}.vdd_stack_{$side}) - v({$dut}.mup{$side})
  let wave_d3 = v({$dut}.mdn{$side}) - v({$dut}.vss_stack_{$side})
  let wave_d4 = v({$dut}.pad{$side}_core) - v({$dut}.mdn{$side})
  foreach diode d1 d2 d3 d4
    let other = vecmax(wave_{$diode})
    if other > vrev_stack
      let vrev_stack = other
      set worst_diode = xesd{$side}.x{$diode}
    end
  end
end

* and the secondary pair's, VSS_SEC to the gate and the gate to VDD_SEC
let vrev_sec_dn = -1e30
let vrev_sec_up = -1e30
foreach side p n
  let wave_dn = 1e30
  let wave_up = 1e30
  let wave_dn = v({$dut}.in{$side}) - v({$dut}.vss_sec)
  let wave_up = v({$dut}.vdd_sec) - v({$dut}.in{$side})
  let other = vecmax(wave_dn)
  if other > vrev_sec_dn
    let vrev_sec_dn = other
  end
  let other = vecmax(wave_up)
  if other > vrev_sec_up
    let vrev_sec_up = other
  end
end
let vrev_sec = vrev_sec_dn
if vrev_sec_up > vrev_sec
  let vrev_sec = vrev_sec_up
end
let vreverse = vrev_stack
if vrev_sec > vreverse
  let vreverse = vrev_sec
end
if vrev_stack > 1e29
  set worst_diode = unknown
end

* set each diode's reverse voltage against its own breakdown at this corner
let vreverse_pct = 100 * vrev_stack / bv_stack
let other = 100 * vrev_sec_dn / bv_stack
if other > vreverse_pct
  let vreverse_pct = other
end
let other = 100 * vrev_sec_up / bv_sec_up
if other > vreverse_pct
  let vreverse_pct = other
end

* take each stack's reverse voltage, rail port to pad, against twice a diode's breakdown
let vrev_stacks = -1e30
foreach side p n
  let wave_upper = 1e30
  let wave_lower = 1e30
  let wave_upper = v({$dut}.vdd_stack_{$side}) - v({$dut}.pad{$side}_core)
  let wave_lower = v({$dut}.pad{$side}_core) - v({$dut}.vss_stack_{$side})
  foreach stack upper lower
    let other = vecmax(wave_{$stack})
    if other > vrev_stacks
      let vrev_stacks = other
    end
  end
end
let vstack_pct = 100 * vrev_stacks / (2 * bv_stack)
let vrev_stack_{$zap}_v = vrev_stack
let vrev_sec_{$zap}_v = vrev_sec
let vreverse_{$zap}_v = vreverse
let vrev_stacks_{$zap}_v = vrev_stacks
let vreverse_{$zap}_pct = vreverse_pct
let vstack_{$zap}_pct = vstack_pct
echo "$bench: zap $zap, worst stack diode $worst_diode"

* take the ESD half's substrate and both lower mid nodes
let wave = 1e30
let wave = v({$dut}.vss_sec) - vss_part
let vss_sec_min_{$zap}_v = vecmin(wave)
let vss_sec_max_{$zap}_v = vecmax(wave)
foreach side p n
  let wave = 1e30
  let wave = v({$dut}.mdn{$side}) - vss_part
  let mdn{$side}_min_{$zap}_v = vecmin(wave)
  let mdn{$side}_max_{$zap}_v = vecmax(wave)
end

* take the peak of every well junction's current, signed
* esd_wells writes each junction's series resistor in the junction's forward direction, so
* its current is the junction's, forward positive.
foreach side p n
  let wave_d1_pw = 1e30
  let wave_d12_dn = 1e30
  let wave_d3_pw = 1e30
  let wave_d3_dn = 1e30
  let wave_d4_dn = 1e30
  let wave_d1_pw = @r.{$dut}.xwell{$side}.rd1_well[i]
  let wave_d12_dn = @r.{$dut}.xwell{$side}.rd12_sub[i]
  let wave_d3_pw = @r.{$dut}.xwell{$side}.rd3_well[i]
  let wave_d3_dn = @r.{$dut}.xwell{$side}.rd3_sub[i]
  let wave_d4_dn = @r.{$dut}.xwell{$side}.rd4_sub[i]
  foreach junction d1_pw d12_dn d3_pw d3_dn d4_dn
    let high = vecmax(wave_{$junction})
    let low = vecmin(wave_{$junction})
    let iwell_{$side}_{$junction}_{$zap}_ma = 1e3 * (low + (high - low) * ((high + low) ge 0))
  end
end

* take the zap current's peak, signed
let wave = 1e30
let wave = i(lhbm_{$zap})
let high = vecmax(wave)
let low = vecmin(wave)
let ipeak_{$zap}_a = low + (high - low) * ((high + low) ge 0)
