* Test bus transmission gate

.subckt test_switch A B EN EN_B VDD VSS

* pass both polarities
XMn A EN B VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 1 kohm near the rails, few fF on the gate node behind R_S
XMp A EN_B B VDD sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the n width for mobility, L 0.25 because L 0.15 leaks 0.3 uA at ff and 105 C

.ends test_switch
