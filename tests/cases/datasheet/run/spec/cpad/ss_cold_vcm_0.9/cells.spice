* The cells of bench cpad
* core, extracted by the project
.subckt core PADP PADN
.ends core
