* Two-phase non-overlapping clock generator

.subckt clkgen VDD VSS CLK P1 P1B P2 P2B

* Every as, ad, ps and pd is that of the drawn diffusion, as Magic extracts it.
* Widths are those that the PCell draws, so 20u in six fingers is 19.98u.

* Gates are placed left to right in the order listed here, the n-th NMOS beside
* the n-th PMOS, so keep each gate's NMOS and PMOS counts equal and in step.

* phase 1 NMOS line, A1 to P1
* Three inverters growing from 9u to 30u of gate, so that P1 rises and falls
* in about 75 ps at slow_hot into 49 fF of line and 9u of switch NMOS gates.
XP1N P1 N1B VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
+ as=2.275p ad=2.275p ps=14.32u pd=14.32u
XP1P P1 N1B VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u

XP1S2N N1B N1A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XP1S2P N1B N1A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u

* Small first stage to keep A1 light
XP1S1N N1A A1 VSS VSS sg13_lv_nmos w=3u l=0.13u
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP1S1P N1A A1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u

* phase 1 NAND
* A1 drives 22u of gates and about 15 fF of wiring. The series NMOS are as
* wide as the PMOS, not twice, to keep the load on FB2 and CLKD small.
XNAND1NA A1 CLKD NAND1_MID VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XNAND1PA A1 CLKD VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XNAND1NB NAND1_MID FB2 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XNAND1PB A1 FB2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u

* phase 1 PMOS line, A1 to P1B
* Two inverters with a fanout of about 4.5 each, so that P1B falls with P1
* rising although the NMOS line has one stage more. A middle stage of 6u/12u
* put P1B 40 ps ahead of P1 at slow_hot.
XP1MN M1 A1 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
+ as=1.192p ad=1.192p ps=7.81u pd=7.81u
XP1MP M1 A1 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3
+ as=2.16p ad=2.16p ps=13.44u pd=13.44u

* 92u of switch PMOS gates and 80 fF of line
XP1BN P1B M1 VSS VSS sg13_lv_nmos w=19.98u l=0.13u ng=6
+ as=4.296p ad=4.296p ps=25.89u pd=25.89u
XP1BP P1B M1 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
+ as=8.2p ad=8.2p ps=48.1u pd=48.1u

* phase 2 feedback into NAND1
* One small inverter from the P2 line, which switches a few ps after P2B.
* It is kept small, because its delay into the NAND is part of the gap:
* 0.8u/1.6u puts the gap between 153 ps at fast and 355 ps at slow on the
* merged netlist of the drawn filter and between 168 ps and 390 ps on Magic's
* flat one, whose multi-finger drivers are slower; 0.7u/1.4u gave 408 ps at
* slow on the flat netlist, and 1u/2u 145 ps at fast on the merged one.
XD2N FB2 P2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
+ as=0.272p ad=0.272p ps=2.28u pd=2.28u
XD2P FB2 P2 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
+ as=0.544p ad=0.544p ps=3.88u pd=3.88u

* clock input buffer
XBUF1N CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBUF1P CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

XBUF2N CLKD CLKB VSS VSS sg13_lv_nmos w=1.5u l=0.13u
+ as=0.51p ad=0.51p ps=3.68u pd=3.68u
XBUF2P CLKD CLKB VDD VDD sg13_lv_pmos w=3u l=0.13u
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u

* phase 1 feedback into NAND2, as phase 2
XD1N FB1 P1 VSS VSS sg13_lv_nmos w=0.8u l=0.13u
+ as=0.272p ad=0.272p ps=2.28u pd=2.28u
XD1P FB1 P1 VDD VDD sg13_lv_pmos w=1.6u l=0.13u
+ as=0.544p ad=0.544p ps=3.88u pd=3.88u

* phase 2 drivers, mirrored from phase 1
XP2BN P2B M2 VSS VSS sg13_lv_nmos w=19.98u l=0.13u ng=6
+ as=4.296p ad=4.296p ps=25.89u pd=25.89u
XP2BP P2B M2 VDD VDD sg13_lv_pmos w=40u l=0.13u ng=10
+ as=8.2p ad=8.2p ps=48.1u pd=48.1u

XP2MN M2 A2 VSS VSS sg13_lv_nmos w=4.5u l=0.13u ng=2
+ as=1.192p ad=1.192p ps=7.81u pd=7.81u
XP2MP M2 A2 VDD VDD sg13_lv_pmos w=9u l=0.13u ng=3
+ as=2.16p ad=2.16p ps=13.44u pd=13.44u

XNAND2NA A2 CLKB NAND2_MID VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XNAND2PA A2 CLKB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XNAND2NB NAND2_MID FB1 VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XNAND2PB A2 FB1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u

XP2S1N N2A A2 VSS VSS sg13_lv_nmos w=3u l=0.13u
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP2S1P N2A A2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u

XP2S2N N2B N2A VSS VSS sg13_lv_nmos w=6u l=0.13u ng=2
+ as=1.59p ad=1.59p ps=10.06u pd=10.06u
XP2S2P N2B N2A VDD VDD sg13_lv_pmos w=12u l=0.13u ng=3
+ as=2.88p ad=2.88p ps=17.44u pd=17.44u

XP2N P2 N2B VSS VSS sg13_lv_nmos w=10u l=0.13u ng=4
+ as=2.275p ad=2.275p ps=14.32u pd=14.32u
XP2P P2 N2B VDD VDD sg13_lv_pmos w=20u l=0.13u ng=5
+ as=4.4p ad=4.4p ps=26.2u pd=26.2u

.ends clkgen
