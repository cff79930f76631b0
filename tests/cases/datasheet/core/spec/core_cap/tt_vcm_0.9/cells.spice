* The cells of bench core_cap
* core, extracted by the project
.subckt core PADP PADN
.ends core
