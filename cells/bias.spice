* Amplifier bias

.subckt bias VDD VSS IBIAS VBP VBD VCMI VCN T VBS

* bench current into an NMOS diode
XNI IBIAS IBIAS VSS VSS sg13_lv_nmos w=8u l=4u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* PMOS reference, 19 uA
* Twice XNI, 5 % narrower because its drain sits higher. The reference currents are
* doubled so that XPB and XPS are six units each, which cut the sigma of G by about a
* tenth, most of it their own mismatch against the tail and follower sources.
XNP VBP IBIAS VSS VSS sg13_lv_nmos w=15.24u l=4u ng=4
+ as=5.182p ad=2.896p ps=33.2u pd=16.76u
* unit of the tail, replica and cascode-bias sources: 5u/0.5u, six of them on the reference
XPB VBP VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6
+ as=7.2p ad=7.2p ps=42.88u pd=42.88u
* follower source reference, 38 uA into six units, twice the density of XPB
* XNS is twice XNP, 0.3 % narrower to set G at code 4 at tt. The follower current has a
* mirror of its own, so XNI, XNP and XNS are L = 4 um and large: at L = 1 um their
* mismatch gave G a sigma of 1.6 %.
XNS VBS IBIAS VSS VSS sg13_lv_nmos w=30.4u l=4u ng=8
+ as=8.056p ad=5.776p ps=49.84u pd=33.44u
XPS VBS VBS VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6
+ as=7.2p ad=7.2p ps=42.88u pd=42.88u

* VBD replica
* T copies the pair source. The loop sets VBD so that XRR, a copy of XDF, drops the
* difference of the gate-source voltages of XRA and XRB (four times wider) at 5 uA, which
* makes the fixed degeneration conductance a fixed multiple of a weak-inversion gm.
XRT T VBP VDD VDD sg13_lv_pmos w=25u l=0.5u ng=5
+ as=5.5p ad=5.5p ps=32.2u pd=32.2u
* pair replica at the pair current density, takes the remaining 7 uA
XRP VSS VCMI T VDD sg13_lv_pmos w=18.75u l=0.2u ng=4
+ as=4.969p ad=3.562p ps=30.24u pd=20.27u
* reference diode at 5 uA
* L=1u and the large area hold the mismatch of the difference voltage to about 1 %.
XRA GA GA T VDD sg13_lv_pmos w=20u l=1u ng=4
+ as=5.3p ad=3.8p ps=32.12u pd=21.52u
* copy of XDF, well on its source as the amplifier wells sit at T
XRR SB VBD T T sg13_lv_pmos w=5.95u l=1u ng=2
+ as=2.023p ad=1.131p ps=13.26u pd=6.71u
* four times XRA
XRB Z GA SB VDD sg13_lv_pmos w=80u l=1u ng=16
+ as=16.7p ad=15.2p ps=96.68u pd=86.08u

* replica sinks, fed from the amplifier's source unit
* XRA and XRB take their 5 uA from VBP through XRS and XND, so a mismatch of the
* bench mirror moves the replica and the amplifier currents together and G holds.
XRS ND VBP VDD VDD sg13_lv_pmos w=30u l=0.5u ng=6
+ as=7.2p ad=5.7p ps=42.88u pd=32.28u
XND ND ND VSS VSS sg13_lv_nmos w=32u l=4u ng=4
+ as=8.48p ad=6.08p ps=50.12u pd=33.52u
XS1 GA ND VSS VSS sg13_lv_nmos w=8u l=4u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
XS2 Z ND VSS VSS sg13_lv_nmos w=8u l=4u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u

* VBD level shift
* The loop's high-impedance node Z sits a gate-source voltage above VBD. With XS2 on VBD
* itself (0.1 V at slow and when hot at low supply) the sink left saturation, the
* replica current fell 20 % and G at code 8 fell 5 %.
XLF VDD Z VBD VSS sg13_lv_nmos w=2u l=0.5u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XS3 VBD ND VSS VSS sg13_lv_nmos w=8u l=4u ng=2
+ as=2.72p ad=1.52p ps=17.36u pd=8.76u
* loop compensation, dominant pole on Z
* At 18u square the loop node moved about 0.4 mV in the 40 ns after a filter step, which
* moves VBD and G and read as settling error. 65u by 27u, over the bias rows, slows that
* drift and keeps the start-up at slow near 1.4 us. It stays lower than XCCM, whose
* top-plate strap runs above it.
XCBD Z VSS cap_cmim w=65u l=27u

* fold cascode bias, 30 uA
* Two diodes at the current densities of XOP and XCP put VCN one XCP gate-source voltage
* above the fold diode voltage. The current keeps VCN stiff against the kick of the
* output common mode at every phase edge.
XCS VCN VBP VDD VDD sg13_lv_pmos w=45u l=0.5u ng=9
+ as=9.3p ad=9.3p ps=53.72u pd=53.72u
XCN1 VCN VCN CM VSS sg13_lv_nmos w=4.5u l=0.2u ng=1
+ as=1.53p ad=1.53p ps=9.68u pd=9.68u
XCN2 CM CM VSS VSS sg13_lv_nmos w=9u l=0.5u ng=1
+ as=3.06p ad=3.06p ps=18.68u pd=18.68u

* VCMI divider
* VCMI is 0.42 of the difference between VDD and the gate-source voltage of the
* follower replica XCD, so the output common mode stays near 0.8 V at every corner and
* XSP keeps about 0.15 V at the top of the swing at slow.
XCD A A VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
XR1 A VCMI VSS rhigh w=0.5u l=59.74u
XR2 VCMI VSS VSS rhigh w=0.5u l=43.26u
* decoupling for the CR2 charge dumped every cycle
XCCM VCMI VSS cap_cmim w=31u l=31u

.ends bias
