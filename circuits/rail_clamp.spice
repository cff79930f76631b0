* RC-triggered rail clamp

.subckt rail_clamp VDD VSS

* trigger RC
XRtrig VDD trig VSS sky130_fd_pr__res_high_po w=0.35 l=250 $ 250 kohm, with Ctrig about 1 us
XCtrig VSS trig VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=6 nf=1 m=4 ad=5.8 as=5.8 pd=40.6 ps=40.6 $ 480 um2 of gate, about 4 pF once inverted

* inverter
* The pull-up stays at L 0.15 and 60 um. As the zap decays, VDD falls below the clamp gate and
* this device discharges the gate in reverse. A weaker or longer pull-up leaves the gate
* above VDD and stalls the HBM transient in ngspice at tt.
XMinvp gate trig VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=1 m=12 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 60 um charges the 9 pF clamp gate in a few ns, leaks 4 uA at ff, 105 C
XMinvn gate trig VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=1 m=4 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ holds the clamp off once powered

* clamp
XMclamp VDD gate VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=1 m=600 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 3000 um, L 0.25 leaks 0.05 uA at ff, 105 C, 1.98 V

.ends rail_clamp
