* Extracted filter for the tests of the block simulations' reader
* written for tests/test_blocks.py: one switch of each kind on each side
* of CR1, the clock generator's devices, capacitor units and wiring

.subckt core VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VCMI
X0 OUTP INP VSS VSS sg13_lv_nmos w=1u l=0.5u
Cw0 INP VSS 2f
Cw1 INP xamp_n1 1f
.ends core

.subckt biquad VDD VSS INP INN OUTP OUTN CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3
X1 INP P1 R1P VSS sg13_lv_nmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.13u
X2 R1P P1B INP VDD sg13_lv_pmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X3 R1P P2 XP VSS sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=0.13u
X4 XP P2B R1P VDD sg13_lv_pmos w=6u l=0.13u ng=3
X5 xclk_d1 P1B VSS VSS sg13_lv_nmos w=1u l=0.13u
X6 R1P VSS cap_cmim w=4.7u l=4.7u
X7 XP VSS cap_cmim w=9.4u l=4.7u
X8 XP YP cap_cmim w=9.4u l=9.4u
Cw2 YP VSS 5f
Cw3 XP P2 0.3f
Cw4 XP xcore_xamp_n1 0.4f
Cw5 P1 VSS 12f
.ends biquad
