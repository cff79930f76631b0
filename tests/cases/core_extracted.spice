* core, extraction case with diodes in pieces and out of order
.subckt core PADP PADN INP INN MUPP MDNP MUPN MDNN DRAINP DRAINN TAIL VDD_ESDP VSS_ESDP VDD_ESDN VSS_ESDN VDD_SEC VSS_SEC VSS
X0 PADP MUPP sky130_fd_pr__diode_pw2nd_05v5 perim=40 area=10
X1 MUPP VDD_ESDP sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X2 PADP MUPP sky130_fd_pr__diode_pw2nd_05v5 perim=50 area=11.25
X3 VSS_ESDP MDNP sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X4 MDNP PADP sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X5 VSS_SEC INP sky130_fd_pr__diode_pw2nd_05v5 perim=10 area=5.25
X6 INP VDD_SEC sky130_fd_pr__diode_pd2nw_05v5 perim=10 area=5.25
X7 PADN MUPN sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X8 MUPN VDD_ESDN sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X9 VSS_ESDN MDNN sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X10 MDNN PADN sky130_fd_pr__diode_pw2nd_05v5 perim=90 area=21.25
X11 VSS_SEC INN sky130_fd_pr__diode_pw2nd_05v5 perim=10 area=5.25
X12 INN VDD_SEC sky130_fd_pr__diode_pd2nw_05v5 perim=10 area=5.25
X13 DRAINP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=1.16 ps=8.29 w=8 l=0.8
X14 MUPP a_43_26# VSS_SEC sky130_fd_pr__res_high_po_0p35 l=14
Cw0 PADP VSS 1e-15
Cw1 MUPP VSS 30e-15
Cw2 PADP MUPP 20e-15
Cw3 VSS MDNP 15e-15
Cw4 MUPN VSS 30e-15
Cw5 MUPN PADN 20e-15
Cw6 MDNN VSS 15e-15
Cw7 VDD_ESDP VSS 20e-15
Cw8 VSS_ESDP VDD_ESDP 7e-15
Cw9 VDD_ESDN VSS 25e-15
Cw10 VSS_ESDN VDD_ESDN 9e-15
.ends core
