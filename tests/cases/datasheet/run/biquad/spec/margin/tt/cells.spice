* The cells of bench margin
* core, extracted by the project
* core
.subckt core VDD VSS
.ends core
