* Band-pass Sallen-Key SC biquad

.subckt biquad VDD VSS INP INN OUTP OUTN CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3

* amplifier and bias
XCORE VDD VSS YP YN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VCMI core

* two-phase clock
XCLK VDD VSS CLK P1 P1B P2 P2B clkgen

* input branch CR1, samples the input in phase 1
XS1P INP R1P P1 P1B VDD VSS sw_input
XS2P R1P XP P2 P2B VDD VSS sw_x
XS1N INN R1N P1 P1B VDD VSS sw_input
XS2N R1N XN P2 P2B VDD VSS sw_x

* feedback branch CRf, on the output in phase 1 and on X in phase 2
XS3P OUTP RFP P1 P1B VDD VSS sw_feedback
XS4P RFP XP P2 P2B VDD VSS sw_feedback
XS3N OUTN RFN P1 P1B VDD VSS sw_feedback
XS4N RFN XN P2 P2B VDD VSS sw_feedback

* Y branch CR2, on Y in phase 1 and on VCMI in phase 2. Both switches meet
* the plate at their port A, so that their clock coupling onto it cancels
* between the phases.
XS5P R2P YP P1 P1B VDD VSS sw_y
XS6P R2P VCMI P2 P2B VDD VSS sw_y
XS5N R2N YN P1 P1B VDD VSS sw_y
XS6N R2N VCMI P2 P2B VDD VSS sw_y

* CR1 and CR2 beside their switches, so that their plates' wiring stays short
XCR1P R1P VSS plate_r1
XCR1N R1N VSS plate_r1
XCR2P R2P VSS plate_r2
XCR2N R2N VSS plate_r2

* capacitor arrays: CRf on its plates, C1 from X to VSS, C2 from X to Y and
* C3 between YP and YN
* C1 goes to VSS on each side rather than between the halves, because X
* floats in phase 1 and would otherwise carry a common-mode ripple of
* 170 mV that takes Y far below the amplifier's input window every phase 2.
XARRAYS RFP RFN XP XN YP YN VSS arrays

.ends biquad
