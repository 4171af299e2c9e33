* Band-pass Sallen-Key SC biquad

.subckt biquad VDD VSS INP INN OUTP OUTN CLK IBIAS TRIM0 TRIM1 TRIM2 TRIM3

* amplifier and bias
XCORE VDD VSS YP YN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VCMI core

* two-phase clock
XCLK VDD VSS CLK P1 P1B P2 P2B clkgen

* input branch CR1, samples the input in phase 1
XS1P INP R1P P1 P1B VDD VSS tgate wn=1u wp=0.5u
XS2P R1P XP P2 P2B VDD VSS tgate wn=0.5u wp=6u
XCR1P R1P VSS cap_cr1
XS1N INN R1N P1 P1B VDD VSS tgate wn=1u wp=0.5u
XS2N R1N XN P2 P2B VDD VSS tgate wn=0.5u wp=6u
XCR1N R1N VSS cap_cr1

* feedback branch CRf, on the output in phase 1 and on X in phase 2
XS3P OUTP RFP P1 P1B VDD VSS tgate wn=2u wp=40u
XS4P RFP XP P2 P2B VDD VSS tgate wn=2u wp=40u
XCRFP RFP VSS cap_crf
XS3N OUTN RFN P1 P1B VDD VSS tgate wn=2u wp=40u
XS4N RFN XN P2 P2B VDD VSS tgate wn=2u wp=40u
XCRFN RFN VSS cap_crf

* Y branch CR2, on Y in phase 1 and on VCMI in phase 2
XS5P YP R2P P1 P1B VDD VSS tgate wn=1u wp=0.5u
XS6P R2P VCMI P2 P2B VDD VSS tgate wn=1u wp=0.5u
XCR2P R2P VSS cap_cr2
XS5N YN R2N P1 P1B VDD VSS tgate wn=1u wp=0.5u
XS6N R2N VCMI P2 P2B VDD VSS tgate wn=1u wp=0.5u
XCR2N R2N VSS cap_cr2

* coupling and shaping capacitors
* C1 goes to VSS on each side rather than between the halves, because X
* floats in phase 1 and would otherwise carry a common-mode ripple of
* 170 mV that takes Y far below the amplifier's input window every phase 2.
XC2P XP YP cap_c2
XC2N XN YN cap_c2
XC1P XP VSS cap_c1
XC1N XN VSS cap_c1
XC3 YP YN cap_c3

* wiring, estimates
CWXP XP VSS 8f
CWXN XN VSS 8f
CWYP YP VSS 4f
CWYN YN VSS 4f
CWOP OUTP VSS 20f
CWON OUTN VSS 20f

.ends biquad
