* Pad ESD network

.subckt esd_network PAD IN MUP MDN VDD VSS VDD_SEC VSS_SEC

* The kit divides a diode's rs_int by its area in um2, and its own value comes out near
* 5e-11 ohm, whose conductance swamps nA currents in the matrix. Every diode here sets rs_int
* to its spreading resistance instead, area times ohms, which the extraction never sees.
* Primary diodes: spreading through 0.27 um of p-well (3.8 kohm/sq) along 90 um of finger
* edge gives 12 ohm at low injection, which high injection at ampere currents lowers by an
* order of magnitude, so 1.2 ohm. The kit's characterised ESD n+/p-well diode has 1.11 ohm.
* Secondary diodes carry a few mA, so no high injection: 0.5 um of well along 10 um of
* edge gives 48 ohm in n-well (0.95 kohm/sq) and 190 ohm in p-well (3.8 kohm/sq).
* The primary stacks tie to VDD and VSS, the secondary pair and the bleeders to VDD_SEC
* and VSS_SEC, so that each path's on-resistance can sit at its own port.

* upper stack, pad to VDD
XD1 PAD MUP sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=25.5 $ five 0.5 x 8.5 um fingers, 90 um carries 1.33 A
XD2 MUP VDD sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=25.5 $ same fingers as D1

* lower stack, VSS to pad
XD3 VSS MDN sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=25.5 $ same fingers as D1
XD4 MDN PAD sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=25.5 $ same fingers as D1

* mid-node bleeders
* Keep L under 4 um. The longer pfet_01v8 bins stall the HBM transient once the drain
* junction is forward-biased, and the nfet_01v8 bin at L = 20 um has no operating point at ss, 105 C.
XMbleed_up MUP VSS_SEC VDD_SEC VDD_SEC sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 70 to 170 kohm, far above 1/(w C) at 1 GHz
XMbleed_dn MDN VDD_SEC VSS_SEC VSS_SEC sky130_fd_pr__nfet_01v8 w=0.42 l=3 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 18 to 55 kohm, far above 1/(w C) at 1 GHz

* series resistor
* Its poly-to-substrate capacitance is no layout device, so its estimate sits in the top level.
XRs PAD IN sky130_fd_pr__res_generic_po w=1 l=48 $ 2.4 kohm, keeps the gate pole above 400 MHz with the wider pair

* secondary pair at the gates
XDsec_dn VSS_SEC IN sky130_fd_pr__diode_pw2nd_05v5 area=5.25 perim=10 rs_int=997.5 $ 1.5 x 3.5 um, passes about 1 mA in a negative zap
XDsec_up IN VDD_SEC sky130_fd_pr__diode_pd2nw_05v5 area=5.25 perim=10 rs_int=252 $ 1.5 x 3.5 um, passes about 1 mA in a positive zap

.ends esd_network
