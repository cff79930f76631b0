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

* mark the noise figures and their inputs unset, since a failed analysis or measure keeps old values
foreach name noise_s3_uv slope_s3_v_per_ns jitter_fs input_level switch_input switch_v
  let $name = 1e30
end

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
let input_level = v(padp)

* integrate the noise at the decision node, the differential input as source
* The analysis keeps ngspice's default sparse solver, because KLU breaks .noise. The last
* argument asks for the per-device summary, which goes to clock_noise.txt.
alter vpadp acmag=1
alter vpadn acmag=1
alter vpadn acphase=180
noise v(xdut.s3) vpadp dec 20 1meg 10g 1
let noise_s3_uv = 1e6 * onoise_total
* The post script names the dominant device from this summary, because the control
* language can't walk a plot's vectors.
print all > clock_noise.txt

* find the buffer's switching point, where its first stage's output equals its input
* A coarse sweep of PADP finds the input near the switching point and a fine one the point
* itself, because the receiver's gain moves the decision node by about 0.2 V a millivolt.
* The sweeps run before the transient, because after it a sweep of PADP left the decision
* node nearly still.
let sweep_low = input_level - 0.02
let sweep_high = input_level + 0.02
save v(xdut.s3) v(xdut.xbuffer.nand)
dc vpadp $&sweep_low $&sweep_high 1m
let stage_gap = v(xdut.xbuffer.nand) - v(xdut.s3)
meas dc switch_input when stage_gap=0
if switch_input < 1e29
  let sweep_low = switch_input - 0.5m
  let sweep_high = switch_input + 0.5m
  dc vpadp $&sweep_low $&sweep_high 50u
  let stage_gap = v(xdut.xbuffer.nand) - v(xdut.s3)
  meas dc switch_v find v(xdut.s3) when stage_gap=0
end

* drop the sweeps' saves so that the transient keeps only its own nodes
delete all

* run 24 input cycles
save v(clkout) i(vsupply) v(xdut.s3) v(padp) v(padn)
tran 2p 96n 0 20p
set tranplot = $curplot

* average supply power over the last 20 cycles
meas tran supply_current avg i(vsupply) from=16n to=96n
let power_mw = -1000 * supply_current * $supply_voltage
print power_mw

* write the output waveform for the duty-cycle script
linearize v(clkout)
set wr_singlescale
set wr_vecnames
wrdata clock_wave.txt v(clkout)

* average the decision node's slope over its crossings of the switching point in the last 20 cycles
setplot $tranplot
let count = length(time)
let above = v(xdut.s3) gt switch_v
let late = time[1,count-1] gt 16n
let step_slope = (v(xdut.s3)[1,count-1] - v(xdut.s3)[0,count-2]) / (time[1,count-1] - time[0,count-2])
let rising = (above[1,count-1] gt above[0,count-2]) * late
let falling = (above[1,count-1] lt above[0,count-2]) * late
let rises = mean(rising) * (count - 1)
let falls = mean(falling) * (count - 1)
if rises > 0.5 & falls > 0.5
  let rise_slope = mean(step_slope * rising) * (count - 1) / rises
  let fall_slope = mean(step_slope * falling) * (count - 1) / falls
  let slope_s3_v_per_ns = (rise_slope - fall_slope) / 2e9
  let jitter_fs = noise_s3_uv / slope_s3_v_per_ns
end

* write three cycles of both pads and CLKOUT for the datasheet
let first = floor(mean(time lt 84n) * count + 0.5)
setplot new
let time = {$tranplot}.time[{$tranplot}.first,{$tranplot}.count-1]
let padp = {$tranplot}.v(padp)[{$tranplot}.first,{$tranplot}.count-1]
let padn = {$tranplot}.v(padn)[{$tranplot}.first,{$tranplot}.count-1]
let clkout = {$tranplot}.v(clkout)[{$tranplot}.first,{$tranplot}.count-1]
setscale time
wrdata clock_pads.txt padp padn clkout

* check the noise figures and report the dominant device
* No row judges these figures, so an unset one would pass unseen. Exit with an error instead,
* which voids the run.
let failed = 0
foreach name noise_s3_uv slope_s3_v_per_ns jitter_fs input_level switch_input switch_v
  if $name > 1e29
    echo clock: $name not computed
    let failed = failed + 1
  end
end
if failed > 0
  echo clock: error: the noise estimate is incomplete
  quit 1
end
echo "noise_s3_uv = $&noise_s3_uv"
echo "slope_s3_v_per_ns = $&slope_s3_v_per_ns"
echo "jitter_fs = $&jitter_fs"
.endc

.end
