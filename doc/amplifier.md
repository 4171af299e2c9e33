# Amplifier, bias and core

## Design

The amplifier is the fully differential voltage combiner of the reference paper (Serra, Paulino and Goes, "A Switched-Capacitor Band-Pass Biquad Filter Using a Simple Quasi-unity Gain Amplifier", Section 5). Each side has a PMOS source follower (XFP, XFN) whose well is tied to the output, fed by a PMOS current source (XSP, XSN). A PMOS common-source pair (XPP, XPN) with its own tail source on each side takes the same inputs. Its sources are joined by triode PMOS degeneration, and NMOS mirrors (XMP to XOP, XMN to XON) fold each pair drain current into the follower output of the same side. A rising input lowers the current that the mirror pulls from the output, so the follower current and its gate-source voltage rise and the gain exceeds 1 (G = 1 + k Gm / gm_follower, less the output conductance losses).

The degeneration is one fixed device (XDF, gate on VBD) and four trim devices (XD0 to XD3). A static inverter per trim pin pulls the gate of its device to VSS when the pin is high, so the gate drive of a trim device is the pair source voltage and never the supply. TRIM3 is the most significant bit.

The bias block mirrors the bench current into VBP, the gate of every amplifier current source (one unit is 10 uA). VBD comes from a replica loop whose top node copies the pair source. The loop sets VBD so that a copy of XDF drops the difference of the gate-source voltages of two pair-like devices (one four times wider) at 5 uA, which ties the fixed degeneration conductance to a pair transconductance. VCMI is a scaled copy of VDD less a follower gate-source voltage, decoupled by 1.45 pF of cap_cmim against the CR2 charge.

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

| Quantity | tt | slow | fast |
|---|---|---|---|
| Follower current (uA) | 122 | 108 | 135 |
| Fold output current (uA) | 142 | 121 | 160 |
| Pair current (uA) | 44 | 39 | 50 |
| VCMI (V) | 0.192 | 0.151 | 0.232 |
| VBD (V) | 0.090 | 0.072 | 0.106 |
| Output common mode (V) | 0.70 | 0.71 | 0.67 |
| Output conductance per side (mS) | 1.61 | 1.64 | 1.58 |
| Amplifier supply current (uA) | 617 | 535 | 689 |
| Bias power with the bench current (uW) | 46 | 36 | 58 |

At the typical corner the follower Cgs seen from the input is 45 fF (input to output) and the pair Cgs is 24 fF (input to pair source), both from the operating point at code 8.

## Headroom

The table gives, for every saturated device, the smallest drain-source voltage over a differential input of +-200 mV (100 mV per side, the outputs swing G times that), the model's saturation voltage and the margin between them. It was simulated on the core at trim code 8 with the input common mode at 0.16 V (slow), 0.20 V (tt) and 0.24 V (fast), the grid points nearest to VCMI. The fold diodes are listed for their drain voltage only, because a diode cannot leave saturation.

| Device | slow: V / Vdsat / margin | tt | fast |
|---|---|---|---|
| Follower source XSP/XSN | 0.22 / 0.13 / +0.09 | 0.36 / 0.15 / +0.21 | 0.52 / 0.18 / +0.34 |
| Follower XFP/XFN | 0.59 / 0.13 / +0.46 | 0.57 / 0.15 / +0.42 | 0.54 / 0.18 / +0.36 |
| Tail XTP/XTN | 0.35 / 0.13 / +0.22 | 0.50 / 0.15 / +0.35 | 0.66 / 0.18 / +0.49 |
| Pair XPP/XPN | 0.18 / 0.13 / +0.05 | 0.21 / 0.15 / +0.07 | 0.24 / 0.17 / +0.07 |
| Fold diode XMP/XMN | 0.35 | 0.29 | 0.22 |
| Fold output XOP/XON | 0.59 / 0.12 / +0.46 | 0.57 / 0.14 / +0.43 | 0.54 / 0.17 / +0.37 |

The pair sets the bottom of the VCMI window and the follower current source sets the top. With 0.1 V of margin on both, the window is:

| Corner | Lowest VCMI (pair) | Highest VCMI (follower source) | VCMI |
|---|---|---|---|
| slow | 0.22 V | 0.14 V | 0.151 V |
| tt | 0.24 V | 0.28 V | 0.192 V |
| fast | 0.28 V | above 0.34 V | 0.232 V |

