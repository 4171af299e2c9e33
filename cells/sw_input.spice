* Input switch of CR1

.subckt sw_input A B CK CKB VDD VSS
* 1 um NMOS carries the input near ground
XMN A CK B VSS sg13_lv_nmos w=1u l=0.13u
+ as=0.34p ad=0.34p ps=2.68u pd=2.68u
* 0.5 um PMOS balances the NMOS's charge
XMP A CKB B VDD sg13_lv_pmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
.ends sw_input
