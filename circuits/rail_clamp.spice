* RC-triggered rail clamp

.subckt rail_clamp VDD VSS

* trigger RC
XRtrig VDD trig VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, with Ctrig about 1 us
XCtrig VSS trig VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=6 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 480 um2 of gate, about 4 pF once inverted

* inverter
XMinvp gate trig VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.25 nf=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ L 0.25 leaks about 1 nA at ff, 105 C, 100 um turns the clamp on within the zap's rise
XMinvn gate trig VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds the clamp off once powered

* clamp
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 m=1200 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 6000 um, about 1.6 V at 1.33 A, L 0.25 leaks about 0.1 uA at ff, 105 C, 1.98 V

.ends rail_clamp
