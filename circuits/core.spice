* Drawn core: both pad networks and the first input pair

.subckt core PADP PADN INP INN MUPP MDNP MUPN MDNN DRAINP DRAINN TAIL VDD_ESDP VSS_ESDP VDD_ESDN VSS_ESDN VDD_SEC VSS_SEC VSS

* pad networks
* The ESD half sits on its own substrate island (VSS_SEC), apart from the receiver's VSS.
* Each network's stacks keep their own rail ports, so that the top level can count each
* stack's path on its own before the two rails join at the clamp.
Xesdp PADP INP MUPP MDNP VDD_ESDP VSS_ESDP VDD_SEC VSS_SEC esd_network
Xesdn PADN INN MUPN MDNN VDD_ESDN VSS_ESDN VDD_SEC VSS_SEC esd_network

* first input pair
Xpair INP INN DRAINP DRAINN TAIL VSS rx_input_pair

.ends core
