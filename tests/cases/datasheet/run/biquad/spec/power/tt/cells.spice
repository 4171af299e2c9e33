* The cells of bench power
* core, extracted by the project
* core
.subckt core VDD VSS
.ends core
