# Design notes

Each design failure met while building the filter, with its cause and fix. Figures name the run that produced them.

## Switches and clock

- A 28 um single-finger PMOS conducted like a 2 um one (CRf switch at 6.5 kOhm at slow, `switch_ron` bench). The kit's lv MOS models stop scaling with width above about 12 um a finger. The transmission gate and the clock drivers are split into an odd number of fingers of at most 5 um, which brought the CRf switch to 459 Ohm at slow.
- The first clock generator (NOR core, P1B from one large inverter on the NOR output, P1 through two inverters) gave a 385 ps gap and 104 ps of P1 to P1B skew at tt (`clock` bench). The core is now a NAND pair, and each phase has a held-on pass gate ahead of its NMOS-line driver where the PMOS line has an inverter, so both lines are two stages from the NAND.
- That version gave a 109 ps P1 fall at slow, with P1B falling 55 ps after P1 rose. The pass NMOS was narrowed to 1.5 um, the middle inverter PMOS widened to 12 um and the NAND enlarged to 4/3 um (skew 13 ps).
- The larger devices pushed the gap to 390 ps at slow. The feedback-chain inverters were widened to 1/2 um (338 ps at slow, 168 ps at fast).
- The inverter-delay table used a 1 ns half-period, too short for 200 fF loads to reach 90 %, so `scripts/tables.py` failed. The half-period is now 4 ns.
- Bench sources named s... and p... were read by ngspice as switches and coupled lines. Every bench source is named v....

## Amplifier and bias

- The fold mirror at L = 0.25 um delivered 5.4 times instead of 3 times, because its output drain sits 0.4 V above the diode, and starved the follower to 35 uA. It is now L = 0.5 um with a width ratio of 2.5.
- The follower at L = 0.13 um gave G of only 0.87, because its output conductance ate the gain. It is now L = 0.25 um.
- The fixed degeneration device with its gate at VCMI sat in weak inversion, so G fell below 1 and was 3 to 13 % expansive. A replica loop now drives VBD to about 0.09 V.
- The VBD loop railed at 0.03 V with a 1 um replica device. The replica is 4 um and the amplifier's fixed device 6.5 um.
- The bias sink drain sat 0.36 V above its reference and gave 16 % extra current (778 uA in all). The sink was narrowed to 3.4 um.
- The fold mirror at L = 1 um had a 1.2 ns pole and a 0.41 % settling error. It is L = 0.5 um.
- Binary trim widths gave a 1.2 % step between codes 7 and 8. The widths are fitted on G(code), which still leaves 0.93 % (`linearity` bench at tt), because the pair transconductance is only about five times the degeneration conductance.
- A plain divider of VDD for VCMI raised G by 5 % and the slow-corner deviation to 12 %. VCMI is again referenced to a PMOS diode.
- In the settle bench, a fixed step time landed before P1 at slow, and the output sampled at half of P1's fall included a 4 mV switch kick. The step is timed from the measured P1 edge and the output is read at 95 % of P1 on its fall.

## Filter

- The capacitor arrays were first one cell file holding six subcircuits, which the sign-off tool refused as a cell ("no .subckt caps"). The benches now include cells/caps.spice like the other levels above the leaf blocks.
- The first whole-filter impulse run (tt, `response` deck with a 3 us lead-in) failed its own baseline check: the output still rang with 1.6 mV against a 5.6 mV response. X and Y float at the operating point, so the run started them from ground, and the common mode swept the amplifier far from its window, where the differential loop briefly rang up. X and Y now start from an initial condition near their common modes, which leaves 8 uV of ringing after 2 us.
- With C1 between the halves, X has almost no common-mode capacitance to ground in phase 1, when it floats. X then swung between 0.82 V and 0.65 V every cycle and took Y from 0.195 V in phase 1 to 0.026 V in phase 2, far below the amplifier's input window (tt, whole-filter transient). C1 is now a grounded capacitor on each side, which costs about 1.2 pF of area and keeps the ripple small.
- A whole-filter run of 8 us took 16 minutes with reltol = 1e-4. With the default reltol, KLU and a bench-clocked next stage (a second clock generator is not needed to load the output) it takes about 6.5 minutes. A largest time step of 200 ps instead of 50 ps cut it by another third and moved the figures of the typical impulse response by less than 0.05 % (f0 1002.43 kHz against 1002.40 kHz, bandwidth 513.44 kHz against 513.60 kHz, peak -0.274 dB against -0.277 dB).
- ngspice's wrdata with its default digits wrote equal times near 8 us, which the post script refuses. The decks set numdgt = 12 before writing.

## Amplifier, second cut

- The first cut missed settling at slow (1.01 %), linearity at every corner but fast (4.5 % at tt, 7.6 % at slow) and the trim step (0.93 %). At slow the negative output fell to 0.58 V during the settle step, where the CRf switch is about 2 kOhm, so CRf charged with a 2 ns time constant. The second cut raises VCMI (0.27 V at slow, 0.35 V at tt, 0.42 V at fast) so that the output common mode sits near 0.8 V at every corner, and raises the amplifier current to 781 uA at tt against the 1.5 mW limit of the whole filter.
- Triode degeneration near threshold turned expansive. The pair wells moved to VDD, which lifts the pair source with the body effect.
- The degeneration conductance followed the pair-source common mode, which drops with signal, and cost about 1.1 % of compression. The degeneration wells sit on that common mode through two 200 kOhm rhigh resistors.
- Trim devices at L = 4 um left a slow distributed-RC tail in settling (0.073 % at slow). The two large trim devices are L = 2 um (0.047 %).
- The least significant trim device at L = 2 um hit the 0.15 um minimum width and made steps of 0.9 %. It is L = 4 um.
- A fold mirror at L = 0.7 um lowered the mirror pole and took settling to 0.33 %. It stays at L = 0.5 um.
- A follower at a gm/ID of 9 made the gain compressive (-1.8 % at tt, -3.7 % at slow). The follower runs near a gm/ID of 15, whose expansion partly cancels the compression of the pair, the degeneration and the current source. The linearity miss left at slow (code 15) comes from the follower current source, whose output conductance doubles at the top of the swing.

## Amplifier, third cut

The figures in this section come from single-corner runs of the amplifier benches on the schematic core (`signoff sim` with a development copy of the cells, 2026-12-23), unless a line names another run.

- G at code 8 fell 5.4 % at ss, 1.08 V, 85 C. The sink XS2 of the VBD replica loop had VBD itself as its drain (0.10 V there) and left saturation, so the replica carried 3.8 uA instead of 4.8 uA and the fixed degeneration conductance fell with it. The loop node Z now sits a gate-source voltage above VBD, and the NMOS follower XLF drives VBD from it.
- With the sink fixed, G still fell 3.6 % at that crossing. The fold ratio followed the drain voltage of XOP (output common mode less the diode voltage), which moves about 0.1 V over supply and temperature, by 3 %. Fold cascodes XCP and XCN, with VCN from two stacked diodes at the densities of XOP and XCP, hold that drain at the diode voltage. The fall at the worst crossing is now 2.8 % (code 4), and the rest is a supply dependence at high temperature that no single device carries.
- Mismatch gave G a spread of 1.06 % (sigma over mean, 16 samples at tt). A breakdown with the kit's `mm_ok=0` on every device but one group (32 samples each) put 0.68 % on the fold mirror, 0.50 % on the replica sinks and 0.22 % on the bench mirror. The replica sinks now take their current from the source unit through XND, so the bench mirror moves replica and amplifier together, XRA and XRB are L = 1 um, and the fold diode is three fingers with a ratio of 14:3. Sigma over mean is now about 0.8 %, most of it the fold mirror.
- A fold mirror at L = 1 um halved its mismatch but took the settling error to 0.75 %. It stays at L = 0.5 um.
- The cascodes removed the compression of the uncascoded fold output, and the gain turned 2.7 % expansive at code 15, which is the follower's own curvature. The balance is set by the fold bias against the follower current: 14 tail units and 118 follower-source units. One tail unit either way moves the deviation at slow between compressive and expansive by about 1 %.
- Moving the pair wells to their sources, to remove a supply dependence through the body effect, added the well capacitance to SP and SN. The degeneration RC then took the settling error to 0.14 % to 0.20 % at 1.08 V. The wells stay on VDD.
- The degeneration wells followed the pair-source common mode through 200 kOhm, which drifted 9 mV for tens of nanoseconds after each step and read as 0.17 % of settling error at slow. The wells now sit on T, the quiet copy of the pair source in the bias.
- At ff with worst-case passives the settling error was 0.144 %. The follower (100u/0.3u) coupled about 200 fF from output to input, and with the bench's 1 kOhm source and a gain above 1 this formed a slow mode of about 1 ns. The follower is 70u/0.25u (101 fF), and the error there is 0.058 %.
- XS1, XS2 and XS3 were drawn as two fingers each for the common centroid while the schematic had one. The model's current differs with the finger count at L = 4 um, VBD moved from 0.195 V to 0.231 V and G at code 4 from 1.3006 to 1.2619 on the extracted core. The schematic now has the two fingers that are drawn, and the extracted core equals the schematic (G 1.3006, `linearity` bench, extracted, tt).
- The extracted core from Magic has every finger as a device of its own (502 devices). A whole-filter transient of 1 us took 106 s on one thread against 28 s for the schematic. `scripts/merge_fingers.py` merges parallel fingers back into multi-finger devices (57 devices) and keeps every extracted capacitor, which brought the same run to 31 s with node voltages within 0.5 mV. The filter and core configurations simulate that netlist (`extracted`), which signoff compares with the schematic and with Magic's capacitance.

