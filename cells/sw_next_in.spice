* Next stage's input switch, on the output

.subckt sw_next_in A B CK CKB VDD VSS
* 0.5 um NMOS, the output sits high
XMN A CK B VSS sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 5 um PMOS carries the output
XMP A CKB B VDD sg13_lv_pmos w=5u l=0.13u
+ as=1.7p ad=1.7p ps=10.68u pd=10.68u
.ends sw_next_in
