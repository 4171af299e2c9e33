# Amplifier, bias and core

## Design

The amplifier is the fully differential voltage combiner of the reference paper (Serra, Paulino and Goes, "A Switched-Capacitor Band-Pass Biquad Filter Using a Simple Quasi-unity Gain Amplifier", Section 5). Each side has a PMOS source follower (XFP, XFN) whose well is tied to the output, fed by a PMOS current source (XSP, XSN). A PMOS common-source pair (XPP, XPN) with its own tail source on each side takes the same inputs. Its sources are joined by triode PMOS degeneration, and NMOS mirrors (XMP to XOP, XMN to XON) fold each pair drain current into the follower output of the same side. A rising input lowers the current that the mirror pulls from the output, so the follower current and its gate-source voltage rise and the gain exceeds 1 (G = 1 + k Gm / gm_follower, less the output conductance losses).

The degeneration is one fixed device (XDF, gate on VBD) and four trim devices (XD0 to XD3). A static inverter per trim pin pulls the gate of its device to VSS when the pin is high, so the gate drive of a trim device is the pair source voltage and never the supply. TRIM3 is the most significant bit. The wells of the five degeneration devices sit on node DW, which two rhigh resistors (about 200 kOhm each) hold at the common mode of the pair sources. With the wells on VDD the triode conductance followed the small signal-dependent drop of that common mode and compressed G by about 1 %.

The pair wells are on VDD. The body effect lifts the pair source to about 0.8 V at every corner, which gives the degeneration devices enough overdrive to stay well away from weak inversion, where a triode device turns expansive.

The bias block mirrors the bench current into VBP, the gate of every amplifier current source (one unit is 10 uA). VBD comes from a replica loop whose top node copies the pair source. The loop sets VBD so that a copy of XDF drops the difference of the gate-source voltages of two pair-like devices (one four times wider) at 5 uA, which ties the fixed degeneration conductance to a weak-inversion gm and makes G track the follower transconductance. VCMI is 0.46 of the difference between VDD and the gate-source voltage of a follower replica (XCD), decoupled by 1.45 pF of cap_cmim against the CR2 charge. The output common mode is VCMI plus a follower gate-source voltage, which this divider holds near 0.8 V at every corner.

The core is the amplifier and the bias together, and is the block that is drawn.

| Port | Block | Use |
|---|---|---|
| INP, INN | amp, core | inputs (node Y of the filter) |
| OUTP, OUTN | amp, core | outputs |
| TRIM0 to TRIM3 | amp, core | static trim code, high turns a device on |
| IBIAS | bias, core | 10 uA bench current, fed from VDD into the pin |
| VBP, VBD | amp, bias | current source gate and fixed degeneration gate |
| VCMI | bias, core | input common mode, DC node loaded by CR2 |

## Operating point

All figures are from the schematic at trim code 8, from the `linearity` bench of `signoff run signoff/biquad.toml` on 2026-12-23.

| Quantity | tt | slow | fast |
|---|---|---|---|
| Follower current (uA) | 148 | 134 | 160 |
| Fold output current (uA) | 210 | 179 | 235 |
| Pair current (uA) | 33 | 29 | 37 |
| VCMI (V) | 0.347 | 0.273 | 0.421 |
| VBD (V) | 0.148 | 0.096 | 0.210 |
| Output common mode (V) | 0.805 | 0.793 | 0.801 |
| Output swing at +-200 mV input (V) | 0.673 to 0.933 | 0.662 to 0.919 | 0.668 to 0.929 |
| Output conductance per side (mS) | 2.40 | 2.51 | 2.27 |
| Amplifier supply current (uA) | 781 | 684 | 862 |
| Bias power with the bench current (uW) | 47 | 38 | 57 |

The follower runs at a gm/ID near 15 and the pair near 24. At the typical corner the follower Cgs seen from the input is 129 fF (input to output) and the pair Cgs is 38 fF (input to pair source), both from the operating point at code 8. Use these for the two-port in H(z), never their sum as a grounded capacitance.

At +-200 mV of input the follower current swings by 46 % of its bias and the fold current by 37 % (code 8, typical), and by 57 % and 50 % at code 15 at the slow corner. Both bias currents are therefore about two to three times the signal current, short of the factor of three that the design aimed at.

### Current budget

The amplifier may draw up to 800 uA at the typical corner, which keeps the filter near 1.25 mW with the clock generator (0.11 mW) and the bias (0.05 mW). Per side it is split as follows.

