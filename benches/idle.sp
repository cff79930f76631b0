* despadrx idle supply current

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

.param vcm=1.1

* drive one supply for each mode
Vsupply_leak vdd_leak 0 {vdd}
Vsupply_down vdd_down 0 {vdd}

* select leakage test (TM = 01) and power-down (TM = 11)
Rtm1_leak tm1_leak 0 10k
Rtm0_leak vdd_leak tm0_leak 10k
Rtm1_down vdd_down tm1_down 10k
Rtm0_down vdd_down tm0_down 10k

* hold the pads at the common mode from 50 ohm sources
Vpads pad_source 0 {vcm}
Rpadp_leak pad_source padp_leak 50
Rpadn_leak pad_source padn_leak 50
Rpadp_down pad_source padp_down 50
Rpadn_down pad_source padn_down 50
Cbondp_leak padp_leak 0 50f
Cbondn_leak padn_leak 0 50f
Cbondp_down padp_down 0 50f
Cbondn_down padn_down 0 50f

* park the test bus and load the outputs
Rparkp_leak atbp_leak 0 100k
Rparkn_leak atbn_leak 0 100k
Rparkp_down atbp_down 0 100k
Rparkn_down atbn_down 0 100k
Cclkout_leak clkout_leak 0 50f
Cclkout_down clkout_down 0 50f

Xleak padp_leak padn_leak clkout_leak atbp_leak atbn_leak tm1_leak tm0_leak vdd_leak 0 despadrx
Xdown padp_down padn_down clkout_down atbp_down atbn_down tm1_down tm0_down vdd_down 0 despadrx

.control
set num_threads=1

* apply the kit diode workarounds
set duts = ( xleak xdown )
source $ROOT/benches/kit_diodes.ctl

* settle, then average over the last 100 ns of 400 ns
* Idle currents come from a settled transient because a failed operating point
* falls back to a transient one without notice.
save i(vsupply_leak) i(vsupply_down) v(clkout_leak) v(clkout_down)
tran 1n 400n 0 10n

meas tran current_leak avg i(vsupply_leak) from=300n to=400n
meas tran current_down avg i(vsupply_down) from=300n to=400n
meas tran level_leak find v(clkout_leak) at=400n
meas tran level_down find v(clkout_down) at=400n
let idd_leaktest_ua = -1e6 * current_leak
let idd_powerdown_ua = -1e6 * current_down
let clkout_leaktest_v = level_leak
let clkout_powerdown_v = level_down
print idd_leaktest_ua idd_powerdown_ua clkout_leaktest_v clkout_powerdown_v
.endc

.end
