* Feedback switch of CRf

.subckt sw_feedback A B CK CKB VDD VSS
* 2 um NMOS for the low part of the swing
XMN A CK B VSS sg13_lv_nmos w=2u l=0.13u
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 39.96 um PMOS in 9 fingers of 4.44 um: CRf is the largest plate and sits high
XMP A CKB B VDD sg13_lv_pmos w=39.96u l=0.13u ng=9
+ as=8.2584p ad=8.2584p ps=48.12u pd=48.12u
.ends sw_feedback