| Branch | Units | Current at tt (uA) |
|---|---|---|
| Follower source XSP (follower and fold) | 35 | 357 |
| Tail source XTP | 3.2 | 33 |
| Both sides | | 781 |

## Headroom

The rule is that every saturated device keeps a drain-source voltage of at least 0.1 V at full swing (+-200 mV differential input, so about +-130 mV on each output) and stays in saturation. For a weak-inversion current source about 0.1 V is enough, so no margin beyond the saturation voltage is added. The CRf switch adds a bound of its own, because at the slow corner it is under 700 Ohm only for node voltages of about 0.66 V and higher.

| Device | slow | tt | fast |
|---|---|---|---|
| Follower source XSP/XSN (VDD to top of swing) | 0.16 | 0.27 | 0.39 |
| Tail XTP/XTN | 0.24 | 0.35 | 0.47 |
| Pair XPP/XPN | 0.26 | 0.33 | 0.40 |
| Follower and fold output XFP, XOP (bottom of swing) | 0.66 | 0.67 | 0.67 |
| Fold diode XMP/XMN, highest drain voltage | 0.44 | 0.38 | 0.31 |

The values are the smallest drain-source voltages in volts over the sweep at code 8, from the linearity testbench. At the slow corner the device headroom alone allows VCMI from about 0.11 V (pair) to about 0.33 V (follower source). The CRf switch needs the bottom of the output swing at 0.66 V or higher, which moves the lower bound to about 0.27 V, and VCMI sits there.

Note that XSP is in saturation at 0.16 V but its output conductance doubles from the middle to the top of the swing at the slow corner (from about 100 uS to 200 uS per side at code 15). This is the largest remaining nonlinearity at the slow corner. A lower density or a longer channel helps little in this model at -20 C and adds drain capacitance to the output.

## Trim

G at zero input, from the `linearity` bench of the same sign-off run:

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.2373 | 1.2287 | 1.2394 |
| 1 | 1.2454 | 1.2360 | 1.2480 |
| 2 | 1.2537 | 1.2438 | 1.2567 |
| 3 | 1.2617 | 1.2510 | 1.2651 |
| 4 | 1.2697 | 1.2582 | 1.2737 |
| 5 | 1.2774 | 1.2653 | 1.2819 |
| 6 | 1.2854 | 1.2727 | 1.2902 |
| 7 | 1.2930 | 1.2796 | 1.2982 |
| 8 | 1.3010 | 1.2873 | 1.3066 |
| 9 | 1.3084 | 1.2941 | 1.3144 |
| 10 | 1.3161 | 1.3013 | 1.3224 |
| 11 | 1.3234 | 1.3079 | 1.3300 |
| 12 | 1.3307 | 1.3146 | 1.3379 |
| 13 | 1.3379 | 1.3211 | 1.3454 |
| 14 | 1.3452 | 1.3280 | 1.3530 |
| 15 | 1.3522 | 1.3344 | 1.3603 |

G at code 8 moves -1.05 % at slow and +0.43 % at fast against tt. G rises with every code at every corner, and the largest step is 0.67 % (tt), 0.63 % (slow) and 0.70 % (fast). The trim widths were fitted to equal steps of G at the typical corner. Against code 8 the span is -4.9 % to +3.9 % at tt, -4.6 % to +3.7 % at slow and -5.1 % to +4.1 % at fast.

Because the trim is binary, the LSB step is the same conductance at every code, while the relative step of G falls as G grows. The steps therefore fall from about 0.66 % at code 0 to 0.52 % at code 15 (tt), and a wider span would push the largest step past 0.7 % at the fast corner. With code 8 eight steps above code 0 and seven below code 15, the upward span is the short one.

## Results

From the `linearity` and `settle` benches of `signoff run signoff/biquad.toml` on 2026-12-23, with the capacitor arrays of that run.

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| G at code 8 | 1.3010 | 1.2873 | 1.3066 | 1.30 within 4 % |
| Gain deviation, worst of codes 0, 8, 15 (%) | 0.75 | 2.73 | 0.43 | 2.0 |
| Gain deviation at code 0, 8, 15 (%) | 0.70, 0.69, 0.75 | 1.73, 2.13, 2.73 | 0.43, 0.30, 0.18 | |
| Largest trim step (%) | 0.67 | 0.63 | 0.70 | 0.7 |
| Trim span against code 8 (%) | -4.89, +3.94 | -4.55, +3.66 | -5.14, +4.11 | -5, +5 |
| Settling error (%) | 0.067 | 0.015 | 0.095 | 0.1 |
| Output step (mV) | 260 | 256 | 261 | |