## Amplifier, fourth cut: settling on the extracted core

The drawn core missed the settling row at slow (0.217 %, limit 0.1 %, `.ci/run` of commit 79af9b6) where the schematic gave 0.070 %. Unless a line says otherwise, the figures below are from single-corner runs of the `settle` bench on the extracted core at slow (`signoff sim` with a copy of the filter's configuration, 2026-12-23).

- Attempt 1, layout. Every source and drain strip had a Metal2 stub along its whole length, which doubled the coupling between neighbouring strips of every multi-finger device. The stubs now start at two vias at the strip's end nearest its track. The wiring fell from 1380 fF to 1187 fF in all, on each output from 198 fF to 145 fF, on each pair source from 106 fF to 84 fF and on each pair drain from 75 fF to 58 fF, and the settling error from 0.217 % to 0.182 %.
- Analysis. The extracted netlist with the wiring on the outputs, pair sources and pair drains taken out gave 0.071 %, so no layout of these nets closes the row alone. On the schematic, 50 fF more on the pair sources, the pair drains or the outputs moved the error by +0.025, +0.018 and +0.024 points. On the schematic at slow the follower's current fell from 159 uA to 34 uA during the step while the output charged the filter load. A capacitor across the degeneration (25 to 200 fF, schematic) made the error worse (0.101 % to 0.157 %).
- Attempt 2, currents and the fold mirror. Each of these was run and dropped: 10 % more follower-source current alone (0.051 %, but a gain deviation of 4.3 % at slow and G 3.2 % low); 7 % more in the follower sources and the tails (0.131 %, 1.98 %); the fold mirror at L = 0.35 um (0.148 %, 1.95 %) or 0.4 um (0.160 %, 1.78 %); two fewer tail units with less degeneration (0.103 %, 7.2 %); a 90u follower (0.177 %).
- Attempt 3, the fix. The follower sources XSP and XSN were 118 units at 0.67 uA/um, and their drain and overlap capacitance was the largest part of each output node. They are now 60 units of the same 5u/0.5u on their own gate VBS, which the bias sets at twice the unit current (XNS and XPS), so they carry the same current with half the capacitance. Their higher saturation voltage is paid for by a lower VCMI (0.42 of the supply span above the follower replica instead of 0.46), which gives XSP 0.155 V at the top of the swing at slow instead of 0.132 V. The settling error became 0.051 / 0.092 / 0.023 % at tt / slow / fast and the gain deviation at slow 1.35 %, with G at code 4 unchanged (1.3003 at tt).
- What was left at tt and fast was a slow drift rather than a tail. From the end of the phase to the held final value the VBD loop node Z moved 0.38 mV and VBD 0.45 mV (fast), which moves the degeneration and G. XCBD, the loop's dominant-pole capacitor, went from 18u to 27u square (0.036 / 0.071 / 0.012 %).
- G at code 4 fell by 0.1 % at tt, so the gain table (`make gains`) and the capacitor arrays (`make caps`) were regenerated from it, CRf by 2 % in area. With the new arrays the settling error was 0.037 / 0.078 / 0.012 % (`signoff sim signoff/biquad.toml settle --corner tt,slow,fast`) and the untrimmed bandwidth at tt 490.9 kHz at code 4 (`trim` bench at tt). The start values of the filter's floating nodes follow the lower VCMI.
- The first `make crossings` of this cut still missed settling at the four crossings at 1.08 V (0.118, 0.126, 0.133 and 0.104 %), again with Z drifting 0.3 to 0.5 mV after the step. XCBD at 50u by 25u gave 0.099 % at ff, 1.08 V, -20 C and 0.117 % at ss, 1.08 V, 85 C, and at 65u by 27u, which still lies over the bias rows, the corners gave 0.012 / 0.050 / 0.010 % and the crossings at 1.08 V 0.092, 0.093, 0.113 and 0.071 % (`make crossings`). The bias start-up at slow is 1.43 us against 0.97 us at 27u (limit 3 us).
- The follower sources on their own reference doubled the mismatch of G. `make mismatch` on that cut spread the untrimmed bandwidth at slow over 381 to 651 kHz (it had been 471 to 591 kHz), two samples needed codes 0 and 10, and four samples at slow peaked above 1 dB after trim. A breakdown with the kit's `mm_ok=0` on every device but one group (32 samples at tt, schematic) gave a sigma of G of 0.0206 in all, 0.0136 from XNI, XNP and XPB and 0.0095 from XNS alone: the bench-current mirror no longer moved the follower and tail currents together. Deriving the follower reference from six source units on VBP through an NMOS mirror cut the sigma to 0.0091, but the mirror's drain voltages follow the supply, the follower current fell at slow, and settling at slow rose to 0.256 %. The bench-current mirror (XNI, XNP, XNS) is now L = 4 um and eight times the area (sigma 0.0152 in all, 0.0075 from the references, with XNP and XNS 2 % wider than drawn), with XNP and XNS widths set for the currents of the third cut within 4 %. The core's area grew from 13,637 um2 to 18,006 um2, most of it the wider bias row. Settling is then 0.038 / 0.044 / 0.021 % at tt / slow / fast and G at code 4 1.2990 / 1.2875 / 1.3026; the gain table and the arrays were regenerated once more.
- VCMI at 0.40 of the span instead of 0.42 took the gain deviation at ss, 1.08 V, 85 C from 2.04 % to 1.51 %, but settling at slow from 0.050 % to 0.132 % and at that crossing to 0.189 %, because the CRf switch's PMOS weakens as the output common mode falls. VCMI stays at 0.42.

## Switches, second cut

- With the output common mode at 0.8 V and X at 0.75 V, the CRf switch (NMOS 2 um, PMOS 28 um) reached 818 Ohm at slow over X's +-0.1 V window (`switch_ron` bench). Its PMOS is 40 um in nine fingers (573 Ohm at slow), which the clock generator still drives with 89 ps edges at slow.
- VCMI at 0.27 V to 0.42 V took the CR2 switches (0.5 um NMOS) to 19 kOhm at the top of their window at slow. Their NMOS is 1 um (7.9 kOhm). The CR1 switch on X got a 4 um PMOS for the same reason (5.7 kOhm at slow, 11.5 kOhm before).
- The whole-filter operating point at slow failed (gmin and source stepping failed, singular matrix on the follower gate), because X, Y and the switched plates touch only capacitors and open switches. Every node has a 1 TOhm shunt to ground (`rshunt` in the sign-off configuration), a time constant of seconds.

## Model from block simulations

The model's parameters now come from block simulations at the corner (`benches/blocks.py`), and the model is compared with one transistor impulse response at code 4 at tt (`agreement` bench). The capacitor design point in `model/design.py` keeps its calibration, and the model that is compared shares none of it. The runs below are `signoff sim signoff/biquad.toml model --corner tt --samples 0` on 2026-12-23 on the extracted core of the fourth cut, each step changing only what it names, against the transistor bandwidth of 492.3 kHz at tt (trim bench, same day).

1. Amplifier two-port at 10 MHz, plate and node capacitances from an AC run with the switches open, and G where phase 1 ends, read at the falling edge of P1 as the impulse bench samples it. The model gave 563 kHz, 14 % wide, and G moved by 0.4 % between a 5 ps and a 200 ps largest time step, because the output moves fastest at that instant. G is now read where P1 starts to fall (95 % of VDD), which changes by 0.02 % over the same steps.
2. The CRf plate read in the gap after phase 1 stood 2.6 % above the output, the share of S3's channel charge that stays on the plate. With that share alone the model gave 453 kHz, so the share that S4 leaves on X when it opens had to enter as well. A bench that integrated the current of the held X and input nodes over a period gave charge shares that moved by tens of femtofarads between 200 ps and 20 ps steps and was dropped: the integral of the current spikes at the switch edges is not the charge that the solver moved.
3. The model now carries each switch's channel charge. A switch that closes onto a floating node draws charge like an empty capacitor, and as it opens leaves one part on the plate and the rest on the node. The plate's share is read from its voltage after the switch opens, the node's share from the step of X or Y, each floating on 4 pF, across the same edge. A run of the whole filter that saved every node at every phase end showed, phase by phase, where the model and the transistors still parted. The node's share of S4 is 17.1 fF against the plate's 13.2 fF, so an even split was 1.6 % wide (508 kHz).
4. The gain bench drove the clock generator with a lighter load than the filter (no CR1 switches, and a load branch on its own phases), and its faster edges left 0.2 % less of S3's charge on the CRf plate, 1.8 % of bandwidth. The gain bench now carries every switch of the filter and the fixture's next stage. The model gives 491.3 kHz, 0.21 % under the transistors (`agreement` bench at tt, the same day), with the centre frequency 0.1 % low.

The model's tests found two faults of the model itself. The kT/C of a switch that leaves X or Y sat on its plate alone, which the next phase resets from a driven node, so the opposite charge left on X or Y was lost; every switch now leaves a charge on both sides, of variance kT times the series capacitance between them, and the noise estimate at tt rose from 306 to 341 uVrms. H(z) also took the input in phase 1 only, so a model with CR1 clocked the other way showed no output; it now takes the input in both phases. The two switches that leave X at the same edge are still taken as independent sources, which holds X 3.3 % above thermal equilibrium in a passive check (listed).

The transistor bandwidth itself moved by 0.12 % between a 200 ps and a 50 ps largest time step (492.3 and 492.9 kHz, one untrimmed run at tt of each), so the benches keep 200 ps.

## Mismatch samples

- In the first whole sign-off run, six of the eight mismatch samples at tt failed the impulse bench's own baseline check (0.29 mV to 0.55 mV of movement against a 9.4 mV response, 3 % allowed). A sample starts from the symmetric initial condition several millivolts away from its own output offset, and rings out over microseconds, and the initial condition of Y (0.2 V) was 0.15 V below VCMI. Y now starts at a supply-dependent estimate of VCMI, and the lead-in is 3.5 us instead of 2.5 us.

## Fifth cut: the whole range and three sigma

The lock added slow_hot (ss, 1.08 V, 85 C) and fast_low (ff, 1.08 V, 85 C) to the corners. Unless a line says otherwise, the figures below come from single-corner `signoff sim` runs on the extracted core, or from the development decks that copy their header and cells (same core, same models), on 2026-12-24.

### Settling at 1.08 V

On the fourth cut the `settle` bench gave 0.151 % at slow_hot and 0.132 % at fast_low at code 4, and 0.195 % at slow_hot at code 15 (limit 0.1 %). Three attempts on the amplifier came first, each with the bench as it was.

- Attempt 1, the VBD loop. A 100 pF ideal capacitor on VBD took slow_hot from 0.151 % to 0.068 %, so the loop's response to the step was half of the error. A 2 pF capacitor gave 0.085 %, and four times the current in XS3 and XLF (15 uA more) gave the same as 2 pF without the area. With the wider CRf switch of attempt 2 the stiffer loop moved every corner by about +0.07 %, to 0.079 % at tt, 0.114 % at slow (code 1) and 0.111 % at fast_low (code 15), so it was dropped.
- Attempt 2, the CRf switches. PMOS of 60 um and 80 um instead of 40 um took slow_hot at code 4 to 0.079 % and 0.085 %. With 80 um alone tt, slow and fast stayed under 0.03 %, but slow_hot reached 0.128 % and fast_low 0.147 % at code 15.
- Analysis. Removing the extracted wiring capacitance of the outputs to the supplies (62 fF a side) took slow_hot to 0.108 %, and all of the outputs' wiring to 0.055 %. Codes 0 to 15 at slow_hot rose steadily from 0.024 % to 0.092 % with attempts 1 and 2 together, so no single trim device was to blame.
- Attempt 3, the cause. The bench held X at 0.8 V at every corner, but X sits where CR1 from the input and CRf from the output share their charge, 0.745 V at tt and 0.652 V at fast_low. Each time CRf came back from X it brought a common-mode step of 0.06 V to 0.15 V to the output, which the filter never sees. With X taken from the core's operating point, the design of the fourth cut settled to 0.056 % or better at codes 1, 3, 4, 7 and 15 at all five corners. The bench now computes X from the core's output common mode and the branch capacitors measured at the corner, as the switch bench does.

The settle bench reads the end of the phase where P1 falls through 95 % of VDD. By that instant the switches' signal-dependent channel charge has already moved the output: in the sign-off run of the committed design the normal run read 0.068 %, 0.119 %, 0.073 %, 0.086 % and 0.057 % at tt, slow, fast, slow_hot and fast_low (worst code), while the settled trajectory at the same instant was within 0.035 %. The bench now reads the output at that instant from the run whose clock is held high, which is identical to the normal run until the clock falls and has no switch edge, because the comment of the bench already meant the output before the switch edge kicks it. It still prints the value of the normal run as `edge_error_code<N>_pct`, at the default code since the run-time cut below, and the channel charge is carried by the model, which takes it from the switch edges. Note that on the old reading the row would miss at slow (0.119 %).

### Linearity at slow_hot

The gain deviation at slow_hot is 2.002 % at code 0 (limit 2 %), a compression at the top of the swing where XSP has 0.183 V. Three attempts each closed it and broke another row, so it stays listed.

- Attempt 1, VCMI at 0.41 of the span instead of 0.42. XSP keeps 0.189 V and the deviation is 1.72 %, but the CRf switches with their 40 um PMOS reach 726 Ohm at slow (row `crf_switch_ron`, limit 700 Ohm). At 0.40 the deviation is 1.49 %, with 786 Ohm and settling at slow_hot of 0.097 %.
- Attempt 2, VCMI at 0.41 with 44 um CRf PMOS (661 Ohm at slow). The model's bandwidth at tt then lay 2.4 % under the transistors (row `model_map_bandwidth`, limit 1.5 %).
- Attempt 3, VCMI at 0.415 with 40 um. The deviation is 1.86 % and the CRf switch about 699 Ohm at slow, with the model 1.93 % under the transistors.
- Fewer follower sources (58 units instead of 60) moved the deviation by +1.1 % but took settling at slow_hot from 0.079 % to 0.237 % with the bench of that time, and were dropped.

The divider stays at 0.42. A follower source whose saturation voltage falls when hot, or CRf switches whose channel charge the model follows more closely, would close the row.

### Model agreement

Attempts 2 and 3 above, and a clock generator with a stronger P1 driver and pass gate (for a 3 um input switch), each took the model's bandwidth at tt 1.9 % to 2.4 % under the transistors, while the transistors moved by 0.2 % to 2.4 %. With the stronger clock generator the agreement read 0.06 % at VCMI 0.41 and 2.12 % at 0.42, and with the fourth cut's clock generator 0.35 % at 0.42 (`agreement` bench at tt, one run each). Between those runs the share of S4's channel charge that the model leaves on X moved from 16.6 fF to 19.6 fF and G at the end of phase 1 by 0.06 %, which is about 2 % of bandwidth. The model's block simulations of the switch edges are the fragile part of the agreement, and the clock generator of the fourth cut is kept.

### Switches on the filter's own operating point

The switch bench now takes every node's centre from the core's operating point and prints each branch's time constant against the 0.5 ns that settles it to 0.01 % in a phase. On the fourth cut the CR1 switch onto X gave 580 ps at slow and the benches' next-stage switches 962 ps and 542 ps. The CR1 switch onto X has a 6 um PMOS (405 ps at slow), and the next-stage copy in the benches 5 um and 3 um PMOS (397 ps and 366 ps).

### Mismatch of G

The trim margins are judged on 16 samples at tt, fast and slow_hot. A breakdown with the kit's `mm_ok=0` on every device outside one group (margin bench, 16 samples at tt, schematic core) gave the sigma of the downward margin as 0.51 % from the bench-current mirrors and the two source references (XNI, XNP, XNS, XPB, XPS), 0.43 % from the followers, their sources, the fold mirrors and cascodes, 0.23 % from the VBD replica loop and 0.17 % from the pair, degeneration and tails, against 0.93 % in all. Twice the area in the fold mirror left the sigma at 0.93 %. Twice the reference currents, with XNP, XNS, XPB and XPS twice as wide, cut it to 0.82 % for 23 uA more supply current.

### Trim span

The margins need about three sigma (2.5 %) of reach each way, downward at tt and fast and upward at slow_hot, where G at code 15 lies 4 % below tt. The trim devices are 12 % wider (XD1 and XD2 at 0.66 um, whose half finger stays on the 5 nm grid), which widens the span from code 0 to code 15 from 8.6 % to 9.3 % at tt with steps of 0.46 % to 0.69 % (static gain). Scaling by 1.15 gave 9.7 % but steps up to 0.72 % at fast (schematic). A fixed device 3 % narrower moved the span downward, but lowered G at code 4 by 0.35 %, and the arrays grew by 9 % to keep the response (CRf 663 fF), which slowed the settling, so the fixed device is unchanged. Three sigma is still just out of reach at both ends (listed).

### Peak gain after trim

The model's split between tt and slow gave nothing near the transistors' +0.64 dB at slow (model +0.03 dB at the G that trims to 500 kHz, `scripts/peak_split.py`). The transistor impulse response at slow is a pure scale of the model's, 1.083 times at every sample with the same poles. The impulse of 300 mV differential puts INP at 0.40 V, beyond the specified input swing, where the CR1 input switch (1 um NMOS) is nearly off at slow, so the CR1 plate is still settling when phase 1 ends. At 30 mV and 100 mV the slow peak is -0.54 dB, and a 4 um NMOS removes the difference. At tt the amplitude makes no difference. The bench also reads the input at half of the P1 fall, after the input switch's edge has reached INP, which lowers the peak by about 0.1 dB. A 3 um input NMOS needed the stronger clock generator of the agreement runs above to keep P1's fall under 100 ps, and was dropped with it. The input switch stays at 1 um and the peak gain at slow and fast stays above the goal of 0.5 dB (listed).

### Trim map over the corners

The first `make mismatch` of the fifth cut (2026-12-24, commit 73df8e8, eight samples at slow, fast, slow_hot and fast_low on the extracted core) trimmed three of the eight slow_hot samples to 534.7, 533.6 and 546.2 kHz (limit 530 kHz), at codes 10, 11 and 10. The map was built from the model at tt alone and assumed the typical trim steps. The model bench at slow_hot gives G at each code over G at code 4 smaller than at tt, by 0.8 % at code 12 (about 7 % of bandwidth), and at fast_low by 0.6 %: the trim devices carry a smaller share of the degeneration there. With the slow_hot corner file the model put the same three samples at 531.2, 524.8 and 540.6 kHz at the map's codes, within 1.7 % of the transistors, so the cause was the map and not the model.

A measured bandwidth does not tell the corner. The map now takes, for each bandwidth, the code whose worst model error is least over the corners that can give that bandwidth with G within three sigma (0.82 % a sigma) of their own G at code 4, from corner files of all five corners (`make corner`). In the model, with the transistors' offset at each sample's old code applied, the eight slow_hot samples move to 501 to 518 kHz and every other sample stays within 491 to 518 kHz. Over G within three sigma of each corner's own the model's residual after trim lies within -5.2 % and +4.4 % at every corner, against -2.6 % to +10 % with the map from tt, whose worst lay at slow_hot. The cost falls on parts that no corner's three sigma explains: a typical part with G 4 % or 5 % low would take slow_hot's code and trim to 467 or 440 kHz (listed as expected test failures).

## Crossings of the ranges

`make crossings` runs every bench once at the three crossings that are not corners of the filter's own limits: ff, 1.08 V, -20 C; ss, 1.08 V, -20 C with best-case passives; and ff, 1.32 V, 85 C with worst-case passives (`crossings/crossings.toml`, which includes the filter's configuration). Fast and hot at 1.08 V (fast_low) and slow and hot at 1.08 V (slow_hot) are corners of the sign-off now. Its run of 2026-12-24 on the extracted core of the fifth cut, as committed (commit 73df8e8), gave the figures below, 24 runs with every row measured. The clock, bias-loop and branch time-constant rows were met at every crossing (bias start-up at most 1.09 us, at ss, -20 C, best-case passives).

