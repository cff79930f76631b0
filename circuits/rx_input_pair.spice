* first-stage input pair

.subckt rx_input_pair INP INN DRAINP DRAINN TAIL VSS

* matched pair, drawn in two rows ABBA and BAAB
* The drains sit at the row ends and in the middle of the other row, since the strips
* between A and B fingers can only be the common source.
XM1 DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.8 nf=4 ad=6.96 as=4.64 pd=41.74 ps=33.16 $ WL of 25.6 um2 for 1.5 mV pair sigma
XM2 DRAINN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.8 nf=4 ad=6.96 as=4.64 pd=41.74 ps=33.16 $ WL of 25.6 um2 for 1.5 mV pair sigma

* end dummies, one at each end of both rows
XMdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdummy2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdummy3 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMdummy4 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends rx_input_pair
