* first-stage loads, tail and neutralization

.subckt rx_front INP INN DRAINP DRAINN TAIL NBIAS VDD VSS

* matched loads
XRp VDD DRAINP VSS sky130_fd_pr__res_high_po w=2.85 l=32 $ 3.8 kohm for a gain of 3, 2.85 um keeps the head mismatch small
XRn VDD DRAINN VSS sky130_fd_pr__res_high_po w=2.85 l=32 $ 3.8 kohm for a gain of 3, 2.85 um keeps the head mismatch small

* tail
XMtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=55.68 as=55.68 pd=210.6 ps=222.6 $ eight times the reference, Vdsat under 0.08 V at ss_cold

* neutralization
* Each gate drives the other side's drain through about the pair's own gate-drain
* capacitance, so the pair's Miller capacitance cancels for the differential signal and
* R_S can be larger for the same gate amplitude at 250 MHz. The capacitors sit beside the
* pair, bottom plate on the drain, with 5 um of met1 to each end.
XCnp INP DRAINN sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF, the pair's 8.7 fF of overlap and 1.7 fF of drawn drain coupling
XCnn INN DRAINP sky130_fd_pr__cap_mim_m3_1 w=2.1 l=2.1 $ 10 fF
Cwire_inp INP VSS 1.5f $ 2.5 um2 and 11 um of met1 edge
Cwire_inn INN VSS 1.5f $ 2.5 um2 and 11 um of met1 edge
Cwire_drainp DRAINP VSS 2.6f $ met1 as above, and the 2.1 um met3 plate with 8.4 um of edge
Cwire_drainn DRAINN VSS 2.6f $ met1 as above, and the 2.1 um met3 plate with 8.4 um of edge

.ends rx_front
