# Amplifier, bias and core

## Design

The amplifier is the fully differential voltage combiner of the reference paper (Serra, Paulino and Goes, "A Switched-Capacitor Band-Pass Biquad Filter Using a Simple Quasi-unity Gain Amplifier", Section 5). Each side has a PMOS source follower (XFP, XFN) whose well is tied to the output, fed by a PMOS current source (XSP, XSN). A PMOS common-source pair (XPP, XPN) with its own tail source on each side takes the same inputs. Its sources are joined by triode PMOS degeneration, and NMOS mirrors (XMP to XOP, XMN to XON) fold each pair drain current into the follower output of the same side through a cascode (XCP, XCN). A rising input lowers the current that the fold pulls from the output, so the follower current and its gate-source voltage rise and the gain exceeds 1.

The degeneration is one fixed device (XDF, gate on VBD) and four binary trim devices (XD0 to XD3). A static inverter per trim pin pulls the gate of its device to VSS when the pin is high, so G rises with the code. TRIM3 is the most significant bit and the filter starts at code 4. The wells of the degeneration devices sit on T, the bias node that copies the pair source, so they do not move with the signal.

The bias mirrors the bench current into VBP, the gate of the tail, replica and cascode-bias sources, all built from one 5u/0.5u unit at about 3.3 uA, and, through a second mirror of the bench current, into VBS, the gate of the follower sources, whose units of the same size run at twice that current so that they put half the capacitance on the outputs. The bench-current mirror is L = 4 um and large, and the two PMOS references (XPB and XPS) are six units each at twice the bench current, because the follower and tail currents do not share one reference and the mismatch of each reference reaches G. VBD comes from a replica loop. T copies the pair source, XRR (a copy of XDF) drops the difference of the gate-source voltages of XRA and XRB (four times wider) at 5 uA, and the loop sets VBD through the follower XLF from its high-impedance node Z. This ties the fixed degeneration conductance to a weak-inversion gm. The replica sinks take their current from the source unit (XRS into XND), so a mismatch of the bench mirror moves the replica and the tail currents together. VCN, the cascode gate, is one XCP gate-source voltage above the fold diode voltage, from two stacked diodes at the densities of XOP and XCP. VCMI is 0.42 of the difference between VDD and the gate-source voltage of a follower replica, decoupled by 1.45 pF.

The core is the amplifier and the bias together. It is the block that is drawn (`layout/core.py`, 167.3 um by 127.0 um, 21,247 um2) and that every filter bench simulates extracted.

| Port | Block | Use |
|---|---|---|
| INP, INN | amp, core | inputs (node Y of the filter) |
| OUTP, OUTN | amp, core | outputs |
| TRIM0 to TRIM3 | amp, core | static trim code, high turns a device on |
| IBIAS | bias, core | 10 uA bench current, fed from VDD into the pin |
| VCMI | bias, core | input common mode, DC node loaded by CR2 |
| VBP, VBS, VBD, VCN, T | amp, bias | source gate, follower-source gate, degeneration gate, cascode gate, degeneration wells |

## Operating point and headroom

All figures are from the extracted core at code 4, `signoff sim signoff/biquad.toml linearity --corner tt,slow,fast` on 2026-12-23, on the fourth cut.

| Quantity | tt | slow | fast |
|---|---|---|---|
| Core supply current with the bench current (uA) | 1015 | 926 | 1087 |
| VCMI (V) | 0.319 | 0.251 | 0.387 |
| VBD (V) | 0.213 | 0.155 | 0.273 |
| Output common mode (V) | 0.809 | 0.802 | 0.800 |
| Output swing at +-200 mV input (V) | 0.675 to 0.935 | 0.669 to 0.926 | 0.666 to 0.926 |
| Output conductance per side (mS) | 2.45 | 2.59 | 2.32 |
| Input capacitance per side, outputs at AC ground (fF) | 218 | 217 | 219 |
| Output-to-input capacitance per side (fF) | 101 | 100 | 102 |
| Smallest drain-source voltage of XSP over the sweep (V) | 0.265 | 0.154 | 0.394 |
| Smallest drain-source voltage of XTP (V) | 0.359 | 0.245 | 0.486 |
| Smallest drain-source voltage of the pair (V) | 0.328 | 0.258 | 0.390 |
| Highest fold diode voltage (V) | 0.375 | 0.439 | 0.306 |

The tail, replica and cascode-bias sources run at about 0.67 uA/um. The follower sources run at about 1.33 uA/um, which halves their drain and overlap capacitance on the outputs, and VCMI sits low enough that XSP keeps 0.154 V at the top of the swing at slow (0.132 V with the wider sources and VCMI at 0.46 of the supply span). The follower runs at a gm/ID near 11 and the pair in weak inversion.

The gain's curvature is the balance of two terms. The follower's gate-source voltage grows faster than linearly with its current (expansive), and the pair in weak inversion compresses. The fold bias (14 tail units, ratio 14:3) against the follower current (60 source units at twice the unit current) sets that balance, and one tail unit either way moves the deviation at slow by about 1 %.

