* Amplifier bias

.subckt bias VDD VSS IBIAS VBP VBD VCMI

* bench current into an NMOS diode, long for matching of the sinks below
XNI IBIAS IBIAS VSS VSS sg13_lv_nmos w=4u l=1u ng=2
+ as=1.36p ad=0.76p ps=9.36u pd=4.76u

* PMOS reference, 10 uA
* 8 % narrower than XNI because its drain sits higher
XNP VBP IBIAS VSS VSS sg13_lv_nmos w=3.7u l=1u ng=2
+ as=1.258p ad=0.703p ps=8.76u pd=4.46u
* unit of every amplifier current source, 1 uA/um
XPB VBP VBP VDD VDD sg13_lv_pmos w=10u l=0.5u ng=4
+ as=2.65p ad=1.9p ps=17.12u pd=11.52u

* VBD replica
* T copies the pair source. The loop sets VBD so that XRR, a copy of XDF, drops the
* difference of the gate-source voltages of XRA and XRB (four times wider) at 5 uA, which
* makes the fixed degeneration conductance a fixed multiple of a weak-inversion gm.
XRT T VBP VDD VDD sg13_lv_pmos w=15u l=0.5u ng=6
+ as=3.6p ad=2.85p ps=22.88u pd=17.28u
* pair replica at the pair current density, takes the remaining 5 uA
XRP VSS VCMI T VDD sg13_lv_pmos w=18.75u l=0.2u ng=4
+ as=3.562p ad=4.969p ps=20.27u pd=30.24u
* reference diode, pair density at 5 uA
XRA GA GA T VDD sg13_lv_pmos w=18.75u l=0.2u ng=4
+ as=3.562p ad=4.969p ps=20.27u pd=30.24u
* copy of XDF, well on its source as the amplifier wells sit at the source common mode
XRR SB VBD T T sg13_lv_pmos w=3.5u l=1u ng=1
+ as=1.19p ad=1.19p ps=7.68u pd=7.68u
* four times XRA
XRB VBD GA SB VDD sg13_lv_pmos w=75u l=0.2u ng=16
+ as=14.25p ad=15.66p ps=81.08u pd=91.05u
* 5 uA sinks, half of XNI
XS1 GA IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS2 VBD IBIAS VSS VSS sg13_lv_nmos w=2u l=1u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* loop compensation, dominant pole on VBD
XCBD VBD VSS cap_cmim w=18u l=18u

* VCMI divider
* VCMI is 0.46 of the difference between VDD and the gate-source voltage of the
* follower replica XCD. The output common mode (VCMI plus a follower gate-source
* voltage) then stays near 0.8 V at every corner, and the top of the swing keeps about
* 0.16 V on XSP at the slow corner.
XCD A A VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1 A VCMI VSS rhigh w=0.5u l=55.75u
XR2 VCMI VSS VSS rhigh w=0.5u l=47.25u
* decoupling for the CR2 charge dumped every cycle
XCCM VCMI VSS cap_cmim w=31u l=31u

* wiring, estimates
CWBP VBP VSS 30f
CWBD VBD VSS 10f
CWT T VSS 5f

.ends bias
