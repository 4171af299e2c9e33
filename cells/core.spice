* Amplifier core

.subckt core VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VCMI

XAMP VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBP VBD amp
XBIAS VDD VSS IBIAS VBP VBD VCMI bias

* bias lines across the core, estimates
CWVBP VBP VSS 40f
CWVBD VBD VSS 20f

.ends core