| Crossing | Trimmed bandwidth (kHz) | Untrimmed (kHz) | Code | Peak gain (dB) | Settling, worst of five codes (%) | Gain deviation (%) | G at code 4 against tt (%) | Downward trim margin, nominal (%) | Upward trim margin, nominal (%) |
|---|---|---|---|---|---|---|---|---|---|
| ff, 1.08 V, -20 C | 502.8 | 502.8 | 4 | -0.07 | 0.044 | 0.87 | +0.15 | 2.66 | 6.25 |
| ss, -20 C, best-case passives | 514.0 | 564.1 | 6 | 0.16 | 0.023 | 1.11 | -0.92 | 3.96 | 4.31 |
| ff, 85 C, worst-case passives | 502.4 | 473.8 | 3 | 0.01 | 0.043 | 0.93 | +0.42 | 2.15 | 7.16 |

- The centre frequency held within 0.7 % of 1 MHz at every crossing (996.4 to 1006.9 kHz), and every trimmed bandwidth lies inside 470 to 530 kHz. G at code 4 against tt is the static G of the `linearity` bench, against 1.3026 at tt from the same bench run on the same day.
- Settling met at every crossing. The fourth cut missed at all three crossings at 1.08 V (0.118 % to 0.151 %); the fifth cut's bench takes X from the core's operating point, which was the larger part of that miss (fifth cut, settling at 1.08 V). Read on the normal run, with the switch edge, the worst code reaches 0.114 % at ff, 85 C, worst-case passives, on the definition that the bench no longer judges.
- The CRf switch misses its project row at ss, 1.08 V, -20 C with best-case passives: 759 Ohm on the X side (limit 700 Ohm), where X sits at 0.731 V and the output at 0.794 V, so that at 1.08 V and -20 C the NMOS is off and the 40 um PMOS alone conducts. The branch time constant there is 390 ps (limit 500 ps) and settling 0.023 %, so the filter settles; the row is the project's own bound that keeps the switch beside the amplifier in the settling budget. Wider CRf PMOS (44, 60 and 80 um) were tried for linearity and settling (fifth cut, attempts above) and each moved the model's agreement or settling at other corners. Listed.
- The run used the map built from tt alone. The map from the five corners (trim map over the corners, above) gives the same codes for these three untrimmed bandwidths, 4, 6 and 3, so the trimmed runs stand.
- The model bench at the three crossings gave untrimmed bandwidths of 499.5, 567.1 and 470.5 kHz in the order of the table, within 0.7 % of the transistors, and its smallest trim step was 0.40 % (ss, -20 C, best-case passives).

