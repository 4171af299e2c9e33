* Amplifier bias

.subckt bias VDD VSS IBIAS VBP VBD VCMI

* bench current, 10 uA into an NMOS diode
* 4u/1u at 2.5 uA/um, long for matching of the sinks below
XNI IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

* PMOS reference, 10 uA
* 15 % narrower than XNI because its drain sits 0.36 V higher
XNP VBP IBIAS VSS VSS sg13_lv_nmos w=3.4u l=1u ng=2
+ as=1.16p ad=0.646p ps=8.16u pd=4.16u
* unit of every amplifier current source, 2u fingers at 1.25 uA/um
XPB VBP VBP VDD VDD sg13_lv_pmos w=8u l=0.5u ng=4
+ as=2.12p ad=1.52p ps=14.1u pd=9.52u

* VBD replica
* T copies the pair source. The loop sets VBD so that the replica triode device
* drops the difference of the gate-source voltages of XRA and XRB (four times
* wider) at 5 uA, which makes its conductance a fixed multiple of a pair gm.
XRT T VBP VDD VDD sg13_lv_pmos w=12u l=0.5u ng=6
+ as=2.88p ad=2.28p ps=18.9u pd=14.3u
* pair replica at the pair current density, takes the remaining 5 uA
XRP VSS VCMI T T sg13_lv_pmos w=4.5u l=0.2u ng=1
+ as=1.53p ad=1.53p ps=9.68u pd=9.68u
* reference diode, pair density at 5 uA
XRA GA GA T T sg13_lv_pmos w=4.5u l=0.2u ng=1
+ as=1.53p ad=1.53p ps=9.68u pd=9.68u
* copy of the fixed degeneration device in the amplifier
XRR SB VBD T VDD sg13_lv_pmos w=4u l=0.3u ng=1
+ as=1.36p ad=1.36p ps=8.68u pd=8.68u
* four times XRA
XRB VBD GA SB SB sg13_lv_pmos w=18u l=0.2u ng=4
+ as=4.77p ad=3.42p ps=29.1u pd=19.5u
* 5 uA sinks, half of XNI
XS1 GA IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 VBD IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loop compensation, dominant pole on VBD
XCBD VBD VSS cap_cmim w=18u l=18u

* VCMI divider
* VCMI follows VDD less a follower gate-source voltage, scaled down, so it falls at the
* slow corner, where the top of the output swing limits the window, and rises at the fast
* corner. A plain divider of VDD raised G by 5 % and the slow-corner deviation to 12 %.
XCD A A VDD VDD sg13_lv_pmos w=1.2u l=0.25u ng=1
+ as=0.408p ad=0.408p ps=3.08u pd=3.08u
XR1 A VCMI VSS rhigh w=0.5u l=42u
XR2 VCMI VSS VSS rhigh w=0.5u l=16u
* decoupling for the CR2 charge dumped every cycle
XCCM VCMI VSS cap_cmim w=31u l=31u

* wiring, estimates
CWBP VBP VSS 30f
CWBD VBD VSS 10f
CWT T VSS 5f

.ends bias
