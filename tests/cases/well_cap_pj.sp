* isolated p-well capacitance, perimeter under the name pj
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 30

* 10 x 10 um p-well over deep n-well at 0 V
Vwell well 0 dc 0 ac 1
Xwell well 0 sky130_fd_pr__model__parasitic__diode_pw2dn area=100 pj=40

.control
set num_threads=1
ac lin 1 1g 1g
let well_cap_ff = -imag(i(vwell)) / (2 * pi * 1e9) * 1e15
echo "well_cap_ff = $&well_cap_ff"
.endc

.end
