* The cells of bench idle
* core, extracted by the project
.subckt core PADP PADN
.ends core
