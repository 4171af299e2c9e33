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

## Switches, second cut

- With the output common mode at 0.8 V and X at 0.75 V, the CRf switch (NMOS 2 um, PMOS 28 um) reached 818 Ohm at slow over X's +-0.1 V window (`switch_ron` bench). Its PMOS is 40 um in nine fingers (573 Ohm at slow), which the clock generator still drives with 89 ps edges at slow.
- VCMI at 0.27 V to 0.42 V took the CR2 switches (0.5 um NMOS) to 19 kOhm at the top of their window at slow. Their NMOS is 1 um (7.9 kOhm). The CR1 switch on X got a 4 um PMOS for the same reason (5.7 kOhm at slow, 11.5 kOhm before).
- The whole-filter operating point at slow failed (gmin and source stepping failed, singular matrix on the follower gate), because X, Y and the switched plates touch only capacitors and open switches. Every node has a 1 TOhm shunt to ground (`rshunt` in the sign-off configuration), a time constant of seconds.

## Mismatch samples

- In the first whole sign-off run, six of the eight mismatch samples at tt failed the impulse bench's own baseline check (0.29 mV to 0.55 mV of movement against a 9.4 mV response, 3 % allowed). A sample starts from the symmetric initial condition several millivolts away from its own output offset, and rings out over microseconds, and the initial condition of Y (0.2 V) was 0.15 V below VCMI. Y now starts at a supply-dependent estimate of VCMI, and the lead-in is 3.5 us instead of 2.5 us.

## Crossings of the ranges

