* despadrx clock bench

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

.param vcm=1.1

* drive the supply
Vsupply vdd 0 {vdd}

* select mission mode, both test pins low
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k

* drive 200 mVppd at 250 MHz from 50 ohm sources onto 50 fF bond pads
Vpadp padp_source 0 sin({vcm} 0.05 250meg 0 0 0)
Vpadn padn_source 0 sin({vcm} -0.05 250meg 0 0 0)
Rpadp padp_source padp 50
Rpadn padn_source padn 50
Cbondp padp 0 50f
Cbondn padn 0 50f

* park the test bus and load the output
Rparkp atbp 0 100k
Rparkn atbn 0 100k
Cclkout clkout 0 50f

Xdut padp padn clkout atbp atbn tm1 tm0 vdd 0 despadrx

.control
set num_threads=1

* apply the kit diode workarounds
set duts = ( xdut )
source $ROOT/benches/kit_diodes.ctl

* take saturation margins where both pads sit at the common mode
* The sines start at their zero crossing, so this operating point is the balanced
* input that every edge passes through. The first pair is inside the drawn core, whose
* extracted devices are renumbered, so its margin and gain come from the stage1 bench.
op
let sat_tail1_v = v(xdut.tail1) - @m.xdut.xfront.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let sat_tail2_v = v(xdut.xgain.tail) - @m.xdut.xgain.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let sat_tail3_v = v(xdut.xmirror.tail) - @m.xdut.xmirror.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
let sat_mirror_n1_v = v(xdut.xmirror.mirror) - v(xdut.xmirror.tail) - @m.xdut.xmirror.xm1.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_mirror_n2_v = v(xdut.s3) - v(xdut.xmirror.tail) - @m.xdut.xmirror.xm2.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sat_mirror_p1_v = v(vdd) - v(xdut.xmirror.mirror) - abs(@m.xdut.xmirror.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let sat_mirror_p2_v = v(vdd) - v(xdut.s3) - abs(@m.xdut.xmirror.xm4.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let vdsat_tail1_v = @m.xdut.xfront.xmtail.msky130_fd_pr__nfet_01v8[vdsat]
print sat_tail1_v sat_tail2_v sat_tail3_v
print sat_mirror_n1_v sat_mirror_n2_v sat_mirror_p1_v sat_mirror_p2_v
print vdsat_tail1_v
let supply_level = v(vdd)
set supply_voltage = "$&supply_level"

* run 24 input cycles
save v(clkout) i(vsupply)
tran 2p 96n 0 20p

* average supply power over the last 20 cycles
meas tran supply_current avg i(vsupply) from=16n to=96n
let power_mw = -1000 * supply_current * $supply_voltage
print power_mw

* write the output waveform for the duty-cycle script
linearize v(clkout)
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(clkout)
.endc

.end
