* Two-phase non-overlapping clock generator

.subckt clkgen VDD VSS CLK P1 P1B P2 P2B

* inverter, odd finger count at most 5u a finger
.subckt clkgen_inv A Y VDD VSS wn=1u wp=2u
.param ngn = {2*ceil(max(wn/5u - 1, 0)/2) + 1}
.param ngp = {2*ceil(max(wp/5u - 1, 0)/2) + 1}
XMN Y A VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
+ as={wn/ngn*(0.34u + (ngn-1)/2*0.38u)} ad={wn/ngn*(0.34u + (ngn-1)/2*0.38u)}
+ ps={2*(wn/ngn*((ngn-1)/2 + 1) + 0.34u + (ngn-1)/2*0.38u)}
+ pd={2*(wn/ngn*((ngn-1)/2 + 1) + 0.34u + (ngn-1)/2*0.38u)}
XMP Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
+ as={wp/ngp*(0.34u + (ngp-1)/2*0.38u)} ad={wp/ngp*(0.34u + (ngp-1)/2*0.38u)}
+ ps={2*(wp/ngp*((ngp-1)/2 + 1) + 0.34u + (ngp-1)/2*0.38u)}
+ pd={2*(wp/ngp*((ngp-1)/2 + 1) + 0.34u + (ngp-1)/2*0.38u)}
.ends clkgen_inv

* two-input NAND, series NMOS sized twice
.subckt clkgen_nand A B Y VDD VSS wn=2u wp=2u
XMNA Y A MID VSS sg13_lv_nmos w={wn} l=0.13u
+ as={wn*0.38u} ad={wn*0.34u} ps={wn+0.38u} pd={2*(wn+0.34u)}
XMNB MID B VSS VSS sg13_lv_nmos w={wn} l=0.13u
+ as={wn*0.34u} ad={wn*0.38u} ps={2*(wn+0.34u)} pd={wn+0.38u}
XMPA Y A VDD VDD sg13_lv_pmos w={wp} l=0.13u
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
XMPB Y B VDD VDD sg13_lv_pmos w={wp} l=0.13u
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_nand

* pass gate held on, to delay like an inverter without inverting
.subckt clkgen_pass A Y VDD VSS wn=1u wp=2u
XMN A VDD Y VSS sg13_lv_nmos w={wn} l=0.13u
+ as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)}
XMP A VSS Y VDD sg13_lv_pmos w={wp} l=0.13u
+ as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)}
.ends clkgen_pass

* clock input buffer
XBUF1 CLK CLKB VDD VSS clkgen_inv wn=1u wp=2u
XBUF2 CLKB CLKD VDD VSS clkgen_inv wn=1u wp=2u

* cross-coupled NAND pair
* Each gate takes the other phase's PMOS line through two inverters, so a
* phase starts only after the other has left its outputs. The gap is set by
* that chain, the NAND and the pass gate, about 5 stage delays.
XNAND1 CLKD FB2 A1 VDD VSS clkgen_nand wn=4u wp=3u
XNAND2 CLKB FB1 A2 VDD VSS clkgen_nand wn=4u wp=3u

* feedback delay
XD1A P1B D1 VDD VSS clkgen_inv wn=1u wp=2u
XD1B D1 FB1 VDD VSS clkgen_inv wn=1u wp=2u
XD2A P2B D2 VDD VSS clkgen_inv wn=1u wp=2u
XD2B D2 FB2 VDD VSS clkgen_inv wn=1u wp=2u

* phase 1 drivers
* The NMOS line has a pass gate where the PMOS line has an inverter, so both
* see two stages from A1. The pass NMOS is kept narrow and the middle PMOS
* wide so that P1B falls with P1 rising, not one stage after it.
XP1T A1 T1 VDD VSS clkgen_pass wn=1.5u wp=3u
* 8u of NMOS gates and wiring, under 90 ps at slow
XP1 T1 P1 VDD VSS clkgen_inv wn=6u wp=10u
XP1M A1 M1 VDD VSS clkgen_inv wn=4u wp=12u
* 62u of PMOS gates and wiring, about 65 ps at slow
XP1B M1 P1B VDD VSS clkgen_inv wn=16u wp=32u

* phase 2 drivers, as phase 1
XP2T A2 T2 VDD VSS clkgen_pass wn=1.5u wp=3u
XP2 T2 P2 VDD VSS clkgen_inv wn=6u wp=10u
XP2M A2 M2 VDD VSS clkgen_inv wn=4u wp=12u
XP2B M2 P2B VDD VSS clkgen_inv wn=16u wp=32u

* routing to the switches, estimate
CW1 P1 VSS 10f
CW1B P1B VSS 10f
CW2 P2 VSS 10f
CW2B P2B VSS 10f

.ends clkgen
