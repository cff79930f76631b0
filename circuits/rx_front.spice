* first-stage loads and tail

.subckt rx_front DRAINP DRAINN TAIL NBIAS VDD VSS

* matched loads
XRp VDD DRAINP VSS sky130_fd_pr__res_high_po w=2.85 l=32 $ 3.8 kohm for a gain of 3, 2.85 um keeps the head mismatch small
XRn VDD DRAINN VSS sky130_fd_pr__res_high_po w=2.85 l=32 $ 3.8 kohm for a gain of 3, 2.85 um keeps the head mismatch small

* tail
XMtail TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=55.68 as=55.68 pd=210.6 ps=222.6 $ eight times the reference, Vdsat under 0.08 V at ss_cold

.ends rx_front
