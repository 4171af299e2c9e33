* The cells of bench linearity
* core, extracted by the project
* core
.subckt core VDD VSS
.ends core
