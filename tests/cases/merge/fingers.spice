* two-device core, extracted by Magic
.subckt pair A B G VDD VSS
X0 A G VDD VDD sg13_lv_pmos ad=1p pd=5u as=2p ps=6u w=5u l=0.5u pre_layout=0
X1 VDD G A VDD sg13_lv_pmos ad=3p pd=7u as=4p ps=8u w=5u l=0.5u pre_layout=0
X2 B G VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=0.5u pre_layout=0
X3 A G VDD VDD sg13_lv_pmos ad=1p pd=5u as=1p ps=5u w=5u l=1u pre_layout=0
X4 A B VSS VSS sg13_lv_nmos ad=1p pd=5u as=1p ps=5u
+ w=2u l=0.5u pre_layout=0
C0 A VSS 1.5f
.ends
