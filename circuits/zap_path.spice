* Zap-path resistance of the drawn core
* Provisional hand count from the design review of the first drawing, until
* scripts/zap_path.py writes this file from the core's GDS.

.subckt zap_path UPPER LOWER SEC_UP SEC_DOWN VDD VSS

* upper stack, pad port through D1 and D2 to the VDD_ESD port
Rup_licon_p UPPER up1 mrcp m=176 $ p+ licons of D1
Rup_licon_n up1 up2 mrcn m=121 $ n+ licons of D1
Rup_licon_p2 up2 up3 mrcp m=176 $ p+ licons of D2
Rup_licon_n2 up3 up4 mrcn m=121 $ n+ licons of D2
Rup_m1 up4 up5 sky130_fd_pr__res_generic_m1 w=10 l=120 $ strips, 12 squares
Rup_m3 up5 VDD sky130_fd_pr__res_generic_m3 w=10 l=320 $ VDD_ESD route, 32 squares

* lower stack, VSS_ESD port through D3 and D4 to the pad port
Rdn_licon_p VSS dn1 mrcp m=176 $ p+ licons of D3
Rdn_licon_n dn1 dn2 mrcn m=121 $ n+ licons of D3
Rdn_licon_p2 dn2 dn3 mrcp m=176 $ p+ licons of D4
Rdn_licon_n2 dn3 dn4 mrcn m=121 $ n+ licons of D4
Rdn_m1 dn4 LOWER sky130_fd_pr__res_generic_m1 w=10 l=120 $ strips, 12 squares

* secondary diodes and the ring
Rsec_up_p SEC_UP su1 mrcp m=16
Rsec_up_n su1 VDD mrcn m=16
Rsec_dn_p VSS sd1 mrcp m=50
Rsec_dn_m1 sd1 SEC_DOWN sky130_fd_pr__res_generic_m1 w=10 l=200

.ends zap_path
