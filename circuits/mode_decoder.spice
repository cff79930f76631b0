* Test mode decoder

.subckt mode_decoder TM0 TM1 RX_EN RX_EN_B IN_SW_EN IN_SW_EN_B OUT_SW_EN OUT_SW_EN_B VDD VSS

* enable the receiver while TM0 is low
Xrx_en TM0 VSS VSS VDD VDD RX_EN sky130_fd_sc_hd__inv_1 $ smallest cell, the enables are static
Xrx_en_b RX_EN VSS VSS VDD VDD RX_EN_B sky130_fd_sc_hd__inv_1 $ smallest cell, static enable

* close the input switches in leakage test
Xtm1_inv TM1 VSS VSS VDD VDD tm1_b sky130_fd_sc_hd__inv_1 $ smallest cell, one gate load
Xin_sw_en_b TM0 tm1_b VSS VSS VDD VDD IN_SW_EN_B sky130_fd_sc_hd__nand2_1 $ smallest cell, static decode
Xin_sw_en IN_SW_EN_B VSS VSS VDD VDD IN_SW_EN sky130_fd_sc_hd__inv_1 $ smallest cell, two switch gates

* close the output switch in offset test
Xout_sw_en_b TM1 RX_EN VSS VSS VDD VDD OUT_SW_EN_B sky130_fd_sc_hd__nand2_1 $ smallest cell, static decode
Xout_sw_en OUT_SW_EN_B VSS VSS VDD VDD OUT_SW_EN sky130_fd_sc_hd__inv_1 $ smallest cell, one switch gate

.ends mode_decoder
