* The cells of bench stage1
* esd_network
.subckt esd_network PAD IN
.ends esd_network
