* Switch from CR1 onto X

.subckt sw_x A B CK CKB VDD VSS
* 0.5 um NMOS, little charge onto X
XMN A CK B VSS sg13_lv_nmos w=0.5u l=0.13u
+ as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 6 um PMOS: X sits near 0.75 V, where the NMOS turns off at -20 C
XMP A CKB B VDD sg13_lv_pmos w=6u l=0.13u ng=3
+ as=1.44p ad=1.44p ps=9.44u pd=9.44u
.ends sw_x
