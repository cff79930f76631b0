* third stage, mirror load

.subckt rx_mirror_stage INP INN OUT NBIAS EN VDD VSS

* pair
XM1 mirror INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ low Vgs keeps the tail saturated at ss_cold
XM2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ low Vgs keeps the tail saturated at ss_cold

* mirror
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ low Vsg keeps the pair 0.1 V out of triode at ss_cold
XM4 OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=5.8 as=5.8 pd=22.32 ps=32.32 $ matches the diode

* tail
XMtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=144 l=1 nf=24 ad=41.76 as=41.76 pd=157.9 ps=169.9 $ six times the reference

* park high when disabled
* Both nodes go to VDD, not VSS: with the tails off the stage-2 loads turn both
* nfets fully on, so a pull-down would draw current through the diode and the pair.
XMpark1 mirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the mirror node
XMpark2 OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the output

.ends rx_mirror_stage