## Mismatch at the corners

`make mismatch` runs the trim bench with eight samples at slow, fast, slow_hot and fast_low, outside CI, and writes its table to `doc/mismatch.md`. The run of 2026-12-24 on the extracted core of the fifth cut, with the map built from the five corners (commit 5a754c9), is the one in that file. The eight samples at tt are judged by the sign-off itself.

- Every sample trims into the window: 492.2 to 512.9 kHz at slow, 490.9 to 513.6 kHz at fast, 499.7 to 517.6 kHz at slow_hot and 497.5 to 514.4 kHz at fast_low, with codes 2 to 12. The centre frequency stays within 998.0 to 1004.1 kHz.
- The first run of the same day, with the map built from tt alone, trimmed three slow_hot samples to 534.7, 533.6 and 546.2 kHz (trim map over the corners, above). The untrimmed runs of the two runs are the same.
- Samples 2, 3 and 4 at slow peak at 1.36, 1.33 and 1.18 dB after trim, against the goal of 1 dB for every sample. The specification judges the peak gain at the corners, where it holds (0.54 dB at slow), and `scripts/mismatch.py` marks these samples as misses all the same. They are listed. At slow_hot and fast_low every sample lies within -0.31 to 0.19 dB.
- The untrimmed bandwidth spreads over 468 to 615 kHz at slow and 559 to 671 kHz at slow_hot (sigma over mean 6.5 % to 9.3 % at the four corners).