The window does not close at the slow corner with 0.1 V on every device. It is 0.08 V short, and the pair is the device that loses margin at every corner, because the fold diode puts its drain 0.3 V to 0.35 V above VSS. VCMI sits low in the window to favour the follower source, whose margin sets the linearity. The PMOS followers are kept, because the NMOS mirror image brings back the follower body effect and moves the output away from the PMOS switch levels.

## Trim

G at zero input, from the linearity testbench:

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.2400 | 1.2649 | 1.2085 |
| 1 | 1.2508 | 1.2755 | 1.2189 |
| 2 | 1.2619 | 1.2869 | 1.2293 |
| 3 | 1.2722 | 1.2971 | 1.2393 |
| 4 | 1.2840 | 1.3095 | 1.2502 |
| 5 | 1.2939 | 1.3192 | 1.2597 |
| 6 | 1.3041 | 1.3296 | 1.2694 |
| 7 | 1.3135 | 1.3389 | 1.2786 |
| 8 | 1.3188 | 1.3447 | 1.2831 |
| 9 | 1.3279 | 1.3537 | 1.2920 |
| 10 | 1.3374 | 1.3633 | 1.3010 |
| 11 | 1.3462 | 1.3719 | 1.3096 |
| 12 | 1.3563 | 1.3824 | 1.3190 |
| 13 | 1.3647 | 1.3906 | 1.3273 |
| 14 | 1.3735 | 1.3994 | 1.3356 |
| 15 | 1.3816 | 1.4073 | 1.3436 |

G at code 8 moves +2.0 % at slow and -2.7 % at fast against tt. G rises with every code at every corner. The trim widths were fitted to the G(code) curve at tt. The curve compresses by about 20 % from code 0 to code 15, because the pair transconductance is only about five times the degeneration conductance, so no set of four widths gives equal steps.

## Results

| Figure | tt | slow | fast | Limit |
|---|---|---|---|---|
| deviation_pct (codes 0, 8, 15) | 4.47 | 7.57 | 2.50 | 2.0 |
| deviation at code 0, 8, 15 | 0.44, 2.28, 4.47 | 1.24, 4.88, 7.57 | 1.13, 0.87, 2.50 | |
| g_step_max_pct | 0.93 | 0.95 | 0.87 | 0.7 |
| Trim span against code 8 (%) | -5.97, +4.76 | -5.94, +4.66 | -5.81, +4.72 | -5, +5 |
| error_pct | 0.24 | 1.01 | 0.12 | 0.1 |
| Output step (mV) | 261 | 265 | 256 | |

The incremental gain is compressive at high codes. The pair current swings by about half of its bias at full input, because the fold signal current (G minus the output conductance loss, times gm_follower and the input) is about half of the fold bias within the current budget.

At the slow corner settling is limited by the CRf switch. The negative output falls to 0.58 V, where the PMOS of the switch reaches 2 kOhm, so CRf charges with a time constant near 2 ns.

## Testbenches

| Testbench | What it does | Figures |
|---|---|---|
| benches/linearity.sp | Core with its own bias, inputs at VCMI through 1 kOhm per side, 0.5 pF per output. A DC sweep of +-200 mV at codes 0, 8 and 15, and G at every code. | deviation_pct, g_code0 to g_code15, g_step_max_pct, g_span_low_pct, g_span_high_pct, gout_ms, supply and bias figures, follower_cgs_ff, pair_cgs_ff |
| benches/settle.sp | Core driving the CRf branch, the load branch (a copy of CR1) and 0.1 pF of wiring per side, clocked by the clock generator from a 100 MHz bench clock. The CR2 branches toggle on the inputs. A 200 mV step centred on the phase 1 edge, through 1 kOhm, meets CRf returning from X with -100 mV differential. | error_pct, output_step_mv |

The settling testbench takes the end of the phase where P1 starts to fall (95 % of VDD), before the switch edge kicks the output. It runs again with the clock held high from the middle of that phase, and compares against the output 40 ns later. Each testbench empties the plot list before every analysis, so a failed analysis cannot reuse old vectors.
