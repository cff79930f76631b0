* Spreading resistance for the zap-path and zap-count cases

.subckt esd_network PAD IN MUP MDN VDD VSS VDD_SEC VSS_SEC
XD1 PAD MUP sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int=10.625 $ 0.5 ohm
XD2 MUP VDD sky130_fd_pr__diode_pw2nd_05v5 area=21.25 perim=90 rs_int={2*10.625} $ 1 ohm
XD3 VSS MDN sky130_fd_pr__diode_pw2nd_05v5 area=25 perim=90 rs_int=37.5 $ 1.5 ohm
XD4 MDN PAD sky130_fd_pr__diode_pw2nd_05v5 area=20 perim=90 rs_int=18 $ 0.9 ohm
.ends esd_network
