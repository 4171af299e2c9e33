* The cells of bench switch_ron
* core, extracted by the project
* core
.subckt core VDD VSS
.ends core
