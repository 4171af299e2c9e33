* Voltage-combiner amplifier

.subckt amp VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBP VBD

* PMOS followers, wells on their outputs
* 100u/0.3u at about 1.5 uA/um (gm/ID near 15): gm of 2.2 to 2.5 mS sets the output
* conductance, and the low gate-source voltage lets VCMI and the pair source sit high
XFP VSS INP OUTP OUTP sg13_lv_pmos w=100u l=0.3u ng=20
+ as=19p ad=20.5p ps=107.6u pd=118.2u
XFN VSS INN OUTN OUTN sg13_lv_pmos w=100u l=0.3u ng=20
+ as=19p ad=20.5p ps=107.6u pd=118.2u

* follower current sources, 35 units of the bias diode
* 1 uA/um keeps the drain small and the device saturated down to about 0.16 V at the
* top of the swing at the slow corner
XSP OUTP VBP VDD VDD sg13_lv_pmos w=350u l=0.5u ng=70
+ as=68p ad=66.5p ps=387.2u pd=376.6u
XSN OUTN VBP VDD VDD sg13_lv_pmos w=350u l=0.5u ng=70
+ as=68p ad=66.5p ps=387.2u pd=376.6u

* pair tail sources, 3.2 units
XTP SP VBP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u
XTN SN VBP VDD VDD sg13_lv_pmos w=32u l=0.5u ng=8
+ as=7.28p ad=6.08p ps=43.64u pd=35.04u

* common-source pair, wells on VDD
* 120u/0.2u at 0.28 uA/um (gm/ID near 24) so the pair gm is about ten times the
* degeneration conductance. The well on VDD lifts the source by the body effect, which
* gives the triode degeneration more overdrive.
XPP DP INP SP VDD sg13_lv_pmos w=120u l=0.2u ng=24
+ as=22.8p ad=24.3p ps=129.1u pd=139.7u
XPN DN INN SN VDD sg13_lv_pmos w=120u l=0.2u ng=24
+ as=22.8p ad=24.3p ps=129.1u pd=139.7u

* degeneration wells at the source common mode
* The wells of XDF and XD0 to XD3 follow the common mode of SP and SN. A well on VDD made
* the triode conductance move with the signal-dependent common mode of the pair sources
* and added about 1 % of compression to G.
XRWP SP DW VSS rhigh w=0.5u l=68u
XRWN SN DW VSS rhigh w=0.5u l=68u

* fixed triode degeneration on VBD, 0.94 times the bias replica device
XDF SP VBD SN DW sg13_lv_pmos w=3.295u l=1u ng=1
+ as=1.12p ad=1.12p ps=7.27u pd=7.27u

* trim degeneration, gates at VSS when on
* Widths are fitted to equal steps of G. The two large devices use L=2u because a
* longer channel left a slow distributed-RC tail in the settling.
XD0 SP G0 SN DW sg13_lv_pmos w=0.215u l=4u ng=1
+ as=0.0731p ad=0.0731p ps=1.11u pd=1.11u
XD1 SP G1 SN DW sg13_lv_pmos w=0.475u l=4u ng=1
+ as=0.1615p ad=0.1615p ps=1.63u pd=1.63u
XD2 SP G2 SN DW sg13_lv_pmos w=0.48u l=2u ng=1
+ as=0.1632p ad=0.1632p ps=1.64u pd=1.64u
XD3 SP G3 SN DW sg13_lv_pmos w=1.05u l=2u ng=1
+ as=0.357p ad=0.357p ps=2.78u pd=2.78u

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

* fold mirror diodes, 10u/0.5u, mirror pole near 500 MHz
XMP DP DP VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMN DN DN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
+ as=3.4p ad=1.9p ps=21.36u pd=10.76u

* fold outputs, 4.9 times the diode by width and about 6.3 in current because the
* output drain sits 0.4 V above the diode
XOP OUTP DP VSS VSS sg13_lv_nmos w=49.35u l=0.5u ng=10
+ as=10.86p ad=9.377p ps=63.62u pd=53.15u
XON OUTN DN VSS VSS sg13_lv_nmos w=49.35u l=0.5u ng=10
+ as=10.86p ad=9.377p ps=63.62u pd=53.15u

* wiring, estimates
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
CWSP SP VSS 5f
CWSN SN VSS 5f
CWDP DP VSS 5f
CWDN DN VSS 5f

.ends amp
