* output buffer

.subckt out_buffer IN OUT EN VDD VSS

* gated first stage
* The threshold sits 0.1 V below the middle of the mirror-stage swing, where the
* duty cycle comes out even, because the mirror output rises slower than it falls.
XMp1 nand IN VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=17.16 $ strong pull-up lifts the threshold toward the swing centre
XMp2 nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the node high when disabled
XMn1 nand IN stack VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum pull-down, off at the 0.3 V low level of the swing
XMn2 stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ enable, wide to add little series resistance

* output inverter
XMp3 OUT nand VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF at 250 MHz
XMn3 OUT nand VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 50 fF at 250 MHz

.ends out_buffer
