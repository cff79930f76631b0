* third stage, mirror load

.subckt rx_mirror_stage INP INN OUT NBIAS EN VDD VSS

* pair
XM1 mirror INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ low Vgs keeps the tail saturated at ss_cold
XM2 OUT INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 nf=4 ad=4.64 as=4.64 pd=18.32 ps=26.32 $ low Vgs keeps the tail saturated at ss_cold

* mirror
XM3 mirror mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.64 ps=64.64 $ low Vsg keeps the pair 0.1 V out of triode at ss_cold
XM4 OUT mirror VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 nf=8 ad=11.6 as=11.6 pd=44.64 ps=64.64 $ matches the diode

* tail
* The output must slew fast into the buffer, or its rise and fall drift apart with
* temperature and the duty cycle with them.
XMtail tail NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=288 l=1 nf=48 ad=83.52 as=83.52 pd=315.8 ps=339.8 $ twelve times the reference, 300 uA

* park high when disabled
* Both nodes go to VDD, not VSS: with the tails off the stage-2 loads turn both
* nfets fully on, so a pull-down would draw current through the diode and the pair.
XMpark1 mirror EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the mirror node
XMpark2 OUT EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum load on the output

.ends rx_mirror_stage
