* Isolated wells with D1's p-well written smaller than drawn

.subckt esd_wells PAD IN MUP MDN VDD VSS SUB
XD1_pw PAD MUP sky130_fd_pr__model__parasitic__diode_pw2dn area=121.1 perim=45.42
XD12_dn SUB MUP sky130_fd_pr__model__parasitic__diode_ps2dn area=336.86 perim=82.42
XD3_pw VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=124.21 perim=45.42
XD3_dn SUB VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=175.23 perim=53.66
XD4_dn SUB MDN sky130_fd_pr__model__parasitic__diode_ps2dn area=175.23 perim=53.66
XCs_pad PAD SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=24
XCs_in IN SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=24
.ends esd_wells
