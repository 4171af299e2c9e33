* Voltage-combiner amplifier

.subckt amp VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBP VBD
+ wt0=0.55u wt1=1.25u wt2=2.75u wt3=5.3u lt=2u

* PMOS followers, wells on their outputs
* 40u/0.25u in 5u fingers: gm near 1.6 mS at 120 uA, and L=0.25u keeps gds a fiftieth of gm
XFP VSS INP OUTP OUTP sg13_lv_pmos w=40u l=0.25u ng=8
+ as=7.6p ad=9.1p ps=43u pd=53.6u
XFN VSS INN OUTN OUTN sg13_lv_pmos w=40u l=0.25u ng=8
+ as=7.6p ad=9.1p ps=43u pd=53.6u

* follower current sources, 27 units of the bias diode (270 uA for follower and fold)
* 2u fingers at 1.25 uA/um keep the saturation voltage near 0.15 V at the top of the swing
XSP OUTP VBP VDD VDD sg13_lv_pmos w=216u l=0.5u ng=108
+ as=41.6p ad=41p ps=262u pd=257u
XSN OUTN VBP VDD VDD sg13_lv_pmos w=216u l=0.5u ng=108
+ as=41.6p ad=41p ps=262u pd=257u

* pair tail sources, 4.5 units (45 uA)
XTP SP VBP VDD VDD sg13_lv_pmos w=36u l=0.5u ng=18
+ as=7.44p ad=6.84p ps=47.4u pd=42.8u
XTN SN VBP VDD VDD sg13_lv_pmos w=36u l=0.5u ng=18
+ as=7.44p ad=6.84p ps=47.4u pd=42.8u

* common-source pair, wells on the sources to keep its gate-source voltage low
* wide for weak inversion, so the degeneration sets most of the transconductance
XPP DP INP SP SP sg13_lv_pmos w=40u l=0.2u ng=8
+ as=9.1p ad=7.6p ps=53.6u pd=43u
XPN DN INN SN SN sg13_lv_pmos w=40u l=0.2u ng=8
+ as=9.1p ad=7.6p ps=53.6u pd=43u

* fixed triode degeneration on VBD, copy of the bias replica device
* 6.5u/0.3u, 1.6 times the replica, gives G near 1.24 with every trim device off
XDF SP VBD SN VDD sg13_lv_pmos w=6.5u l=0.3u ng=1
+ as=2.21p ad=2.21p ps=13.7u pd=13.7u

* trim degeneration, gates at VSS when on
* L=2u keeps each step small and the devices deep in strong inversion for linearity
* widths are fitted to equal steps of G, not to equal conductance
XD0 SP G0 SN VDD sg13_lv_pmos w={wt0} l={lt} ng=1
+ as={wt0*0.34u} ad={wt0*0.34u} ps={2*(wt0+0.34u)} pd={2*(wt0+0.34u)}
XD1 SP G1 SN VDD sg13_lv_pmos w={wt1} l={lt} ng=1
+ as={wt1*0.34u} ad={wt1*0.34u} ps={2*(wt1+0.34u)} pd={2*(wt1+0.34u)}
XD2 SP G2 SN VDD sg13_lv_pmos w={wt2} l={lt} ng=1
+ as={wt2*0.34u} ad={wt2*0.34u} ps={2*(wt2+0.34u)} pd={2*(wt2+0.34u)}
XD3 SP G3 SN VDD sg13_lv_pmos w={wt3} l={lt} ng=1
+ as={wt3*0.34u} ad={wt3*0.34u} ps={2*(wt3+0.34u)} pd={2*(wt3+0.34u)}

* trim inverters, minimum size because they only hold a static gate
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

* fold mirror diodes, 45 uA at 2.2 uA/um for a low drain voltage under the pair
* L=0.5u keeps the mirror pole near 1.2 GHz, well clear of the output pole
XMP DP DP VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.1u pd=21.5u
XMN DN DN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4
+ as=5.3p ad=3.8p ps=32.1u pd=21.5u

* fold outputs, 2.5 times by width and near 3.2 in current, because the output
* drain sits 0.4 V above the diode
XOP OUTP DP VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10
+ as=11p ad=9.5p ps=64.4u pd=53.8u
XON OUTN DN VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10
+ as=11p ad=9.5p ps=64.4u pd=53.8u

* wiring, estimates
CWOP OUTP VSS 20f
CWON OUTN VSS 20f
CWSP SP VSS 5f
CWSN SN VSS 5f
CWDP DP VSS 5f
CWDN DN VSS 5f

.ends amp
