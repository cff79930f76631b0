*ng_script
* Kit diode workarounds

* Every whole-circuit bench sets duts to its despadrx instances and sources this script.
* An altermod that finds no model is an ngspice error, which voids the run.

* Align the sidewall knee of every kit diode with its bottom junction. This ngspice starts the
* forward sidewall charge from the bottom junction's constant, so the charge steps by up to
* 3 fC at the knee (0.1 V forward on pw2nd, about 0.27 V on the well diodes), and the
* transient stops when a node settles through it. The pw2nd sidewall has mjsw of 0.0009, so
* php and tphp are scaled by 1.1486, which moves its capacitance by less than 0.3 %. The
* other diodes get the fcs that matches the two constants at this temperature, which only
* moves where the forward sidewall capacitance turns linear.
let dtemp = $temp - 27
let pbt = 0.58758 - 0.0025003 * dtemp
let phpt = 0.5348 - 0.001675 * dtemp
let gsw = pbt * (1 - 0.5^0.66018) / 0.66018 / phpt
let fcs_pw2dn = 1 - (1 - 0.76643 * gsw)^(1 / 0.76643)

* the two well diodes share php and tphp
let pbt = 0.5348 - 0.0025003 * dtemp
let gsw = pbt * (1 - 0.5^0.51) / 0.51 / phpt
let fcs_ps2dn = 1 - (1 - 0.79976 * gsw)^(1 / 0.79976)
let pbt = 0.6587 - 0.0020386 * dtemp
let phpt = 0.7418 - 0.001246 * dtemp
let gsw = pbt * (1 - 0.5^0.65371) / 0.65371 / phpt
let fcs_pd2nw = 1 - (1 - 0.70219 * gsw)^(1 / 0.70219)

* Zero the series resistance of the well diodes too. The kit gives them about 1e-11 ohm at
* these areas, and its internal node stalls the transient while a well junction sits near
* zero bias. The network diodes get rs_int=0 on their instance lines, in the schematic and
* the extraction. altermod takes one parameter a call.
foreach dut $duts
  foreach network xesdp xesdn
    foreach diode xd1 xd2 xd3 xd4 xdsec_dn
      altermod {$dut}.xcore.{$network}.{$diode}:ndiode php=0.83733
      altermod {$dut}.xcore.{$network}.{$diode}:ndiode tphp=0.0014113
    end
    altermod {$dut}.xcore.{$network}.xdsec_up:pdiode fcs=$&fcs_pd2nw
  end
  foreach wells xwellp xwelln
    foreach diode xd1_pw xd3_pw
      altermod {$dut}.{$wells}.{$diode}:diodeint rs=0
      altermod {$dut}.{$wells}.{$diode}:diodeint fcs=$&fcs_pw2dn
    end
    foreach diode xd12_dn xd3_dn xd4_dn
      altermod {$dut}.{$wells}.{$diode}:sky130_fd_pr__model__parasitic__diode_ps2dn_diode rs=0
      altermod {$dut}.{$wells}.{$diode}:sky130_fd_pr__model__parasitic__diode_ps2dn_diode fcs=$&fcs_ps2dn
    end
  end
end