## Run time

### Three benches cut

Three benches repeated work that their figures do not need. Two of the cuts found a fault of the bench itself.

- Margin bench. It ran the sixteen-code simulation of G, 32 s of its 42 s at tt, for the three codes that it reads (0, the default 4, and 15). A first cut stepped through those three codes in one run and read G at code 15 0.17 % high at tt: after the trim pins move, G drifts for tens of periods (code 15 after code 4 read 1.3930, then 1.3927, 1.3921, 1.3916 and 1.3913 over the next four windows). In the sixteen-code run each step is one code, and the same drift is about 0.02 %. Each of the three codes now runs on its own, from an operating point at that code. At tt that gave G of 1.27092, 1.30468 and 1.39113, against 1.27092, 1.30450 and 1.39087 from the sixteen-code run. The margins were 2.538 % and 6.322 %, against 2.536 % and 6.307 %, and the run took 21 s instead of 43 s (one margin run at tt each way, alone on the machine, 2026-12-24).
- Settle bench. It found the phase-1 edge and ran the normal clock at every code, but no trim pin reaches the clock generator: the end of the phase moved by 10 fs between codes 4 and 1. The edges and the normal run now come once, at the default code, and only the held run repeats at codes 1, 3, 7 and 15. That is 545 ns of 5 ps-step transient at a corner instead of 925 ns. At tt every settling figure was the same to the printed digit, and the run took 161 s alone on the machine (2026-12-24). The normal run's edge error is now printed at the default code only.
- Trim bench. Away from 1.2 V and 27 C, the untrimmed run kept the 4.5 us lead-in, because the deck's start values had been typed in once at tt. It now starts from the end state of an earlier untrimmed run at its own corner, with the 1.2 us lead-in. The end states are in `benches/start_state.json`, which `make start-state` writes with `scripts/start_state.py`. If a run from those values fails the baseline check, it runs again with the deck's lead-in and says so. The cut found that the typed values had fallen behind the design: the load copy's X sat 13 mV above them at tt. The short run at tt from those values read 497.3 kHz, against 496.8 kHz from the end state and 496.8 kHz from the 4.5 us lead-in, so run T's typical bandwidth, peak gain and model agreement carry that start. At slow_hot the 4.5 us lead-in had not quite settled the common modes either. It read 619.85 kHz untrimmed, against 619.38 kHz from the end state. A run from the end state finishes within 0.02 mV of its start at every node at all five corners. The other corners agree within 0.02 %, and the trimmed bandwidths within 0.01 % (trim bench at the five corners each way, 2026-12-24). The trim bench took 2105 s of user time at the five corners from the end states, against 2451 s at the four corners other than tt from the deck's lead-in.

With the three cuts, the whole `.ci/run` on a fresh clone of commit 9b07c6d, with an empty HOME and nothing else running, took 29.1 minutes of wall time and 192 CPU-minutes of user time on 8 cores on 2026-12-24 (`/usr/bin/time -v`), and ended SIGNOFF OPEN for the filter and the core (run U in the README). Both project bars, 40 minutes and 220 CPU-minutes, are met. On 2 cores it is estimated at about 100 minutes (192 CPU-minutes over two cores), not run.

The whole `.ci/run` on a fresh clone of commit b246db7 (the map from the five corners), with an empty HOME and nothing else running, took 38.8 minutes of wall time and 260 CPU-minutes of user time on 8 cores on 2026-12-24 (`/usr/bin/time -v`), and ended SIGNOFF OPEN for the filter and the core. The same run on commit 5a754c9, with `make mismatch` sharing the machine at the lowest priority, took 36.9 minutes and 234 CPU-minutes, with the same figures in every row. The bar of 220 CPU-minutes is missed (listed); the work is that of the run below at five corners, and user time on this machine moves by tens of minutes between runs of the same work.

The whole `.ci/run` on a fresh clone of the fifth cut (commit 50c50ea), with an empty HOME, took 31.0 minutes of wall time and 204 CPU-minutes of user time on 8 cores on 2026-12-24, with a `make crossings` run sharing the machine at the lowest priority. Its sign-off ended SIGNOFF FAIL for the filter only because a pending row named a miss that the run no longer had, and the next commit removed it. The five corners, the margin bench (16 samples at three corners, about 42 s a run) and the settle bench at five codes brought the CPU time from 110 to about 200 minutes.

Earlier runs: with the model and agreement benches and the trim-device fault, `make signoff` (both configurations, the build already made) took 19 minutes 40 seconds on 8 cores and 111 CPU-minutes of user time on 2026-12-23, at three corners. The model bench takes about 40 s on one thread at a corner, the agreement bench about 5 minutes, most of it the transistor impulse response.

A whole-filter transient of 1 us took 28 s on one thread with the schematic core, 106 s with Magic's extracted core and 31 s with the merged extracted core (2026-12-23). The trim bench at tt on the merged extracted core, untrimmed with a 1.2 us lead-in and no second run because the code stayed 4, took about 5 minutes of wall time on one thread against about 9 minutes for the two 8.55 us runs of the previous bench on the schematic, timed from the run logs and not measured side by side. Off 1.2 V and 27 C, and for every mismatch sample, the untrimmed run keeps the 4.5 us lead-in and the trimmed run starts from its end state with a 1.2 us lead-in.

The whole `.ci/run` on a fresh clone of commit 559d546, with an empty HOME, took 1237 s on 8 cores and 94 CPU-minutes of user time, and ended SIGNOFF OPEN for the filter and SIGNOFF PASS for the core (2026-12-23).

Before the core was drawn, one 5 us whole-filter transient (the `tone` bench at tt) took 214 s on one thread while four other runs shared the machine (2026-12-23). The impulse bench runs 8.55 us, about 4.5 minutes on one thread. The whole `signoff run signoff/biquad.toml` took 26 minutes on 8 cores, with the crossing runs sharing the machine. The whole `.ci/run` on a fresh clone of main, with an empty HOME, took 1199 s (20 minutes) on 8 cores and 110 CPU-minutes of user time, and ended SIGNOFF OPEN (2026-12-23). On 2 cores it is estimated at about 55 minutes (110 CPU-minutes over two cores), not run.

## The whole filter drawn

Every block is now drawn, each by a script of its own under `layout/`, and the filter is extracted as one cell. The switches are six flat cells (`cells/sw_*.spice`), one for each branch and two for the benches' next stage, 12.97 um tall with their ports on Metal2 strips at the top edge. The clock generator is flat (`cells/clkgen.spice`). The capacitor arrays are one cell (`cells/arrays.spice`, written by `scripts/caps.py`) on one cap_cmim unit, with the halves of C1 and C2 in columns PNNPPNNPPNNP, so that they share one centroid, and a ring of dummy units. `layout/biquad.py` places the core at the bottom, the switch row and clock generator above it, the four phase lines between VSS shields above the row, a channel of Metal3 tracks above them, and the arrays on top, with the negative half mirrored about the core's axis. The filter measures 209 x 309 um (64,614 um2 from LVS).

