* The cells of bench hbm
* core, extracted by the project
.subckt core PADP PADN
.ends core
