* Drawn core: both pad networks and the first input pair

.subckt core PADP PADN INP INN MUPP MDNP MUPN MDNN DRAINP DRAINN TAIL VDD_ESD VSS_ESD VDD_SEC VSS_SEC VSS

* pad networks
* The ESD half sits on its own substrate island (VSS_SEC), apart from the receiver's VSS.
Xesdp PADP INP MUPP MDNP VDD_ESD VSS_ESD VDD_SEC VSS_SEC esd_network
Xesdn PADN INN MUPN MDNN VDD_ESD VSS_ESD VDD_SEC VSS_SEC esd_network

* first input pair
Xpair INP INN DRAINP DRAINN TAIL VSS rx_input_pair

.ends core
