* Zap-path resistance of the drawn core
* Provisional hand count from the design review of the first drawing, until
* scripts/zap_path.py writes this file from the core's GDS.

.subckt zap_path UPPER_P LOWER_P UPPER_N LOWER_N SEC_UP SEC_DOWN VDD VSS

* PADP's upper stack, pad port through D1 and D2 to the VDD_ESDP port
Rup_p_licon_p UPPER_P up_p1 mrcp m=176 $ p+ licons of D1
Rup_p_licon_n up_p1 up_p2 mrcn m=121 $ n+ licons of D1
Rup_p_licon_p2 up_p2 up_p3 mrcp m=176 $ p+ licons of D2
Rup_p_licon_n2 up_p3 up_p4 mrcn m=121 $ n+ licons of D2
Rup_p_m1 up_p4 up_p5 sky130_fd_pr__res_generic_m1 w=10 l=120 $ strips, 12 squares
Rup_p_m3 up_p5 VDD sky130_fd_pr__res_generic_m3 w=10 l=320 $ VDD_ESDP route, 32 squares

* PADP's lower stack, VSS_ESDP port through D3 and D4 to the pad port
Rdn_p_licon_p VSS dn_p1 mrcp m=176 $ p+ licons of D3
Rdn_p_licon_n dn_p1 dn_p2 mrcn m=121 $ n+ licons of D3
Rdn_p_licon_p2 dn_p2 dn_p3 mrcp m=176 $ p+ licons of D4
Rdn_p_licon_n2 dn_p3 dn_p4 mrcn m=121 $ n+ licons of D4
Rdn_p_m1 dn_p4 LOWER_P sky130_fd_pr__res_generic_m1 w=10 l=120 $ strips, 12 squares

* PADN's upper stack, pad port through D1 and D2 to the VDD_ESDN port
Rup_n_licon_p UPPER_N up_n1 mrcp m=176 $ p+ licons of D1
Rup_n_licon_n up_n1 up_n2 mrcn m=121 $ n+ licons of D1
Rup_n_licon_p2 up_n2 up_n3 mrcp m=176 $ p+ licons of D2
Rup_n_licon_n2 up_n3 up_n4 mrcn m=121 $ n+ licons of D2
Rup_n_m1 up_n4 up_n5 sky130_fd_pr__res_generic_m1 w=10 l=120 $ strips, 12 squares
Rup_n_m3 up_n5 VDD sky130_fd_pr__res_generic_m3 w=10 l=320 $ VDD_ESDN route, 32 squares

* PADN's lower stack, VSS_ESDN port through D3 and D4 to the pad port
Rdn_n_licon_p VSS dn_n1 mrcp m=176 $ p+ licons of D3
Rdn_n_licon_n dn_n1 dn_n2 mrcn m=121 $ n+ licons of D3
Rdn_n_licon_p2 dn_n2 dn_n3 mrcp m=176 $ p+ licons of D4
Rdn_n_licon_n2 dn_n3 dn_n4 mrcn m=121 $ n+ licons of D4
Rdn_n_m1 dn_n4 LOWER_N sky130_fd_pr__res_generic_m1 w=10 l=120 $ strips, 12 squares

* secondary diodes and the ring
Rsec_up_p SEC_UP su1 mrcp m=16
Rsec_up_n su1 VDD mrcn m=16
Rsec_dn_p VSS sd1 mrcp m=50
Rsec_dn_m1 sd1 SEC_DOWN sky130_fd_pr__res_generic_m1 w=10 l=200

.ends zap_path
