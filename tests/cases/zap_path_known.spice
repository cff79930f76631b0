* Zap-path block with a lower path of known resistance
* 100 p+ and 50 n+ licons in series, 9.94 ohm at tt and 105 C by hand

.subckt zap_path UPPER LOWER SEC_UP SEC_DOWN VDD VSS
Rup UPPER VDD sky130_fd_pr__res_generic_m1 w=10 l=10
Rdn_licon_p VSS dn1 mrcp m=100
Rdn_licon_n dn1 LOWER mrcn m=50
Rsec_up SEC_UP VDD sky130_fd_pr__res_generic_m1 w=10 l=10
Rsec_dn VSS SEC_DOWN sky130_fd_pr__res_generic_m1 w=10 l=10
.ends zap_path
