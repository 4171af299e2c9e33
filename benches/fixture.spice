* Bench fixture of the filter

* next stage: a copy of the filter's input branch, sampling the output in
* phase 1 and passing its charge on in phase 2
.subckt nextstage VDD VSS INP INN P1 P1B P2 P2B
XS1P INP RP P1 P1B VDD VSS sw_next_in
XS2P RP XP P2 P2B VDD VSS sw_next_x
XCRP RP VSS cap_cr1
XCXP XP VSS cap_c2
XS1N INN RN P1 P1B VDD VSS sw_next_in
XS2N RN XN P2 P2B VDD VSS sw_next_x
XCRN RN VSS cap_cr1
XCXN XN VSS cap_c2
.ends nextstage
