* Isolated wells and resistor poly of one pad network

.subckt esd_wells PAD IN MUP MDN VDD VSS SUB

* Sizes are the drawn ones, in um2 under area= and um under perim=, which this simulator
* reads as the kit intends. A test holds them to the core's GDS.
* Every stack diode sits in a 13.53 x 9.18 um isolated p-well. VSS is D3's p-well, the lower
* stack's ground, and SUB is the substrate of the ESD half.

* D1 and D2 share one 29.97 x 11.24 um deep n-well on MUP
* D2's p-well is MUP too, so it has no well junction of its own.
XD1_pw PAD MUP sky130_fd_pr__model__parasitic__diode_pw2dn area=124.21 perim=45.42 $ D1 p-well on the pad
XD12_dn SUB MUP sky130_fd_pr__model__parasitic__diode_ps2dn area=336.86 perim=82.42 $ shared deep n-well

* D3 in its own 15.59 x 11.24 um deep n-well on VDD
XD3_pw VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=124.21 perim=45.42 $ D3 p-well on VSS
XD3_dn SUB VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=175.23 perim=53.66

* D4 in its own 15.59 x 11.24 um deep n-well tied to its p-well on MDN
* The tie removes D4's well junction and the NPN whose emitter would be the pad.
XD4_dn SUB MDN sky130_fd_pr__model__parasitic__diode_ps2dn area=175.23 perim=53.66

* R_S poly to substrate, split over both ends
* Magic gives resistor poly no capacitance, and cap_p2ps is no layout device.
XCs_pad PAD SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=24 $ pad half of the drawn 48 um
XCs_in IN SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=24 $ gate half of the drawn 48 um

.ends esd_wells
