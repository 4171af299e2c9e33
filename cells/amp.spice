* Voltage-combiner amplifier

.subckt amp VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBP VBD VCN DW VBS

* PMOS followers, wells on their outputs
* 70u/0.25u at 2.5 uA/um (gm/ID near 11) for 2.4 mS of output conductance. A larger
* follower expands the gain further and feeds its Cgs, about 130 fF from output to input,
* back into a resistive source, which slowed the settling at ff with worst-case passives.
XFP VSS INP OUTP OUTP sg13_lv_pmos w=70u l=0.25u ng=14
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u
XFN VSS INN OUTN OUTN sg13_lv_pmos w=70u l=0.25u ng=14
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u

* follower current sources, 60 units of 5u/0.5u on their own gate VBS
* The units run at 1.33 uA/um, twice the density of the other sources, so XSP puts half
* the drain and overlap capacitance on the output that 118 units at 0.67 uA/um did. That
* capacitance set the settling error at slow. VCMI sits lower to keep XSP saturated at
* the top of the swing. The current, about 390 uA, less the fold current leaves about
* 175 uA in the follower, which balances its expansion against the pair's compression.
XSP OUTP VBS VDD VDD sg13_lv_pmos w=300u l=0.5u ng=60
+ as=58.5p ad=57p ps=333.4u pd=322.8u
XSN OUTN VBS VDD VDD sg13_lv_pmos w=300u l=0.5u ng=60
+ as=58.5p ad=57p ps=333.4u pd=322.8u

* pair tail sources, 14 units, 47 uA
XTP SP VBP VDD VDD sg13_lv_pmos w=70u l=0.5u ng=14
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u
XTN SN VBP VDD VDD sg13_lv_pmos w=70u l=0.5u ng=14
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u

* common-source pair, wells on VDD
* 120u/0.2u in weak inversion. The well on VDD lifts the source by the body effect, which
* gives the triode degeneration more overdrive. Wells on the sources added their
* capacitance to SP and SN, and the degeneration RC then slowed the settling.
XPP DP INP SP VDD sg13_lv_pmos w=120u l=0.2u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u
XPN DN INN SN VDD sg13_lv_pmos w=120u l=0.2u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u

* fixed triode degeneration on VBD, 1.06 times the bias replica XRR
* The degeneration wells sit on DW, a quiet copy of the pair source voltage from the
* bias. Wells that followed the pair sources through resistors moved for tens of
* nanoseconds after every step and showed as a settling error.
XDF SP VBD SN DW sg13_lv_pmos w=6.30u l=1u ng=2
+ as=2.142p ad=1.197p ps=13.96u pd=7.06u

* trim degeneration, gates at VSS when on
* Binary widths, the largest widened so that the step from code 7 to 8 matches its
* neighbours. The span covers the spread of G over the corners and three sigma of its
* mismatch with steps of at most 0.7 %. XD2 and XD3 use L=2u because a longer channel
* left a slow distributed-RC tail in the settling, and XD0 and XD1 need L=4u to stay
* above the minimum width.
XD0 SP G0 SN DW sg13_lv_pmos w=0.32u l=4u ng=1
+ as=0.1088p ad=0.1088p ps=1.32u pd=1.32u
XD1 SP G1 SN DW sg13_lv_pmos w=0.66u l=4u ng=2
+ as=0.2244p ad=0.1254p ps=2.68u pd=1.42u
XD2 SP G2 SN DW sg13_lv_pmos w=0.66u l=2u ng=2
+ as=0.2244p ad=0.1254p ps=2.68u pd=1.42u
XD3 SP G3 SN DW sg13_lv_pmos w=1.46u l=2u ng=2
+ as=0.4964p ad=0.2774p ps=4.28u pd=2.22u

* trim inverters, minimum size
XI0P G0 TRIM0 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI0N G0 TRIM0 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI1P G1 TRIM1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI1N G1 TRIM1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI2P G2 TRIM2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI2N G2 TRIM2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u
XI3P G3 TRIM3 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
+ as=0.102p ad=0.102p ps=1.28u pd=1.28u
XI3N G3 TRIM3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
+ as=0.051p ad=0.051p ps=0.98u pd=0.98u

* fold mirror diodes, three 5u/0.5u fingers
* L=0.5u keeps the mirror pole near 600 MHz. L=1u halved the mismatch of the ratio but
* took the settling error to 0.75 %.
XMP DP DP VSS VSS sg13_lv_nmos w=15u l=0.5u ng=3
+ as=3.6p ad=3.6p ps=21.44u pd=21.44u
XMN DN DN VSS VSS sg13_lv_nmos w=15u l=0.5u ng=3
+ as=3.6p ad=3.6p ps=21.44u pd=21.44u

* fold outputs, 14 fingers of the same unit (ratio 4.67)
XOP CP DP VSS VSS sg13_lv_nmos w=70u l=0.5u ng=14
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u
XON CN DN VSS VSS sg13_lv_nmos w=70u l=0.5u ng=14
+ as=14.8p ad=13.3p ps=85.92u pd=75.32u

* fold cascodes
* VCN holds the drains of XOP and XON near the diode voltage, so the fold ratio no
* longer follows the output common mode over supply and temperature. Without them G at
* the default code fell 4 % at ss, 1.08 V, 85 C.
XCP OUTP VCN CP VSS sg13_lv_nmos w=30u l=0.2u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u
XCN OUTN VCN CN VSS sg13_lv_nmos w=30u l=0.2u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u

.ends amp
