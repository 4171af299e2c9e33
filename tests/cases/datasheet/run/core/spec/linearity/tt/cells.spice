* The cells of bench linearity
* core, extracted by Magic
.subckt core VDD VSS
.ends core
