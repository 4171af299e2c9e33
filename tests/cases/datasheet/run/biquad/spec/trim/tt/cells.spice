* The cells of bench trim
* core, extracted by the project
* core
.subckt core VDD VSS
.ends core