`make crossings` runs every bench once at ff, 1.08 V, 85 C; ff, 1.08 V, -20 C; ss, 1.08 V, 85 C; ss, 1.08 V, -20 C with best-case passives; and ff, 1.32 V, 85 C with worst-case passives (`crossings/crossings.toml`, which includes the filter's configuration). Its run on 2026-12-23 on the extracted core gave the figures below. The switch, clock and bias-loop rows were met at every crossing.

| Crossing | Trimmed bandwidth (kHz) | Untrimmed (kHz) | Peak gain (dB) | Settling (%) | Gain deviation (%) |
|---|---|---|---|---|---|
| ff, 1.08 V, 85 C | 519.3 | 603.4 | -0.36 | 0.170 (missed) | 0.55 |
| ff, 1.08 V, -20 C | 498.2 | 523.4 | 0.01 | 0.172 (missed) | 0.55 |
| ss, 1.08 V, 85 C | 521.5 | 621.3 | -0.28 | 0.307 (missed) | 2.41 (missed) |
| ss, -20 C, best-case passives | 510.3 | 576.0 | 0.16 | 0.218 (missed) | 1.21 |
| ff, 85 C, worst-case passives | 502.9 | 480.1 | -0.02 | 0.025 | 0.78 |

- In the first run the trim bench failed its own baseline check at the three crossings at 1.08 V with 85 C or -20 C, because its short lead-in started from start values taken at 1.2 V and 27 C. The bench now keeps the deck's lead-in for every untrimmed run off 1.2 V and 27 C, and a rerun of the trim bench at those three crossings (`scripts/crossings.py --bench trim --corner ...`, 2026-12-23) gave the figures in the table. The centre frequency held within 0.3 % there.
- Settling misses at every crossing at 1.08 V, with the same cause as at slow: the drawn wiring capacitance on the pair sources, pair drains and outputs.
- G at the default code at the crossings is in `doc/amplifier.md`.

## Mismatch at slow and fast

`make mismatch` on 2026-12-23, extracted core, with the 4.5 us lead-in, code from the published map for every sample. The trimmed bandwidth must lie within 470 to 530 kHz.

| Corner, sample | Untrimmed bandwidth (kHz) | Code | f0 (kHz) | Trimmed bandwidth (kHz) | Peak gain (dB) |
|---|---|---|---|---|---|
| slow, nominal | 548.7 | 6 | 998.7 | 502.8 | 0.75 |
| slow, 1 | 574.2 | 7 | 999.8 | 504.7 | 0.53 |
| slow, 2 | 503.9 | 4 | 1000.0 | 503.9 | 0.61 |
| slow, 3 | 590.8 | 8 | 1002.1 | 499.1 | 0.72 |
| slow, 4 | 471.4 | 3 | 999.4 | 493.7 | 1.67 |
| slow, 5 | 579.5 | 7 | 998.0 | 514.7 | 0.31 |
| slow, 6 | 514.9 | 5 | 998.2 | 491.0 | 1.78 |
| slow, 7 | 531.9 | 5 | 997.7 | 507.8 | 0.36 |
| slow, 8 | 521.4 | 5 | 998.8 | 498.6 | 0.54 |
| fast, nominal | 505.7 | 4 | 1002.7 | 505.7 | -0.08 |
| fast, 1 | 515.7 | 5 | 1002.2 | 490.1 | 0.23 |
| fast, 2 | 470.3 | 3 | 1003.2 | 494.9 | 0.12 |
| fast, 3 | 548.7 | 6 | 1003.2 | 500.2 | 0.02 |
| fast, 4 | 448.3 | 2 | 1002.5 | 499.2 | 0.02 |
| fast, 5 | 523.8 | 5 | 1001.8 | 500.4 | 0.01 |
| fast, 6 | 483.3 | 3 | 1002.6 | 510.6 | -0.18 |
| fast, 7 | 499.5 | 4 | 1002.0 | 499.5 | 0.06 |
| fast, 8 | 491.7 | 4 | 1003.6 | 491.7 | 0.22 |

- Every sample trims into the window. An earlier run of the same target with a 3.5 us lead-in lost sample 4 at fast to the bench's baseline check (0.290 mV against a 9.608 mV peak, 3.0 % against 3 %), which is why the lead-in is 4.5 us.
- The untrimmed bandwidth at slow spreads over 471 to 591 kHz (sigma 42 kHz), about 0.9 % of G per sigma.
- Samples 4 and 6 at slow peak at 1.67 dB and 1.78 dB after trim. The specification judges the peak gain at the corners, where it holds, and `scripts/mismatch.py` marks these samples as misses all the same. The peak is the least robust figure under mismatch, and these two are listed.

## Run time

A whole-filter transient of 1 us took 28 s on one thread with the schematic core, 106 s with Magic's extracted core and 31 s with the merged extracted core (2026-12-23). The trim bench at tt on the merged extracted core, untrimmed with a 1.2 us lead-in and no second run because the code stayed 4, took about 5 minutes of wall time on one thread against about 9 minutes for the two 8.55 us runs of the previous bench on the schematic, timed from the run logs and not measured side by side. Off 1.2 V and 27 C, and for every mismatch sample, the untrimmed run keeps the 4.5 us lead-in and the trimmed run starts from its end state with a 1.2 us lead-in.

The whole `.ci/run` on a fresh clone of commit 559d546, with an empty HOME, took 1237 s on 8 cores and 94 CPU-minutes of user time, and ended SIGNOFF OPEN for the filter and SIGNOFF PASS for the core (2026-12-23).

Before the core was drawn, one 5 us whole-filter transient (the `tone` bench at tt) took 214 s on one thread while four other runs shared the machine (2026-12-23). The impulse bench runs 8.55 us, about 4.5 minutes on one thread. The whole `signoff run signoff/biquad.toml` took 26 minutes on 8 cores, with the crossing runs sharing the machine. The whole `.ci/run` on a fresh clone of main, with an empty HOME, took 1199 s (20 minutes) on 8 cores and 110 CPU-minutes of user time, and ended SIGNOFF OPEN (2026-12-23). On 2 cores it is estimated at about 55 minutes (110 CPU-minutes over two cores), not run.
