* second stage

.subckt rx_gain_stage INP INN OUTP OUTN NBIAS VDD VSS

* pair
XM1 OUTN INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ gm/Id near 10, 1 mV pair sigma through the first gain
XM2 OUTP INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ gm/Id near 10, 1 mV pair sigma through the first gain

* loads
* The shared resistor shifts both outputs down by a fixed 0.3 V even when the
* pair is fully switched, so the mirror stage never sees an input at VDD.
XRshift VDD top VSS sky130_fd_pr__res_high_po w=2.85 l=12 $ 1.5 kohm, 0.3 V at 200 uA
XRp top OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=16.5 $ 2 kohm, 0.2 V at balance, gain of 2
XRn top OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=16.5 $ 2 kohm, 0.2 V at balance, gain of 2

* tail
XMtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=192 l=1 nf=32 ad=55.68 as=55.68 pd=210.6 ps=222.6 $ eight times the reference

.ends rx_gain_stage
