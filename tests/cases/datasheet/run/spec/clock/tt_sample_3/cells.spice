* The cells of bench clock
* core, extracted by the project
.subckt core PADP PADN
.ends core