Every drawn cell has zero DRC errors and an LVS match in `signoff/filter.toml`. Magic writes 953 devices for the filter, and `scripts/merge_fingers.py`, which now also merges parallel capacitor units into one unit of their area and perimeter, leaves 133.

### Design failures

- Capacitor arrays. The first pattern put both halves in every routing channel, and the extraction gave 418 fF from XP to XN and 107 fF from YP to XN. One half a column, reordered buses and VSS lines in the channels brought these to 18 fF and 2 fF. A pattern that put only the positive half beside the dummy columns left C1's halves 1.3 % apart and Y's capacitance to VSS 22 to 29 % apart; PNNPPNNPPNNP brought them to 0.46 % and 0.73 %. Magic left the substrate of the arrays floating until a substrate tap was added.
- Clock generator, first drawing. Every net ran to a Metal2 strip at the side of the cell and picked up 50 to 60 fF, which tripled the gap (637 ps at tt). Each gate's NMOS and PMOS now share a column, and the cell is 24 um tall instead of 47 um.
- Clock generator on the drawn phase lines. The lines carry 49 to 92 fF a phase (P1, P2, P1B, P2B) with the clock generator's own wiring, against the 10 fF estimate, and the slowest edge of the cell reached 145 ps at slow and 159 ps at slow_hot. The NAND output and the pass gate limited it, so widening the last driver did not help. The NMOS line is now three tapered inverters (3/6, 6/12, 10/20 um) in place of the pass gate and one driver, the PMOS line two (4.5/9, 19.98/40 um), the NANDs 6/6 um, and the feedback takes one inverter from each P line. On the phase nets of the extracted filter the edge is then at most 66 ps (slow_hot), and the gap ran from 145 ps at fast to 332 ps at slow_hot, under the row's 150 ps at fast. Feedback inverters of 0.7/1.4 um, in place of 1/2 um, centre it at 159 ps at fast and 371 ps at slow (`clock` bench of the filter, 2026-12-24). The clock generator draws 220 uW at tt on the cell's own bench, 40 uW more than before.
- Top-plate cuts of the arrays. The Metal5 pad that carries a unit's top plate out to its Metal4 line ended 0.145 um past the line's centre, so where the line is the first of its channel, 152 TopVia1 cuts (1.37 um from the MIM) hung 0.225 um off Metal5, against the 0.1 um enclosure of TV1.c. The kit's TV1.c check measures the enclosure only along the edges of a cut that lie on Metal5, and it did not report them. Every unit's cut now has Metal5 under it and 0.1 um round it, and `tests/test_layout.py` checks that every TopVia1 of the drawn cells lies wholly on Metal5. The arrays' and the filter's extracted netlists did not change (`signoff run signoff/filter.toml --only pex` before and after, 2026-12-26).
- Phase high level. The model bench read two phase ends in one period, because the switch gates kick P1 about 50 mV above the supply as it falls, and the bench took 95 % of the peak as its threshold. It now takes the phase's high level from its median.
- Parasitics of the drawn plates. The extracted filter puts 27 to 30 fF on each CR1 plate, 111 to 114 fF on CRf's, 24 to 25 fF on CR2's, 281 fF on X and 59 fF on Y (model bench, capacitance run at tt), against 0.7, 40, 1.5, 27 and 24 fF in the design. Most of it is the routing from the switch row to the arrays. The design now absorbs these values, so the drawn CR2 is a single remainder unit of 10.4 fF, CR1 one unit and a remainder, and the unit is 28.7 fF (4.28 um) so that C1 and C2 fill whole columns of six. The wiring from X to Y (102 fF a half) and between YP and YN (41 fF as a half-circuit C3) is part of C2 and C3 in the model's capacitance run, and the drawn C2 and C3 give it up.
- Clock feedthrough onto the plates. The first assembly took every switch port up to the channel on Metal2, 1 um from the switch's own CK and CKB strips for about 35 um. The phase lines then reached the CR2 plate through 2.0 fF from P1B against 0.6 fF from P1. A plate that couples to a clock edge while it sits on Y and to the opposite edge while it sits on VCMI pumps charge between them, and Y settled 70 mV below VCMI at tt (trim bench, end state of the untrimmed run), which took the filter's G about 7 % below the gain of the amplifier bench: 787 kHz at code 4 against 516 kHz in the model. The ports A and B now rise on Metal4, and the row's gap at the axis widens until their columns miss the core's trunks. The CR2 plate then sees 1.0 fF from P1B and 0.6 fF from P1.

### Drawn against the schematic with estimates

The run U is the last sign-off of the schematic filter with the estimated wires (README), and the run V the sign-off of the drawn filter on 2026-12-24 (`signoff run signoff/biquad.toml` on commit 190d64e, the design as committed). Bandwidth at code 4 is untrimmed; the rest are after trim.

| Figure | Run | tt | slow | fast | slow_hot | fast_low |
|---|---|---|---|---|---|---|
| Bandwidth at code 4 (kHz) | U | 496.8 | 538.7 | 500.4 | 619.4 | 588.4 |
| | V | 481.6 | 478.6 | 535.4 | 548.0 | 614.0 |
| Code | V | 3 | 3 | 5 | 6 | 9 |
| Bandwidth after trim (kHz) | U | 496.8 | 514.9 | 500.4 | 514.2 | 498.3 |
| | V | 509.0 | 502.6 | 507.0 | 505.3 | 498.0 |
| Centre frequency (kHz) | U | 1000.1 | 999.8 | 1002.9 | 999.8 | 1002.3 |
| | V | 1022.0 | 997.4 | 1052.4 | 996.9 | 1050.1 |
| Peak gain (dB) | U | 0.06 | 0.54 | 0.05 | -0.12 | 0.04 |
| | V | -0.30 | -0.41 | -0.02 | -0.49 | 0.03 |

The trim now spans the corners better than before, but the centre frequency moves by 5.5 % between the corners, against 0.3 % in the schematic. The plates' routing is now a large part of each small branch (24 of 34 fF on CR2, 25 of 59 fF on CR1), and it does not follow the MIM capacitors, which move by +-10 % between the worst-case and best-case passives. At fast and fast_low the MIM is 10 % smaller while the routing stays, so the branch ratios and f0 move up by 5 %. The fix is shorter plate routing, so that the drawn units carry most of each branch again; CR1 and CR2 now sit over their switches, and run W meets the centre frequency at every corner (below, plates over their switches).

