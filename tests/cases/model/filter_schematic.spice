* Filter schematic for the tests of the block simulations' reader
* written for tests/test_blocks.py: the input branch of the positive half

.subckt biquad VDD VSS INP INN OUTP OUTN CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3
XS1P INP R1P P1 P1B VDD VSS sw_input
XS2P R1P XP P2 P2B VDD VSS sw_x
.ends biquad
