* Transmission gate

.subckt tgate A B CK CKB VDD VSS wn=1u wp=2u

* odd finger count, at most 5u a finger
* The kit's lv MOS models lose their width scaling above about 12u a finger
* (a 28u single-finger PMOS conducts like a 2u one), so wide switches are split.
.param ngn = {2*ceil(max(wn/5u - 1, 0)/2) + 1}
.param ngp = {2*ceil(max(wp/5u - 1, 0)/2) + 1}

* shared inner diffusions 0.38u, outer ends 0.34u
XMN A CK B VSS sg13_lv_nmos w={wn} l=0.13u ng={ngn}
+ as={wn/ngn*(0.34u + (ngn-1)/2*0.38u)} ad={wn/ngn*(0.34u + (ngn-1)/2*0.38u)}
+ ps={2*(wn/ngn*((ngn-1)/2 + 1) + 0.34u + (ngn-1)/2*0.38u)}
+ pd={2*(wn/ngn*((ngn-1)/2 + 1) + 0.34u + (ngn-1)/2*0.38u)}
XMP A CKB B VDD sg13_lv_pmos w={wp} l=0.13u ng={ngp}
+ as={wp/ngp*(0.34u + (ngp-1)/2*0.38u)} ad={wp/ngp*(0.34u + (ngp-1)/2*0.38u)}
+ ps={2*(wp/ngp*((ngp-1)/2 + 1) + 0.34u + (ngp-1)/2*0.38u)}
+ pd={2*(wp/ngp*((ngp-1)/2 + 1) + 0.34u + (ngp-1)/2*0.38u)}

.ends tgate
