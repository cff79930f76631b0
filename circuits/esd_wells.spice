* Isolated wells of one pad network

.subckt esd_wells PAD MUP MDN VDD VSS

* Each diode sits in a 9 x 9 um p-well (81 um2, 36 um) inside an n-well ring.
* A single deep n-well with its ring is 12 x 12 um (144 um2, 48 um).
* Area is in um2 and perimeter in um under perim=, which this simulator reads as the kit intends.

* D1 and D2 share one 23 x 12 um deep n-well on MUP
* D2's p-well is MUP too, so it has no well junction of its own.
XD1_pw PAD MUP sky130_fd_pr__model__parasitic__diode_pw2dn area=81 perim=36 $ D1 p-well on the pad
XD12_dn VSS MUP sky130_fd_pr__model__parasitic__diode_ps2dn area=276 perim=70 $ shared deep n-well, 23 x 12 um

* D3 in its own deep n-well on VDD
XD3_pw VSS VDD sky130_fd_pr__model__parasitic__diode_pw2dn area=81 perim=36 $ D3 p-well on VSS
XD3_dn VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=144 perim=48 $ deep n-well, 12 x 12 um

* D4 in its own deep n-well tied to its p-well on MDN
* The tie removes D4's well junction and the NPN whose emitter would be the pad.
XD4_dn VSS MDN sky130_fd_pr__model__parasitic__diode_ps2dn area=144 perim=48 $ deep n-well, 12 x 12 um

.ends esd_wells