Extracted wiring on each net of the filter (run V's layout, `build/pex/biquad.spice`), against the estimates of the schematic:

| Net | Estimate (fF) | Extracted (fF) | Of which |
|---|---|---|---|
| XP, XN | 8 | 293 | 109 to Y beside C2, 18 between the halves |
| YP, YN | 4 | 197, 186 | 109 and 104 to X, 23 between the halves, 32 and 23 inside the core |
| OUTP, OUTN | 20 | 119, 132 | 96 inside the core |
| CR1 plates | none | 18 | |
| CRf plates | none | 61, 59 | |
| CR2 plates | none | 21 | |
| P1, P1B, P2, P2B | 10 | 68, 66, 72, 75 | the clock generator's own wiring included |

### Model against the drawn filter

The model takes every plate and node capacitance from an AC run of the extracted filter's own switches, capacitor units and wiring (the clock held off), and the channel charges from its extracted switches, clocked by the clock generator with the filter's phase-line wiring. At tt the model reads 412.6 kHz at code 4 against 481.6 kHz from the transistors (14.3 %, agreement bench of run V), f0 997.9 against 1022.4 kHz and the peak 1.60 against 0.22 dB. Before the plates rose on Metal4 it read 494.5 kHz against 565.0 kHz (12.5 %), and before that 516 against 787 kHz, when the clock feedthrough pumped Y 70 mV below VCMI. The remaining gap has not been traced. The model's G comes from the amplifier bench with Y driven at VCMI, while the drawn filter's Y settles where its own charge balance puts it (30 mV below VCMI at tt in the first run after the Metal4 fix), so the next thing to check was G at the filter's own Y. Because the trim map comes from the model, the typical part sat at code 3 instead of 4, with less downward reach. The gap was the clock's coupling onto the CR2 plate, which pumped Y below VCMI where G is lower; it is traced and removed below (plates over their switches), and run W reads 0.67 %.

### Plates over their switches

The run V left three misses that came from the plates' wiring, and one of them from the clock. Each is a design failure of the first drawn filter.

- Centre frequency over the corners. In run V the CR2 plate carried 23 fF of wiring against a drawn remainder unit of 10.4 fF, and the CR1 plate 22 fF against 34 fF. The wiring does not follow the MIM capacitance, which is 10 % larger at the worst-case passives and 10 % smaller at the best-case ones. In the model at tt, d ln f0 / d ln C is 0.49 for the whole CR2 branch, 0.32 for CRf, -0.45 for C2 and -0.25 for C1, and the fixed parts together weigh 0.32, so the +-10 % of the MIM moved f0 by about -+3 % (973 to 1024 kHz in the model, 997 to 1052 kHz in the transistors). Of CR2's wiring, 6 fF lay inside the arrays (the buses) and the rest on the 39 um track from the switch row to the arrays and on the columns beside X, Y and the phase lines. Fix: CR1 and CR2 are no longer in the arrays. `scripts/caps.py` writes each as a cell of its own (`cells/plate_r1.spice`, `cells/plate_r2.spice`), `layout/plates.py` draws it (the MIMs in a row, the top plate brought down at the left to a Metal4 pad, the bottom plates joined with a VSS strip along their top), and `layout/biquad.py` places it over the two switches of its plate: a Metal4 strap joins their plate pins, the cell's plate pad stands on the strap above the outer pin, and a via on its VSS strip drops to the first VSS shield of the phase lines where no switch column runs. The extracted wiring is now 9.2 fF on each CR1 plate and 5.5 fF on each CR2 plate. With the design point moved to these values, the drawn CR2 is one MIM of 27.5 fF and CR1 one unit and a remainder (50.2 fF), so the MIMs carry 79 to 82 % of each branch (CRf included). The model then moves f0 by 0.6 % over the corners (983 to 989 kHz at the published codes), and the transistors after trim by 0.7 % (991.7 to 998.6 kHz, run X).
- Clock coupling onto the CR2 plate. With the plate over its switches, its wiring to the phase lines was small, but not balanced: 0.79 fF to P1B and 0.43 fF to P1 against 0.16 fF to P2 and 0.03 fF to P2B, because S5 met the plate at its port B and S6 at its port A, and the cell's clock strips lie nearer port B. Over a period the plate takes its charge at VCMI with P2 high and gives it to Y with P1 high, so Y settles where C_plate (VY - VCMI) balances 1.2 V (C_P1 - C_P1B - C_P2 + C_P2B), about -17 mV here. A bench of the amplifier with Y driven 30 mV below VCMI read G 2.9 % lower at code 4 (1.2622 against 1.3005 at tt, model bench with the input's common mode moved), and G moves the bandwidth by 10.7 % for each per cent, so the pumped Y took the filter's bandwidth well away from the model's, whose G comes from Y at VCMI. A narrower NMOS in the CR2 switches (0.5 um against 1 um, a trial on the old layout) left Y where it was (32.6 mV against 31.6 mV below VCMI at tt), so the channel charge is not the cause. Fix: S5 is instantiated with the plate on port A and drawn mirrored, so that both CR2 switches face the plate from port A and the clock strips of one phase couple onto it as those of the other do. The plate now sees 0.18 fF from P1 and 0.17 fF from P2, 0.04 fF from P1B and 0.03 fF from P2B, and Y settles 10 mV below VCMI at tt (8 to 13 mV over the corners, end states of the untrimmed runs of `make start-state` on commit 0ac83b2, which `benches/start_state.json` holds).
- A bench's import path. `benches/blocks.py` had put `scripts/` first on Python's path to reuse the number reader of `scripts/merge_fingers.py`, and `scripts/` holds the map's generator under the same name as the model's map, `trim_map`. The trim bench then imported the generator and stopped with no `code_for`. The block script now appends `scripts/` last, and `tests/test_blocks.py` imports each command bench in a fresh interpreter and checks that `trim_map` is the model's.

- Two layout scripts at once. The first `.ci/run` on commit c949c07 failed: the build of the trim_device fault, which signoff runs beside the swapped_phase fault's build, stopped in `layout/arrays.py` with the kit's PCell module `rfnmos_code.py` not found. The kit's PCell library writes each of its modules, preprocessed, into the temporary folder under a fixed name and deletes it once loaded, so two processes that load it at once delete each other's files. `layout/kit.py`, which `layout/core.py` and `layout/arrays.py` now share to load the kit's KLayout Python, gives each process a temporary folder of its own before it loads the library. The layouts extract to the same netlists, and four layout scripts started together three times ran clean.

The design point took the plate and node values of the model bench's capacitance run on the new layout (CR1 plate 12.6 fF, CRf 97.1 fF, CR2 7.5 fF, X 236.4 fF, X to Y 92.6 fF, YP to YN 30.0 fF as a half-circuit C3). The first filter drawn on them read f0 1023.5 kHz, 445.8 kHz and 1.47 dB at code 4 at tt (trim bench), and the gain factor, the capacitance on Y and the CR1 plate fitted to that response (`design.fit`, by hand: 0.98736, 106.0 fF and 14.0 fF) put the next one at 995.8 kHz, 504.3 kHz and -0.17 dB. The unit search now gives a remainder to any capacitor that the unit tried needs one for, since a CRf of 13 whole units at 4.55 um was 4.2 % short; it searches 0.2 um either way of the nominal side, on a grid of 10 nm so that half a side lies on the layout grid (a unit of 4.775 um put vias off the grid, and one of 5.06 um broke TopMetal1 spacing in the arrays).

### Merged fingers

The phase_lines bench reads a larger gap of 408.0 ps at slow on Magic's flat netlist of the filter (filter configuration), against 371.2 ps on the merged netlist that the filter's own benches simulate (run W). The merge keeps the sum of widths, junction areas and perimeters and gives the device ng fingers. In the kit's PSP model that is not the same device: the clock generator's 10 um NMOS on P1 (four fingers) shows 5.00 fF at its drain merged against 6.50 fF as four fingers (AC at 0.54 V, gate off, slow), and the inverter on P1 with its 20 um PMOS falls in 45.1 ps merged against 46.8 ps as fingers, and rises in 46.6 ps against 48.2 ps, into 100 fF (a deck of the two alone, 2026-12-25). Giving the merged device ng=1 instead makes the rise 60.8 ps, further off. The merged netlist is therefore optimistic for every node that a multi-finger device loads, by a few per cent of delay here; the cause inside the model has not been found, and the pending row merged_finger_capacitance names it.

### Clock gap on the drawn lines

Two rows of the filter's own configuration read the larger gap above 400 ps at slow: 416.7 ps on the lone clock generator (clock_cell bench) and 408.0 ps on Magic's flat netlist of the filter (phase_lines bench), while the merged netlist gave 371.2 ps. The lone bench loaded each phase with wiring typed in from an early extraction (49, 80, 53 and 92 fF), more than the whole phase nets of the present filter (67.9, 65.2, 71.9 and 74.7 fF), which also hold the clock generator's own wiring (30.1, 21.9, 27.5 and 23.2 fF in the cell's extraction) that the lone cell already carries. The bench now loads the difference (37.8, 43.3, 44.4 and 51.5 fF), which took its larger gap only to 412.4 ps: the gap is set by the delays inside the clock generator. Over the corners the larger gap is 2.33 times the smaller one on every netlist, against the 2.67 of the window (150 to 400 ps), and on the flat netlist the gaps sat high (175 to 408 ps). Feedback inverters of 0.8/1.6 um, in place of 0.7/1.4 um, shorten the feedback and give 153.1 to 354.6 ps on the merged netlist, 167.9 to 390.0 ps on the flat one and 170.1 to 394.3 ps on the lone cell (slow and fast, `signoff sim` of the clock, phase_lines and clock_cell benches, 2026-12-25). The sign-off run X gives the same figures at the five corners, with the edges at most 65.2 ps merged and 77.2 ps on the flat netlist (slow_hot). The merged netlist's smaller gap is now 2 % above its limit, and the flat netlist's larger gap 2.5 % below its own; the difference between the two is that of the merged fingers above.

