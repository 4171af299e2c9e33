* Amplifier core

.subckt core VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 IBIAS VCMI

XAMP VDD VSS INP INN OUTP OUTN TRIM0 TRIM1 TRIM2 TRIM3 VBP VBD VCN T VBS amp
XBIAS VDD VSS IBIAS VBP VBD VCMI VCN T VBS bias

.ends core