## Trim

G at zero input, extracted core, same run as above:

| Code | tt | slow | fast |
|---|---|---|---|
| 0 | 1.2689 | 1.2600 | 1.2711 |
| 1 | 1.2766 | 1.2671 | 1.2791 |
| 2 | 1.2843 | 1.2742 | 1.2871 |
| 3 | 1.2919 | 1.2811 | 1.2950 |
| 4 | 1.2990 | 1.2875 | 1.3026 |
| 5 | 1.3064 | 1.2943 | 1.3103 |
| 6 | 1.3138 | 1.3012 | 1.3179 |
| 7 | 1.3211 | 1.3079 | 1.3255 |
| 8 | 1.3292 | 1.3159 | 1.3339 |
| 9 | 1.3364 | 1.3226 | 1.3413 |
| 10 | 1.3435 | 1.3291 | 1.3486 |
| 11 | 1.3505 | 1.3356 | 1.3559 |
| 12 | 1.3570 | 1.3415 | 1.3628 |
| 13 | 1.3639 | 1.3479 | 1.3699 |
| 14 | 1.3707 | 1.3543 | 1.3770 |
| 15 | 1.3775 | 1.3605 | 1.3839 |

The largest step is 0.61 % (tt), 0.62 % (slow) and 0.64 % (fast), and no step falls. Against code 4 the reach is -2.32 % to +6.05 % at tt, -2.13 % to +5.68 % at slow and -2.42 % to +6.25 % at fast.

### Budget

The reach around the default code must cover the spread of G over the specification's ranges plus three sigma of its mismatch, with no step above 0.7 % of G.

- Spread. G at code 4 spans -2.88 % (ss, 1.08 V, 85 C) to +0.40 % (ff, 1.32 V, 85 C, worst-case passives) of its typical value, a total of 3.3 %, or +-1.6 % about its centre (linearity bench on the extracted core at the three corners and in `make crossings`, 2026-12-23). Every miss of the earlier cuts was a fall in G, so the default code is 4, four steps above code 0 and eleven below code 15.
- Mismatch. A breakdown with mismatch on one group of devices at a time (32 samples each, tt, schematic) gives a sigma of G of 0.0152, 1.17 % of G: 0.0075 from the mirrors of the bench current and the two source references, which no longer move the follower and tail currents together, and 0.0132 from the rest, of which the fold mirror is the largest part (0.0072). Three sigma is 3.5 %.
- Reach needed. Upward 2.9 + 3.5 = 6.4 %, downward 0.4 + 3.5 = 3.9 %.
- Reach available. Upward 4.9 % at ss, 1.08 V, 85 C and 5.7 % or more at the three corners. Downward 1.8 % at that crossing, 2.5 % at ff, 1.32 V, 85 C with worst-case passives and 2.1 % to 2.4 % at the three corners.

The budget closes at the three corners for about 3 sigma upward (5.7 % reach at slow against 0.9 % + 3.5 %) but not downward: at fast, whose G is 0.3 % above typical, the reach of 2.4 % covers 1.8 sigma. At the crossings it covers about 1.7 sigma upward (ss, 1.08 V, 85 C) and 1.8 sigma downward (ff, 1.32 V, 85 C). The follower sources at twice the unit density closed the settling row and doubled the reference's share of the mismatch; a single reference for both densities was tried and dropped (`doc/design-notes.md`, fourth cut). This is listed in `signoff/pending`.

The published map (`model/trim_table.py`) is built by `scripts/trim_map.py` from the model and the typical corner file (`model/corner_tt.json`, written by `make corner` from the model bench at tt). The filter sees G where phase 1 ends, which the model bench measures at every code with the filter's load and clock: 1.3015 at code 4 at tt, 1.2904 at slow and 1.3043 at fast (model bench, 2026-12-23), 0.2 % above the static gain at tt. Its steps are uneven, 0.42 % to 0.69 % at tt and up to 0.73 % at fast, because the long trim devices are still settling at the end of the phase, and those of odd codes are larger.

The residual after trim has three parts.

| Part | Share of G | Share of bandwidth |
|---|---|---|
| Half of the largest step (0.73 % at fast) | 0.37 % | 3.2 % |
| The map's model error at tt (row `model_map_bandwidth`, at most 1.5 %) | | 0.21 % (`agreement` bench, 2026-12-23) |
| Steps at slow and fast against the typical ones, over codes 1 to 7 | up to 0.16 % | up to 1.4 % |
| Together | | 4.8 %, against the 6 % window |

A 1 % change of G moves the model's bandwidth by 8.7 % (codes 3 to 5 at tt). With the model's error at its limit of 1.5 % the parts add to 6.1 %, which is why the project holds the model to that row and not the specification's 3 %. When hot at low supply the steps are about 0.1 % of G smaller than typical, and the budget does not close there.
