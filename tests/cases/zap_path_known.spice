* Zap-path block with a lower path of known resistance
* PADP's lower path is 100 p+ and 50 n+ licons in series, 9.94 ohm at tt and 105 C by hand.
* PADN's is half of it, so a count that takes the wrong network comes out near 4.97 ohm.

.subckt zap_path UPPER_P LOWER_P UPPER_N LOWER_N SEC_UP SEC_DOWN VDD VSS
Rup_p UPPER_P VDD sky130_fd_pr__res_generic_m1 w=10 l=10
Rdn_p_licon_p VSS dn_p1 mrcp m=100
Rdn_p_licon_n dn_p1 LOWER_P mrcn m=50
Rup_n UPPER_N VDD sky130_fd_pr__res_generic_m1 w=10 l=10
Rdn_n_licon_p VSS dn_n1 mrcp m=200
Rdn_n_licon_n dn_n1 LOWER_N mrcn m=100
Rsec_up SEC_UP VDD sky130_fd_pr__res_generic_m1 w=10 l=10
Rsec_dn VSS SEC_DOWN sky130_fd_pr__res_generic_m1 w=10 l=10
.ends zap_path
