* Isolated wells of one pad network, round areas for the core netlist test

.subckt esd_wells PAD IN MUP MDN VDD VSS SUB
XD1_pw PAD d1_well sky130_fd_pr__model__parasitic__diode_pw2dn area=50 perim=30
Rd1_well d1_well MUP 700
XD12_dn d12_sub MUP sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60
Rd12_sub SUB d12_sub 230
XD3_pw VSS d3_well sky130_fd_pr__model__parasitic__diode_pw2dn area=50 perim=30
Rd3_well d3_well VDD 700
XD3_dn d3_sub VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
Rd3_sub SUB d3_sub 310
XD4_dn d4_sub MDN sky130_fd_pr__model__parasitic__diode_ps2dn area=100 perim=40
Rd4_sub SUB d4_sub 310
XCs_pad PAD SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=24
XCs_in IN SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=24
.ends esd_wells
