* first-stage input pair

.subckt rx_input_pair INP INN DRAINP DRAINN TAIL VSS

* matched pair, common centroid ABBA ABBA
XM1 DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ WL of 12.8 um2 for 2.15 mV pair sigma
XM2 DRAINN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.8 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ WL of 12.8 um2 for 2.15 mV pair sigma

* end dummies, tied off
XMdummy1 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger at each row end
XMdummy2 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.8 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one finger at each row end

.ends rx_input_pair
