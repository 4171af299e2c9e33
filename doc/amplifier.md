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

All figures are from the extracted core at code 4, the linearity bench of the sign-off run U of 2026-12-24 (README), on the fifth cut.

| Quantity | tt | slow | fast | slow_hot | fast_low |
|---|---|---|---|---|---|
| Core supply current with the bench current (uA) | 1046 | 955 | 1119 | 990 | 1058 |
| VCMI (V) | 0.319 | 0.251 | 0.387 | 0.269 | 0.295 |
| VBD (V) | 0.213 | 0.155 | 0.273 | 0.146 | 0.174 |
| Output common mode (V) | 0.809 | 0.802 | 0.800 | 0.775 | 0.704 |
| Output conductance per side (mS) | 2.45 | 2.59 | 2.32 | 2.14 | 2.25 |
| Input capacitance per side, outputs at AC ground (fF) | 218 | 217 | 219 | 211 | 220 |
| Output-to-input capacitance per side (fF) | 101 | 100 | 102 | 96 | 101 |
| Smallest drain-source voltage of XSP over the sweep (V) | 0.265 | 0.154 | 0.393 | 0.183 | 0.252 |
| Smallest drain-source voltage of XTP (V) | 0.359 | 0.245 | 0.487 | 0.290 | 0.358 |
| Smallest drain-source voltage of the pair (V) | 0.328 | 0.258 | 0.390 | 0.262 | 0.283 |
| Highest fold diode voltage (V) | 0.375 | 0.440 | 0.306 | 0.390 | 0.301 |
| Gain deviation, worst code (%) | 0.96 | 1.45 | 0.89 | 2.00 | 0.42 |

