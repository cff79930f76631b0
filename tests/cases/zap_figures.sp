* Zap figures of two made-up parts with known waveforms

* Each part has the despadrx node names that the zap figures read, driven by PWL sources
* against its own VSS. One side of a part is strong and the other weak, and part b swaps
* them, so every worst is taken once from each side. The strong side's stack rails would
* put 13 V on a weak side's D2 (24 - 11 V) and 12.7 V on its D3 (-0.3 + 13 V), so a figure
* taken against the other network's rail tops the worked 12 V, and 23 V across the weak
* side's upper stack, above the worked 19.5 V. The worked answers are in
* tests/test_zap_figures.tcl.

* one pad network and its gate
.subckt strong IN DRAIN PAD MUP MDN VSS
Vin IN VSS pwl(0 0 10n 3.2 20n -0.5 30n 0)
Vdrain DRAIN VSS pwl(0 0 10n 1.5 20n 1.5 30n 0)
Vpad PAD VSS pwl(0 0 10n 20 20n -5 30n 0)
Vmup MUP VSS pwl(0 0 10n 19.5 20n 4 30n 0)
Vmdn MDN VSS pwl(0 0 10n 8 20n -4.5 30n 0)
.ends strong

.subckt weak IN DRAIN PAD MUP MDN VSS
Vin IN VSS pwl(0 0 10n 1.0 20n -2.1 30n 0)
Vdrain DRAIN VSS pwl(0 0 10n 0.5 20n 2.0 30n 0)
Vpad PAD VSS pwl(0 0 10n 1 20n -1 30n 0)
Vmup MUP VSS pwl(0 0 10n 11 20n 0 30n 0)
Vmdn MDN VSS pwl(0 0 10n 0.2 20n -0.3 30n 0)
.ends weak

* rails of a part, each stack rail on its own side's network
.subckt rails TAIL VDD_STRONG VSS_STRONG VDD_WEAK VSS_WEAK VSS_SEC VDD_SEC VSS
Vtail TAIL VSS pwl(0 0 10n 0.4 20n 0.2 30n 0)
Vvdd_strong VDD_STRONG VSS pwl(0 0 10n 24 20n 0 30n 0)
Vvss_strong VSS_STRONG VSS pwl(0 0 10n 0.5 20n -13 30n 0)
Vvdd_weak VDD_WEAK VSS pwl(0 0 10n 12 20n 0 30n 0)
Vvss_weak VSS_WEAK VSS pwl(0 0 10n 0.5 20n 0 30n 0)
Vvss_sec VSS_SEC VSS pwl(0 0 10n 0.1 20n -2.0 30n 0)
Vvdd_sec VDD_SEC VSS pwl(0 0 10n 2.5 20n 0.5 30n 0)
.ends rails

* well junction resistors, each carrying a known current
.subckt wells scale=1
Id1 0 d1 pwl(0 0 10n {3m*scale} 20n {-1m*scale} 30n 0)
Rd1_well d1 0 1k
Id12 0 d12 pwl(0 0 10n {2m*scale} 20n {-5m*scale} 30n 0)
Rd12_sub d12 0 1k
Id3 0 d3 pwl(0 0 10n {0.5m*scale} 20n {-0.2m*scale} 30n 0)
Rd3_well d3 0 1k
Id3_sub 0 d3_sub pwl(0 0 10n {-0.1m*scale} 20n {0.05m*scale} 30n 0)
Rd3_sub d3_sub 0 1k
Id4 0 d4 pwl(0 0 10n {40m*scale} 20n {-1m*scale} 30n 0)
Rd4_sub d4 0 1k
.ends wells

.subckt part_a VSS
Xp inp s1n padp_core mupp mdnp VSS strong
Xn inn s1p padn_core mupn mdnn VSS weak
Xrails tail1 vdd_stack_p vss_stack_p vdd_stack_n vss_stack_n vss_sec vdd_sec VSS rails
Xwellp wells scale=1
Xwelln wells scale=2
.ends part_a

.subckt part_b VSS
Xp inp s1n padp_core mupp mdnp VSS weak
Xn inn s1p padn_core mupn mdnn VSS strong
Xrails tail1 vdd_stack_n vss_stack_n vdd_stack_p vss_stack_p vss_sec vdd_sec VSS rails
Xwellp wells scale=2
Xwelln wells scale=1
.ends part_b

* part a on the ground, part b on a VSS 2 V below it
Xa 0 part_a
Vvss_b vss_b 0 -2
Xb vss_b part_b

* zap currents
Ia 0 la pwl(0 0 10n 1.2 20n -0.3 30n 0)
Lhbm_a la 0 1u
Ib 0 lb pwl(0 0 10n 0.4 20n -1.3 30n 0)
Lhbm_b lb 0 1u
Igarbled 0 lgarbled pwl(0 0 10n 1.2 20n -0.3 30n 0)
Lhbm_garbled lgarbled 0 1u

.control
set num_threads=1
save all
foreach dut xa xb
  foreach side p n
    save @r.{$dut}.xwell{$side}.rd1_well[i] @r.{$dut}.xwell{$side}.rd12_sub[i]
    save @r.{$dut}.xwell{$side}.rd3_well[i] @r.{$dut}.xwell{$side}.rd3_sub[i]
    save @r.{$dut}.xwell{$side}.rd4_sub[i]
  end
end
tran 0.1n 40n

set bench = zap_figures_case
set zap_figures = ( )

* both parts, with made-up breakdowns so that the secondary up diode's own one sets the worst
let bv_stack = 10
let bv_sec_up = 2
let vss_part = 0
set zap = a
set dut = xa
source $ROOT/benches/zap_figures.ctl
let vss_part = v(vss_b)
set zap = b
set dut = xb
source $ROOT/benches/zap_figures.ctl

* a part that is not there, then part a with a VSS waveform of three values
let vss_part = 0
set zap = missing
set dut = xmissing
source $ROOT/benches/zap_figures.ctl
let vss_part = vector(3)
set zap = garbled
set dut = xa
source $ROOT/benches/zap_figures.ctl

foreach name $zap_figures
  let value = $name
  echo "$name = $&value"
end
.endc

.end
