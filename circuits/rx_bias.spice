* receiver bias reference

.subckt rx_bias NBIAS EN EN_B VDD VSS

* enable switch at the supply end
XMen ntop EN_B VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ full Vsg when on, about 10 mV drop at 25 uA

* reference resistor, about 46 kohm
Xref ntop NBIAS VSS sky130_fd_pr__res_high_po w=0.69 l=96 $ 24 uA at tt, tracks the stage loads over process and temperature

* diode reference
XMref NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=26.32 ps=38.32 $ one eighth of a first-stage tail, same 6/1 finger

* hold the tail gates low when disabled
XMoff NBIAS EN_B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ only sinks the resistor and gate charge

.ends rx_bias
