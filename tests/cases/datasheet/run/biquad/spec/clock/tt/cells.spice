* The cells of bench clock
.subckt clkgen VDD VSS CLK P1 P1B P2 P2B
.ends clkgen
