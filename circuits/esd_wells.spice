* Isolated wells and resistor poly of one pad network

.subckt esd_wells PAD IN MUP MDN VDD VSS SUB

* Sizes are the drawn ones, in um2 under area= and um under perim=, which this simulator
* reads as the kit intends. A test holds them to the core's GDS.
* Every stack diode sits in a 13.53 x 9.18 um isolated p-well. VSS is D3's p-well, the lower
* stack's ground, and SUB is the substrate of the ESD half, which its p+ ring contacts.

* Each junction reaches its contact through the well or substrate under it. The kit gives
* these diodes no series resistance, so a junction held to its net by metal alone would
* carry a zap's current past the stack diodes and their counted contacts.
* Deep n-well to ring: each side of the well reaches the p+ ring through about 1 um of
* p-well under its edge and the drawn gap, at 4.4 kohm/sq, so a side of length L at gap g
* conducts L / (4.4k x (1 + g)). Only the sides nearest the ring are counted, which
* errs high, the side on which less current bypasses the stack.
* Isolated p-well to its deep n-well: the deep n-well (2.2 kohm/sq) carries the current from
* under the p-well out to its n-well ring, about a third of a square.

* D1 and D2 share one 29.97 x 11.24 um deep n-well on MUP
* D2's p-well is MUP too, so it has no well junction of its own.
XD1_pw PAD d1_well sky130_fd_pr__model__parasitic__diode_pw2dn area=124.21 perim=45.42 $ D1 p-well on the pad
Rd1_well d1_well MUP 700 $ a third of a square of deep n-well
XD12_dn d12_sub MUP sky130_fd_pr__model__parasitic__diode_ps2dn area=336.86 perim=82.42 $ shared deep n-well
Rd12_sub SUB d12_sub 700 $ 11.2 um side at 2.0 um, 30.0 um side at 10.6 um

* D3 in its own 15.59 x 11.24 um deep n-well on VDD
XD3_pw VSS d3_well sky130_fd_pr__model__parasitic__diode_pw2dn area=124.21 perim=45.42 $ D3 p-well on VSS
Rd3_well d3_well VDD 700 $ a third of a square of deep n-well
XD3_dn d3_sub VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=175.23 perim=53.66
Rd3_sub SUB d3_sub 6.1k $ its nearest side, 11.2 um long, lies 14.5 um from the ring

* D4 in its own 15.59 x 11.24 um deep n-well tied to its p-well on MDN
* The tie removes D4's well junction and the NPN whose emitter would be the pad.
XD4_dn d4_sub MDN sky130_fd_pr__model__parasitic__diode_ps2dn area=175.23 perim=53.66
Rd4_sub SUB d4_sub 1.2k $ 11.2 um side at 2.0 um

* R_S poly to substrate, split over both ends
* Magic gives resistor poly no capacitance, and cap_p2ps is no layout device. The bleeders'
* res_high_po model carries its own cap_p2ps at each end, so they get none here.
XCs_pad PAD SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=30 $ pad half of the drawn 60 um
XCs_in IN SUB sky130_fd_pr__model__parasitic__cap_p2ps w=1 l=30 $ gate half of the drawn 60 um

.ends esd_wells
