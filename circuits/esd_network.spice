* Pad ESD network

.subckt esd_network PAD IN MUP MDN VDD VSS VDD_SEC VSS_SEC

* The kit divides a diode's rs_int by its area in um2, and its own value comes out near
* 5e-11 ohm, whose conductance swamps nA currents in the matrix. Every diode here sets rs_int
* to its spreading resistance instead, area times ohms, which the extraction never sees.
* Primary diodes: spreading through the p-well gap from finger to bar (3.8 kohm/sq) along
* the finger edge, lowered by an order of magnitude by high injection at ampere currents.
* The kit's characterised ESD n+/p-well diode has 1.11 ohm.
* Secondary diodes carry a few mA, so no high injection: their ring lies 0.34 um from the
* finger on every side, along 29 um of edge.
* The primary stacks tie to VDD and VSS, the secondary pair and the bleeders to VDD_SEC
* and VSS_SEC, so that each path's on-resistance can sit at its own port.

* upper stack, pad to VDD
* D1 and D4 hang on the pad, so their fingers are 0.5 um with one licon column, 0.315 um
* from the bars. D2 and D3 take 0.59 um fingers with two columns, 0.27 um from the bars.
XD1 PAD MUP sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=28.3 $ five 0.5 x 8.5 um fingers; 3.8k x 0.315 / 90 = 13.3 ohm, 1.33 ohm injected
XD2 MUP VDD sky130_fd_pr__diode_pw2nd_05v5 area=25.075 perim=90.9 rs_int=28.3 $ five 0.59 x 8.5 um fingers; 3.8k x 0.27 / 90.9 = 11.3 ohm, 1.13 ohm injected

* lower stack, VSS to pad
XD3 VSS MDN sky130_fd_pr__diode_pw2nd_05v5 area=25.075 perim=90.9 rs_int=28.3 $ same fingers as D2, 1.13 ohm
XD4 MDN PAD sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=28.3 $ same fingers as D1, 1.33 ohm

* mid-node bleeders
* Poly over field oxide, so that no junction of theirs can carry zap current around D2 or D3.
* They only hold the mid nodes against the wells' nA leakage at 105 C. The kit's res_high_po
* model carries the poly's capacitance to its third terminal, so esd_wells holds none for them.
XRbleed_up MUP VDD_SEC VSS_SEC sky130_fd_pr__res_high_po_0p35 l=70 $ five 14 um segments with five heads, 74.5 kohm at tt (69 to 86 kohm), far above 1/(w C) at 1 GHz
XRbleed_dn MDN VSS_SEC VSS_SEC sky130_fd_pr__res_high_po_0p35 l=70 $ drawn as XRbleed_up

* series resistor
* Its poly-to-substrate capacitance is no layout device, so its estimate sits in the top level.
XRs PAD IN sky130_fd_pr__res_generic_po w=1 l=60 $ 2.9 kohm, 2.5 kohm at its low corner, holds the gate side back from the pad at 1 GHz

* secondary pair at the gates
* Each is one 0.5 x 14 um finger, long enough that its ring holds a pad-to-pad zap's 6 mA
* to about 0.3 V of spreading.
XDsec_dn VSS_SEC IN sky130_fd_pr__diode_pw2nd_05v5 area=7 perim=29 rs_int=361 $ substrate at up to 4.4 kohm/sq: 4.4k x 0.34 / 29 = 51.6 ohm
XDsec_up IN VDD_SEC sky130_fd_pr__diode_pd2nw_05v5 area=7 perim=29 rs_int=77.9 $ n-well at 0.95 kohm/sq: 0.95k x 0.34 / 29 = 11.1 ohm

.ends esd_network
