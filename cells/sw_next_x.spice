* Next stage's switch onto its X

.subckt sw_next_x A B CK CKB VDD VSS
* 0.5 um NMOS, its X sits high
XMN A CK B VSS sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 3 um PMOS carries its X
XMP A CKB B VDD sg13_lv_pmos w=3u l=0.13u
+ as=1.02p ad=1.02p ps=6.68u pd=6.68u
.ends sw_next_x
