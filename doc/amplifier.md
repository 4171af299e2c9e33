# Amplifier, bias and core

## Design

The amplifier is the fully differential voltage combiner of the reference paper (Serra, Paulino and Goes, "A Switched-Capacitor Band-Pass Biquad Filter Using a Simple Quasi-unity Gain Amplifier", Section 5). Each side has a PMOS source follower (XFP, XFN) whose well is tied to the output, fed by a PMOS current source (XSP, XSN). A PMOS common-source pair (XPP, XPN) with its own tail source on each side takes the same inputs. Its sources are joined by triode PMOS degeneration, and NMOS mirrors (XMP to XOP, XMN to XON) fold each pair drain current into the follower output of the same side through a cascode (XCP, XCN). A rising input lowers the current that the fold pulls from the output, so the follower current and its gate-source voltage rise and the gain exceeds 1.

The degeneration is one fixed device (XDF, gate on VBD) and four binary trim devices (XD0 to XD3). A static inverter per trim pin pulls the gate of its device to VSS when the pin is high, so G rises with the code. TRIM3 is the most significant bit and the filter starts at code 4. The wells of the degeneration devices sit on T, the bias node that copies the pair source, so they do not move with the signal.

The bias mirrors the bench current into VBP, the gate of every PMOS current source, all built from one 5u/0.5u unit at 3.3 uA. VBD comes from a replica loop. T copies the pair source, XRR (a copy of XDF) drops the difference of the gate-source voltages of XRA and XRB (four times wider) at 5 uA, and the loop sets VBD through the follower XLF from its high-impedance node Z. This ties the fixed degeneration conductance to a weak-inversion gm. The replica sinks take their current from the source unit (XRS into XND), so a mismatch of the bench mirror moves the replica and the amplifier currents together. VCN, the cascode gate, is one XCP gate-source voltage above the fold diode voltage, from two stacked diodes at the densities of XOP and XCP. VCMI is 0.46 of the difference between VDD and the gate-source voltage of a follower replica, decoupled by 1.45 pF.

The core is the amplifier and the bias together. It is the block that is drawn (`layout/core.py`, 13,515 um2) and that every filter bench simulates extracted.

| Port | Block | Use |
|---|---|---|
| INP, INN | amp, core | inputs (node Y of the filter) |
| OUTP, OUTN | amp, core | outputs |
| TRIM0 to TRIM3 | amp, core | static trim code, high turns a device on |
| IBIAS | bias, core | 10 uA bench current, fed from VDD into the pin |
| VCMI | bias, core | input common mode, DC node loaded by CR2 |
| VBP, VBD, VCN, T | amp, bias | source gate, degeneration gate, cascode gate, degeneration wells |

## Operating point and headroom

All figures are from the extracted core at code 4, `signoff sim signoff/biquad.toml linearity --corner tt,slow,fast` on 2026-12-23.

| Quantity | tt | slow | fast |
|---|---|---|---|
| Core supply current with the bench current (uA) | 1039 | 901 | 1159 |
| VCMI (V) | 0.348 | 0.273 | 0.422 |
| VBD (V) | 0.231 | 0.174 | 0.292 |
| Output common mode (V) | 0.841 | 0.825 | 0.841 |
| Output swing at +-200 mV input (V) | 0.707 to 0.967 | 0.691 to 0.948 | 0.707 to 0.968 |
| Output conductance per side (mS) | 2.53 | 2.58 | 2.45 |
| Input capacitance per side, outputs at AC ground (fF) | 220 | 218 | 221 |
| Output-to-input capacitance per side (fF) | 101 | 100 | 102 |
| Smallest drain-source voltage of XSP over the sweep (V) | 0.233 | 0.132 | 0.352 |
| Smallest drain-source voltage of XTP (V) | 0.332 | 0.226 | 0.453 |
| Smallest drain-source voltage of the pair (V) | 0.352 | 0.278 | 0.417 |
| Highest fold diode voltage (V) | 0.378 | 0.439 | 0.313 |

