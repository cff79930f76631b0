* output buffer

.subckt out_buffer IN OUT EN VDD VSS

* gated first stage
* The threshold sits below the middle of the mirror-stage swing, where the duty cycle
* comes out even, because the mirror output rises slower than it falls. Every device
* is about twice the size that the edges need, which halves the buffer's share of the
* duty spread under mismatch.
XMp1 nand IN VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=5.8 as=5.8 pd=2.32 ps=12.32 $ strong pull-up lifts the threshold toward the swing centre
XMp2 nand EN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the node high when disabled
XMn1 nand IN stack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ weak pull-down, off at the 0.3 V low level of the swing
XMn2 stack EN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, wide to add little series resistance

* output inverter
XMp3 OUT nand VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=4.58 ps=8.58 $ 50 fF at 250 MHz
XMn3 OUT nand VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 50 fF at 250 MHz

.ends out_buffer