The tail, replica and cascode-bias sources run at about 0.67 uA/um. The follower sources run at about 1.33 uA/um, which halves their drain and overlap capacitance on the outputs, and VCMI sits low enough that XSP keeps 0.154 V at the top of the swing at slow and 0.183 V at slow_hot, where its saturation voltage is highest and the gain deviation reaches 2.002 % (listed). The row also fails at -20 C and 1.32 V at code 15 with fast and typical transistors, where the gain expands instead of compressing (listed; seen on the linearity bench run at those crossings outside the project's runs, so no figure is recorded). The follower runs at a gm/ID near 11 and the pair in weak inversion.

The gain's curvature is the balance of two terms. The follower's gate-source voltage grows faster than linearly with its current (expansive), and the pair in weak inversion compresses. The fold bias (14 tail units, ratio 14:3) against the follower current (60 source units at twice the unit current) sets that balance, and one tail unit either way moves the deviation at slow by about 1 %.

## Trim

G at zero input, extracted core, same run as above:

| Code | tt | slow | fast | slow_hot | fast_low |
|---|---|---|---|---|---|
| 0 | 1.2689 | 1.2600 | 1.2710 | 1.2390 | 1.2493 |
| 1 | 1.2773 | 1.2678 | 1.2798 | 1.2454 | 1.2565 |
| 2 | 1.2862 | 1.2759 | 1.2890 | 1.2521 | 1.2641 |
| 3 | 1.2944 | 1.2835 | 1.2976 | 1.2583 | 1.2711 |
| 4 | 1.3026 | 1.2909 | 1.3063 | 1.2646 | 1.2782 |
| 5 | 1.3107 | 1.2983 | 1.3147 | 1.2707 | 1.2851 |
| 6 | 1.3191 | 1.3062 | 1.3234 | 1.2772 | 1.2924 |
| 7 | 1.3270 | 1.3135 | 1.3316 | 1.2832 | 1.2992 |
| 8 | 1.3355 | 1.3219 | 1.3404 | 1.2913 | 1.3062 |
| 9 | 1.3433 | 1.3291 | 1.3484 | 1.2973 | 1.3129 |
| 10 | 1.3513 | 1.3366 | 1.3567 | 1.3035 | 1.3198 |
| 11 | 1.3589 | 1.3436 | 1.3645 | 1.3093 | 1.3263 |
| 12 | 1.3664 | 1.3504 | 1.3725 | 1.3151 | 1.3329 |
| 13 | 1.3738 | 1.3573 | 1.3801 | 1.3209 | 1.3393 |
| 14 | 1.3816 | 1.3645 | 1.3881 | 1.3269 | 1.3460 |
| 15 | 1.3888 | 1.3713 | 1.3956 | 1.3325 | 1.3523 |

The largest step is 0.69 % at tt and 0.72 % at fast, and no step falls. Against code 4 the reach is -2.59 % to +6.62 % at tt, -2.70 % to +6.83 % at fast and -2.02 % to +5.37 % at slow_hot, where G at code 4 lies 2.92 % below tt.

### Budget

A part trims into the window when the G that puts its bandwidth at 500 kHz (G*) lies between its G at code 0 and at code 15. The `margin` bench prints both margins, G*/G(0) - 1 and 1 - G*/G(15), from the block simulations of one corner and one mismatch sample, and the sign-off judges their mean less three sigma over 16 samples at tt, fast and slow_hot, where the nominal reach is smallest.

- Spread. G at code 4 spans -2.92 % (slow_hot) to +0.29 % (fast) of its typical value over the five corners.
- Mismatch. The sigma of the downward margin at tt was 0.93 % before the reference mirrors were doubled and is about 0.8 % now (16 samples), 0.51 % of the earlier figure from the mirrors of the bench current and the two PMOS references, 0.43 % from the followers, their sources and the fold, 0.23 % from the replica loop and 0.17 % from the pair and degeneration (breakdown in `doc/design-notes.md`, fifth cut).
- Reach. The trim devices are 12 % wider than in the fourth cut, and the nominal margins are 2.54 % downward at tt, 2.73 % at fast and 2.20 % upward at slow_hot (margin bench, run U).
- Result. Over 16 samples the mean less three sigma is -0.21 % downward at tt (listed), 0.25 % at fast, and 0.19 % upward at slow_hot (run U).

The published map (`model/trim_table.py`) is built by `scripts/trim_map.py` from the model and the corner files of the five corners (`model/corner_<name>.json`, written by `make corner` from the model bench at each corner). The trim steps differ between corners: at slow_hot G at code 12 over G at code 4 lies 0.8 % below the same ratio at tt, about 7 % of bandwidth, and at fast_low 0.6 %. A map built from tt alone therefore left three of eight slow_hot samples at 533.6 to 546.2 kHz after trim (first `make mismatch` of 2026-12-24, design notes, trim map over the corners). A measured bandwidth does not tell the corner, so each bandwidth takes the code whose worst model error is least over the corners that can give it with G within three sigma (0.82 % a sigma) of their own G at code 4. The filter sees G where phase 1 ends, which the model bench measures at every code with the filter's load and clock: 1.3045 at code 4 at tt, 1.2933 at slow, 1.3074 at fast, 1.2662 at slow_hot and 1.2780 at fast_low (model bench in the sign-off run U, 2026-12-24), 0.14 % above the static gain at tt. Its steps are uneven, 0.48 % to 0.78 % at tt and up to 0.81 % at fast, because the long trim devices are still settling at the end of the phase, and those of odd codes are larger. The wider trim devices took the largest step over the 0.7 % of the budget.

The residual after trim has these parts.

| Part | Share of G | Share of bandwidth |
|---|---|---|
| Half of the largest step (0.81 % at fast) | 0.41 % | 3.5 % |
| The map's compromise between corners that give the same bandwidth with different steps | | with half a step, the model's residual after trim lies within -5.2 % and +4.4 % over G within three sigma of each corner's own (`tests/test_trim_map.py`, residual at every corner) |
| The map's model error at tt (row `model_map_bandwidth`, at most 1.5 %) | | 0.25 % (`agreement` bench, run U); at slow_hot the transistors lay -0.1 % to +1.7 % off the model at codes 9 to 12 (first `make mismatch` of 2026-12-24) |
| Together | | up to 6.9 % at the ends of three sigma, against the 6 % window |

A 1 % change of G moves the model's bandwidth by about 8.7 %. The ends of three sigma are thin: the worst model residual, -5.2 % at slow with G 2.5 % low, and the model's error can add to more than the window, although at slow the transistors lay above the model, which pulls the other way. In run U every corner trimmed to 496.8 kHz to 514.9 kHz and the eight samples at tt to 492.2 kHz to 513.1 kHz, and the samples of `make mismatch` at the other four corners to 490.9 to 517.6 kHz.