The current sources run at 0.67 uA/um, so XSP stays saturated with 0.13 V at the top of the swing at slow. The follower runs at a gm/ID near 11 and the pair in weak inversion.

The gain's curvature is the balance of two terms. The follower's gate-source voltage grows faster than linearly with its current (expansive), and the pair in weak inversion compresses. The fold bias (14 tail units, ratio 14:3) against the follower current (118 source units) sets that balance, and one tail unit either way moves the deviation at slow by about 1 %.

## Trim

G at zero input, extracted core, same run as above:

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.2698 | 1.2597 | 1.2731 |
| 1 | 1.2777 | 1.2672 | 1.2811 |
| 2 | 1.2856 | 1.2746 | 1.2891 |
| 3 | 1.2934 | 1.2820 | 1.2970 |
| 4 | 1.3006 | 1.2886 | 1.3046 |
| 5 | 1.3082 | 1.2958 | 1.3123 |
| 6 | 1.3158 | 1.3030 | 1.3200 |
| 7 | 1.3233 | 1.3101 | 1.3276 |
| 8 | 1.3316 | 1.3185 | 1.3360 |
| 9 | 1.3389 | 1.3254 | 1.3435 |
| 10 | 1.3461 | 1.3323 | 1.3508 |
| 11 | 1.3533 | 1.3391 | 1.3580 |
| 12 | 1.3600 | 1.3453 | 1.3651 |
| 13 | 1.3671 | 1.3520 | 1.3722 |
| 14 | 1.3740 | 1.3586 | 1.3792 |
| 15 | 1.3810 | 1.3652 | 1.3862 |

The largest step is 0.63 % (tt), 0.64 % (slow) and 0.64 % (fast), and no step falls. Against code 4 the reach is -2.37 % to +6.18 % at tt, -2.24 % to +5.94 % at slow and -2.42 % to +6.25 % at fast.

### Budget

The reach around the default code must cover the spread of G over the specification's ranges plus three sigma of its mismatch, with no step above 0.7 % of G.

- Spread. G at code 4 spans -2.8 % (ss, 1.08 V, 85 C) to +0.4 % (ff, 1.32 V, 85 C, worst-case passives) of its typical value, a total of 3.2 %, or +-1.6 % about its centre (schematic gcodes runs over the three corners and five crossings, 2026-12-23, equal to the extracted core within 0.01 % at tt). Every miss of the earlier cuts was a fall in G, so the default code is 4, four steps above code 0 and eleven below code 15.
- Mismatch. A breakdown with mismatch on one group of devices at a time (32 samples each, tt) gives a sigma over mean of G of about 0.8 %, most of it the fold mirror. Three sigma is 2.4 %.
- Reach needed. Upward 2.8 + 2.4 = 5.2 %, downward 0.4 + 2.4 = 2.8 %.
- Reach available. Upward 5.1 % at ss, 1.08 V, 85 C and 5.9 % or more at the three corners. Downward 1.9 % at that crossing and 2.2 % to 2.4 % at the three corners.

The upward budget closes at the three corners and is 0.1 % short at the hottest low-supply crossing. The downward budget is short by about 0.5 %, so a sample more than about 2.7 sigma above the typical G at the corner with the highest G cannot be trimmed back. This is listed in `signoff/pending`.

The residual after trim has three parts. A 1 % change of G moves the model's bandwidth by 8.7 %, so half of the largest step (0.32 %) is 2.8 % of bandwidth. The map's own error, the model against the transistors at tt, was 2.2 % on the extracted core at code 4 after one calibration (511.2 kHz). At the three corners the steps differ from the typical ones by at most about 0.03 % of G per step, 0.5 % of bandwidth over the two steps that slow needed. Together these are 5.5 %, inside the 6 % window. When hot at low supply the steps are about 0.1 % of G smaller, and the budget does not close there. The eight samples at slow trimmed to 491.0 to 514.7 kHz (`make mismatch`, 2026-12-23).
