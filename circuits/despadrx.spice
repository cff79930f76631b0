* despadrx top level

.subckt despadrx PADP PADN CLKOUT ATBP ATBN TM1 TM0 VDD VSS

* mode decode
Xdecode TM0 TM1 rx_en rx_en_b in_sw_en in_sw_en_b out_sw_en out_sw_en_b VDD VSS mode_decoder

* pad-side wiring, 20 um of 4 um met3 from the bond pad to each network
* The combined kit library leaves the metal-to-field parameters of mcm1f and mcm3f
* undefined, so wire loads are plain capacitors worked from the kit's high-cap
* figures (met3 16.3 aF/um2 and 0.126 fF/um, met1 35.7 aF/um2 and 0.132 fF/um).
Rpadp PADP padp_core sky130_fd_pr__res_generic_m3 w=4 l=20
Cpadp padp_core VSS 7.3f $ 80 um2 and 48 um of met3 edge
Rpadn PADN padn_core sky130_fd_pr__res_generic_m3 w=4 l=20
Cpadn padn_core VSS 7.3f $ 80 um2 and 48 um of met3 edge

* drawn core: both pad networks and the first input pair
Xcore padp_core padn_core inp inn mupp mdnp mupn mdnn s1n s1p tail1 vdd_stack_p vss_stack_p vdd_stack_n vss_stack_n vdd_sec vss_sec VSS core

* what the core's extraction can't see
* Magic extracts no isolated-well junction and gives resistor poly no capacitance.
Xwellp padp_core inp mupp mdnp vdd_stack_p vss_stack_p vss_sec esd_wells
Xwelln padn_core inn mupn mdnn vdd_stack_n vss_stack_n vss_sec esd_wells

* zap-path contacts and metal, counted from the core's GDS
* The core's extraction holds no resistance, so each path's count sits at its rail port.
* Each network's stacks have their own ports, so a zapped stack's count never lifts the
* other network's rail. The diodes carry their own spreading resistance.
Xzap vdd_stack_p vss_stack_p vdd_stack_n vss_stack_n vdd_sec vss_sec vdd_esd vss_esd zap_path

* substrate from the ESD half's ring to the receiver's taps
* The pair's tap ring faces the p+ ring across about 7 um along its 22 um side. The n-well
* ring between them cuts the p-well, so the current passes under it, taken at the p-well's
* 4.4 kohm/sq over 7/22 of a square.
Rsubstrate vss_sec VSS 1.4k

* zap-path rail metal, kept at the core's ports because extraction gives no wire resistance
* 0.15 ohm from the networks to the clamp and 0.15 ohm from the clamp to the VSS pin
Rvdd_esd vdd_esd vdd_clamp sky130_fd_pr__res_generic_m4 w=20 l=64
Rvss_esd vss_esd vss_clamp sky130_fd_pr__res_generic_m4 w=20 l=20
Rvdd_pin VDD vdd_clamp sky130_fd_pr__res_generic_m4 w=20 l=10
Rvss_pin VSS vss_clamp sky130_fd_pr__res_generic_m4 w=20 l=64

* rail clamp
Xclamp vdd_clamp vss_clamp rail_clamp

* gate wiring from the core to the test switches, 10 um of 0.5 um met1
* The wiring inside the core comes from its extraction.
Cinp inp VSS 3.0f $ 5 um2 and 21 um of met1 edge
Cinn inn VSS 3.0f $ 5 um2 and 21 um of met1 edge

* receiver
Xbias nbias rx_en rx_en_b VDD VSS rx_bias
Xfront inp inn s1n s1p tail1 nbias VDD VSS rx_front
Xgain s1p s1n s2p s2n nbias VDD VSS rx_gain_stage
Xmirror s2p s2n s3 nbias rx_en VDD VSS rx_mirror_stage
Xbuffer s3 CLKOUT rx_en VDD VSS out_buffer

* test switches to the analog test bus
Xswp inp ATBP in_sw_en in_sw_en_b VDD VSS test_switch
Xswn inn ATBN in_sw_en in_sw_en_b VDD VSS test_switch
Xswout CLKOUT ATBP out_sw_en out_sw_en_b VDD VSS test_switch

.ends despadrx