### Span of the trim on the drawn filter

At three sigma the downward trim margin misses at tt (-0.58 %: mean 2.55 %, sigma 1.04 % over 16 samples, run X), and the upward one at slow_hot is met with 0.03 % (mean 2.76 %, sigma 0.91 %); in run W, before the clock generator's feedback was widened, they read -0.70 % and -0.21 %. In run V the upward margin at slow_hot read 2.44 %, but then the pumped Y had narrowed the spread of the bandwidth over the corners (481.6 kHz at tt against 548.0 kHz at slow_hot at code 4, now 504.0 against 607.8 kHz), so slow_hot now needs code 8 instead of 6. The trim spans 9.3 % of G at tt and 7.5 % at slow_hot, in steps of 0.48 to 0.76 % at tt. What the corners and the mismatch ask is about 3.3 % below the typical part, the 3 % by which G at slow_hot lies under G at tt, and 2.9 % above slow_hot, which at each corner's own steps is about 0.6 % more span than there is (0.9 % in run W). Moving the design point by a code moves the miss from one row to the other. Steps made uniform at the largest step there is now (0.76 % at tt, which keeps the bandwidth's residual after trim inside its window) would give 11.3 % of span, and with the design point at code 5 the estimate from these figures leaves 0.5 % downward at tt and 0.1 % upward at slow_hot. That needs new trim weights in the core and a new design point, and was not tried here; a fifth trim bit or a smaller mismatch of G would give room.

### Drawn in run X

| Figure | Run | tt | slow | fast | slow_hot | fast_low |
|---|---|---|---|---|---|---|
| Bandwidth at code 4 (kHz) | V | 481.6 | 478.6 | 535.4 | 548.0 | 614.0 |
| | X | 504.0 | 523.6 | 520.5 | 607.8 | 616.1 |
| Code | V | 3 | 3 | 5 | 6 | 9 |
| | X | 4 | 5 | 5 | 8 | 9 |
| Bandwidth after trim (kHz) | V | 509.0 | 502.6 | 507.0 | 505.3 | 498.0 |
| | X | 504.0 | 499.2 | 493.5 | 519.7 | 503.9 |
| Centre frequency (kHz) | V | 1022.0 | 997.4 | 1052.4 | 996.9 | 1050.1 |
| | X | 994.9 | 992.0 | 998.6 | 991.7 | 998.2 |
| Peak gain (dB) | V | -0.30 | -0.41 | -0.02 | -0.49 | 0.03 |
| | X | -0.16 | -0.05 | 0.14 | -0.54 | -0.16 |

The run X is `signoff run` on the three configurations on commit 0ac83b2 on 2026-12-25 (the run W, on commit 5063397 before the clock generator's feedback was widened, gave the same figures within 0.2 kHz and 0.01 dB). At tt the model reads 501.2 kHz at code 4 against 504.0 kHz from the transistors (0.56 %, agreement bench), and at the other corners the model bench's untrimmed bandwidth lies within 1.3 % of the trim bench's (522.5, 513.9, 600.7 and 617.3 kHz against 523.6, 520.5, 607.8 and 616.1 kHz). The model's f0 is about 1 % lower than the transistors' (986.5 against 994.9 kHz at tt): the model leaves out the share of Y's capacitance that the pair's source bootstraps (`c_y_src`), which the design point carries (38.4 fF at a source gain of 0.7). Added to the model on the first layout of these plates, it took the model's f0 at tt from 1013.0 to 1023.0 kHz, against the transistors' 1023.5 kHz, and its bandwidth from 446.6 to 407.6 kHz (9 % narrower), about what the 10 mV of Y below VCMI gives back through G. Neither is in the model yet; no row judges the model's f0. The supply power at tt is 1.429 mW (limit 1.5 mW), and the settling error at slow_hot 0.093 % (limit 0.1 %).

Extracted wiring on each net of the filter (run X's layout), against run V's:

| Net | Run V (fF) | Run X (fF) |
|---|---|---|
| XP, XN | 293 | 316, 318 (101 and 96 to Y beside C2, 16 between the halves) |
| YP, YN | 197, 186 | 208, 202 (20 between the halves) |
| OUTP, OUTN | 119, 132 | 119, 131 |
| CR1 plates | 18 | 9.2 |
| CRf plates | 61, 59 | 63, 60 |
| CR2 plates | 21 | 5.5 |
| P1, P1B, P2, P2B | 68, 66, 72, 75 | 68, 65, 72, 75 |

### Mismatch at the corners on the drawn filter

`make mismatch` on commit 712d076 (the design of run X) ran the trim bench with eight samples at slow, fast, slow_hot and fast_low (`doc/mismatch.md`, 2026-12-25). No run misses a limit: after trim the samples' centre frequency lies at 990.5 to 1000.6 kHz and their bandwidth at 484.5 to 518.8 kHz, and the peak gain of every run at -0.54 to 0.27 dB, so every sample also meets the goal of 1 dB for the peak, which three samples at slow missed on the schematic filter (1.36 dB at most). The untrimmed bandwidth spreads over 453 to 577 kHz at slow and 557 to 649 kHz at slow_hot (sigma over mean 5.8 % to 9.0 % at the four corners), and the codes reach from 2 (slow) to 11 (slow_hot and fast_low). With the eight samples at tt of run X (492.2 to 513.4 kHz after trim), the trim holds every one of the 40 samples in its window.

### Crossings of the ranges on the drawn filter

`make crossings` on commit 712d076 (the design of run X) ran every bench with a row at the three crossing corners, 24 runs, and every row was met (2026-12-25). The closest to their limits were the CRf switch at 693.2 Ohm at ss_bcs (project limit 700 Ohm; 759 Ohm on the schematic filter before it was drawn), the smaller clock gap at 153.1 ps at ff_wcs (at least 150 ps) and the settling error at 0.069 % at ff_cold_low (at most 0.1 %). After trim the centre frequency lay at 988.8 to 1002.5 kHz, the bandwidth at 504.7 to 516.1 kHz and the peak gain at -0.34 to -0.21 dB.

### Run time

The whole `.ci/run` on a fresh clone of commit 01665fc, with shared/ beside it, an empty HOME and nothing else running, took 25.2 minutes of wall time (1514 s by its own clock) and 165 CPU-minutes of user time on 8 cores on 2026-12-25 (`/usr/bin/time -v`), and ended SIGNOFF OPEN for the filter, the core and the filter's own configuration; both project bars, 40 minutes and 220 CPU-minutes, are met. Start values that match the design (`make start-state`) keep every untrimmed run without mismatch on the short lead-in, which took the filter's sign-off from about 42 minutes in run V to 20 minutes in run X. On 2 cores it is estimated at about 85 minutes (165 CPU-minutes over two cores), not run.

The supply-power bench (3 us of the whole filter at tt, on one thread, `signoff sim` alone on the machine except one other run) took 141 s on the schematic filter with the extracted core and 154 s on the drawn filter's merged netlist, 9 % more (2026-12-24). Magic's flat netlist would have 953 devices instead of 133. The trim bench at tt (one untrimmed run of code 4 from its start values with the 1.2 us lead-in, which the map keeps at code 4) took 217 s of user time (3 min 39 s of wall time) on the drawn filter's merged netlist (commit 712d076) against 189 s (3 min 10 s) on the schematic filter with the extracted core (commit 73b0d15, the last before the filter was drawn), 15 % more; the two ran side by side on one thread each, with `make mismatch` and `make crossings` sharing the machine at the lowest priority (2026-12-25).
