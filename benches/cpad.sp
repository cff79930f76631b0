* despadrx pad capacitance at 1 GHz

.include $ROOT/circuits/core.spice
.include $ROOT/circuits/despadrx.spice

.param vcm=1.1

* supply
Vsupply vdd 0 {vdd}

* mission mode, both test pins low
Rtm1 tm1 0 10k
Rtm0 tm0 0 10k

* 50 ohm sources into 50 fF bond pads, one pad driven at a time
* The other pad stays on its own source and bond pad, so each reading is the one-port
* admittance of its pad. A differential drive would subtract the admittance between the pads.
Vpadp padp_source 0 dc {vcm} ac 1
Vpadn padn_source 0 dc {vcm} ac 0
Rpadp padp_source padp 50
Rpadn padn_source padn 50
Cbondp padp 0 50f
Cbondn padn 0 50f

* test bus parked, output load
Rparkp atbp 0 100k
Rparkn atbn 0 100k
Cclkout clkout 0 50f

Xdut padp padn clkout atbp atbn tm1 tm0 vdd 0 despadrx

.save padp_source padp padn_source padn xdut.mupp xdut.mdnp xdut.mupn xdut.mdnn

.control
set num_threads=1

* apply the kit diode workarounds
set duts = ( xdut )
source $ROOT/benches/kit_diodes.ctl

* mark every figure unset, since a failed analysis keeps old values
foreach name mupp_v mdnp_v mupn_v mdnn_v cpad_p_ff cpad_n_ff
  let $name = 1e30
end

* record the mid-node levels
op
let mupp_v = v(xdut.mupp)
let mdnp_v = v(xdut.mdnp)
let mupn_v = v(xdut.mupn)
let mdnn_v = v(xdut.mdnn)

* take the current into the driven pad's port as the source current less the bond pad's
ac lin 1 1g 1g
let omega = 2 * pi * 1e9
let current_p = (v(padp_source) - v(padp)) / 50 - j(omega * 50f) * v(padp)
let cpad_p_ff = imag(current_p / v(padp)) / omega * 1e15

* drive PADN alone
alter vpadp acmag=0
alter vpadn acmag=1
ac lin 1 1g 1g
let omega = 2 * pi * 1e9
let current_n = (v(padn_source) - v(padn)) / 50 - j(omega * 50f) * v(padn)
let cpad_n_ff = imag(current_n / v(padn)) / omega * 1e15

* check every figure
let failed = 0
foreach name mupp_v mdnp_v mupn_v mdnn_v cpad_p_ff cpad_n_ff
  if $name > 1e29
    echo "cpad: $name not computed"
    let failed = failed + 1
  end
end

if failed = 0
  echo "cpad_p_ff = $&cpad_p_ff"
  echo "cpad_n_ff = $&cpad_n_ff"
  echo "mupp_v = $&mupp_v"
  echo "mdnp_v = $&mdnp_v"
  echo "mupn_v = $&mupn_v"
  echo "mdnn_v = $&mdnn_v"
end

* sweep each pad alone from 100 MHz to 3 GHz for the datasheet
ac lin 30 100meg 3g
set sweep_n = $curplot
alter vpadn acmag=0
alter vpadp acmag=1
ac lin 30 100meg 3g
set sweep_p = $curplot
setplot new
let frequency = real({$sweep_p}.frequency)
let omega = 2 * pi * frequency
let padp = {$sweep_p}.padp
let padn = {$sweep_n}.padn
let current_p = ({$sweep_p}.padp_source - padp) / 50 - j(omega * 50f) * padp
let current_n = ({$sweep_n}.padn_source - padn) / 50 - j(omega * 50f) * padn
let padp_ff = imag(current_p / padp) / omega * 1e15
let padn_ff = imag(current_n / padn) / omega * 1e15
setscale frequency
set wr_singlescale
set wr_vecnames
wrdata cpad_sweep.txt padp_ff padn_ff
.endc

.end
