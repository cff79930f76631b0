* The cells of bench offset
* core, extracted by the project
.subckt core PADP PADN
.ends core
