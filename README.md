# tiara-pilot: pilot-tone band-pass biquad

tiara-pilot is a fully differential switched-capacitor band-pass biquad in IHP SG13G2. It picks the 1 MHz pilot tone out of the monitor-photodiode path of an optical transceiver, with a 500 kHz passband (Q of 2) and a design peak gain of 0 dB, clocked at 100 MHz from a 1.2 V supply.

The filter is the band-pass Sallen-Key of Serra, Paulino and Goes ("A Switched-Capacitor Band-Pass Biquad Filter Using a Simple Quasi-unity Gain Amplifier", DoCEIS 2013, Sections 4 and 5). Parallel (toggle) SC branches replace the resistors, so no node is a virtual ground and the amplifier is a voltage combiner of gain G near 1.3 instead of a high-gain op-amp. The switch and amplifier capacitances sit in parallel with the branch capacitors and are absorbed into them. The response depends on G, so G is trimmed by four static pins.

```
              CR1 (input)          CRf (feedback)
  INP/INN ---o/o---+------------------o/o-----------+
  2 kOhm           X                                |
                   +-- C1 to VSS                    |
                   +-- C2 --+ Y                     |
                            +-- C3 (to the other half)
                            +--o/o-- CR2 -- VCMI    |
                            +--[ amplifier, G ]-----+-- OUTP/OUTN --> next stage
                                  ^ TRIM[3:0]
  CLK --> clock generator --> P1, P1B, P2, P2B --> every switch
  IBIAS --> bias --> amplifier currents, VBD, VCMI
```

CR1 samples the input in phase 1 and gives its charge to X in phase 2. CRf sits on the output in phase 1 and on X in phase 2, and CR2 on Y in phase 1 and on VCMI in phase 2. The output is valid at the end of phase 1, where the next stage samples it.

## Results

Every block is drawn, each by a script of its own under `layout/`: the amplifier core (amplifier, trim devices and bias), six flat switch cells, the clock generator and the capacitor arrays and the CR1 and CR2 cells that sit over their switches, which `layout/biquad.py` assembles into the filter, one cell of 205 x 314 um. Each cell is checked by KLayout's DRC and Magic and netgen's LVS in `signoff/filter.toml` (the core also in `signoff/core.toml`), `tests/test_layout.py` checks that every TopVia1 lies wholly on Metal5, which the kit's TV1.c check does not report for a cut partly off it, and the filter is extracted with Magic as one cell. The filter benches simulate that extraction, with its parallel fingers and capacitor units merged back into devices by `scripts/merge_fingers.py`, and the amplifier benches the extracted core. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives), fast (ff, 1.32 V, 85 C, best-case passives), slow_hot (ss, 1.08 V, 85 C, worst-case passives) and fast_low (ff, 1.08 V, 85 C, best-case passives). The trim code comes from the published map, so the bandwidth rows judge the procedure that ships.

| Row | Limit | tt | slow | fast | slow_hot | fast_low | Source | Run |
|---|---|---|---|---|---|---|---|---|
| Centre frequency after trim | 980 to 1020 kHz | 994.9 | 992.0 | 998.6 | 991.7 | 998.2 | extracted filter | X |
| -3 dB bandwidth after trim | 470 to 530 kHz | 504.0 | 499.2 | 493.5 | 519.7 | 503.9 | extracted filter | X |
| -3 dB bandwidth at code 4 (reported) | none | 504.0 | 523.6 | 520.5 | 607.8 | 616.1 | extracted filter | X |
| Code from the map | none | 4 | 5 | 5 | 8 | 9 | extracted filter | X |
| -3 dB bandwidth after trim, 8 mismatch samples | 470 to 530 kHz | 492.2 to 513.4 | | | | | extracted filter | X |
| Peak gain after trim | -1 to 1 dB | -0.16 | -0.05 | 0.14 | -0.54 | -0.16 | extracted filter | X |
| Pilot gain at 1 MHz, code 4 | -1 to 1 dB | -0.17 |  |  |  |  | extracted filter | X |
| Amplifier settling error, worst of codes 1, 3, 4, 7 and 15 | at most 0.1 % | 0.028 | 0.044 | 0.032 | 0.093 | 0.024 | extracted filter | X |
| Amplifier gain deviation over +-200 mV | at most 2 % | 0.96 | 1.45 | 0.89 | 2.00 (open) | 0.42 | extracted core | X |
| Supply power of the whole filter at 1.2 V | at most 1.5 mW | 1.429 |  |  |  |  | extracted filter | X |
| Slowest phase edge on the filter's phase nets | at most 100 ps | 44.0 | 60.3 | 35.0 | 65.2 | 46.0 | extracted filter | X |
| Non-overlap gap, smaller and larger | 150 to 400 ps | 219 to 221 | 351 to 355 | 153 to 154 | 351 to 354 | 217 to 219 | extracted filter | X |
| Model bandwidth against the transistors, code 4 | at most 3 % (project: 1.5 %) | 0.56 |  |  |  |  | model against the extracted filter | X |
| Downward trim margin, nominal | at least 0 % | 2.66 | 2.93 | 3.09 | 4.54 | 5.13 | model from block simulations of the extracted filter | X |
| Upward trim margin, nominal | at least 0 % | 6.07 | 5.32 | 5.98 | 2.71 | 2.72 | model from block simulations of the extracted filter | X |
| Third harmonic, 200 mV pp at 1 MHz (stretch) | at most -50 dBc | -79.3 | -97.4 | -80.5 | -76.6 | -111.2 | model | X |
| In-band output noise (stretch, estimate) | at most 400 uVrms | 347 | 314 | 379 | 362 | 381 | model | X |
| Downward trim margin, mean less three sigma of 16 samples | at least 0 % | -0.58 (open) | | 0.11 | 1.89 | | model from block simulations of the extracted filter | X |
| Upward trim margin, mean less three sigma of 16 samples | at least 0 % | 3.00 | | 3.34 | 0.03 | | model from block simulations of the extracted filter | X |

The run X is `signoff run` on `signoff/biquad.toml`, `signoff/core.toml` and `signoff/filter.toml`, one after the other, on commit 0ac83b2 on 2026-12-25, the design as committed, started by hand on the project's build; the run W on commit 5063397 had the same layout but for the clock generator's feedback inverters. Every binding row of the specification is met at the five corners with the whole filter extracted, except the gain deviation at slow_hot (2.002 %, unchanged). CR1 and CR2 now sit over their switches, so the MIM units carry most of each branch and the centre frequency moves by 0.7 % over the corners instead of 5.5 % (run V). The two switches of CR2 face its plate from the same port, so the phase lines' coupling onto the plate cancels between the phases and Y settles 10 mV below VCMI instead of 32 mV at tt, and the model reads the transistors' bandwidth within 0.56 % at tt (14.3 % in run V). The project's downward trim margin at three sigma misses at tt (-0.58 %), and the upward one at slow_hot is met with 0.03 % to spare: the four-bit trim is about 0.6 % short of the spread of G over the corners and three sigma of its mismatch each way. The filter's own configuration misses its arrays-ratio row (6.73 % at fast, limit 5 %). Every miss is on the pending list with its figure, and the design notes (whole filter drawn) compare the drawn filter with the schematic of the run U, the last sign-off before the filter was drawn. `make mismatch` (eight samples at each of the other four corners) and `make crossings` (the three crossings of the ranges) on the same design miss no limit (design notes, whole filter drawn). The run ended SIGNOFF FAIL for the filter's two configurations and SIGNOFF OPEN for the core, the failures being only pending rows (the upward trim margin and the two larger clock gaps) under which nothing failed any more; those rows are removed. The whole `.ci/run` on a fresh clone of commit 01665fc took 25.2 minutes and 165 CPU-minutes on 8 cores on 2026-12-25 (design notes, whole filter drawn, run time), within the project's bars of 40 minutes and 220 CPU-minutes.

The filter has no synthesised logic. The clock generator and the trim inverters are transistors in the filter's own netlist, so there is no OpenROAD flow and no logic fault. `signoff/pending` lists every row that is not met, with its figure and reason. [The datasheet](doc/datasheet.md) has every row at every corner, the mismatch samples, the crossings of the ranges, the trim procedure and the layout, generated by `make datasheet` from the last sign-off run and the recorded runs.

![Trimmed response at the five corners against the model](doc/datasheet_response.png)

## Model

The Python model (`model/filter.py` on `model/hz.py`) is the filter's charge-conservation H(z), with every parameter taken from block simulations at the corner (`benches/blocks.py`, run through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST` on the same extracted core as the filter benches):

| Parameter | Block simulation |
|---|---|
| G at every code | a transient of the core with the filter's load and clock, read where phase 1 ends |
| Gain polynomial | DC sweep of the core over +-200 mV |
| Input two-port, output conductance | AC run at the core's ports |
| Amplifier output noise | .noise of the core with the filter's load |
| Drawn capacitors, plate and node parasitics | AC run of each branch with its switches open |
| Channel charge of every switch | plate and node steps as the switch opens, with the filter's clock generator |

The model is never fitted to the filter's response. It writes its corner file into its own run folder, and the `model` bench prints the third harmonic (from the gain polynomial in the loop) and the in-band output noise (kT/C of every switch plus the amplifier's .noise, integrated between the model's -3 dB frequencies). The noise is an estimate, because ngspice has no periodic noise analysis. The `agreement` bench compares the model's bandwidth with one transistor impulse response at code 4 at tt. `doc/design-notes.md` (section Model from block simulations) records how the model reached its agreement.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V) |
| INP, INN | input | differential input, common mode 0.25 V, each input within 0.15 V of the common mode, from a 2 kOhm differential source |
| OUTP, OUTN | output | differential output, valid at the end of phase 1 (CLK high) |
| CLK | input | 100 MHz clock, phase 1 while high |
| IBIAS | input | 10 uA bias current into the pin, drawn from VDD |
| TRIM3 to TRIM0 | input | static gain trim code, TRIM3 the most significant bit, code 4 by default |

## Trim

G rises with the code, and the filter starts at code 4. Measure the -3 dB bandwidth at code 4, then set the code that `model/trim_map.py` gives for that bandwidth (`code_for`). The map has no other input. Its table (`model/trim_table.py`) is written by `scripts/trim_map.py` from the model and the corner files of the five corners (`model/corner_<name>.json`). The trim steps differ between corners (at slow_hot they are about 15 % smaller than at tt) and the measured bandwidth does not tell the corner, so each bandwidth takes the code whose worst model error is least over the corners that can give that bandwidth with G within three sigma of its mismatch. The same script writes the default code into `benches/default_code.spice`, which every deck includes, so the benches follow the map. A bandwidth above 500 kHz means G is low and the code goes up. Set the code at the supply and temperature at which the filter runs, and set it again when either moves. A code held over the supply and temperature range does not keep the bandwidth in the window. The trim budget is in `doc/amplifier.md`.

The `margin` bench tells how much reach a part has left. From the same block simulations as the model bench it solves G*, the G that puts the model's bandwidth at exactly 500 kHz with the part's other parameters (`gain_for_bandwidth` in `model/filter.py`), and prints how far G* lies above G at code 0 and below G at code 15. The part trims into the window when both margins are positive. `scripts/peak_split.py` takes two corner files and splits the model's peak gain after trim between them among G, the drawn arrays, the plate and node parasitics, the channel charges and the amplifier's input two-port, moving one group at a time in both orders, at the code that the map gives and at G*.

## Using it

You need ngspice, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python (`PYTHON_EXE`, with the `klayout` module), Magic, netgen, Python 3 and the sign-off command `signoff`. `signoff` is installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up that they need (a Python environment with numpy and pytest under `build/venv`, gdstk under `build/pylib`, and the core's layout, extraction and merged netlist):

```
make response    # the filter at typical, untrimmed and trimmed, with its figures and gain plot
make check       # generated files, tests, then signoff run on every configuration
```

`make response` draws the gain of the response that the trim bench judged, trimmed or at the default code, in `build/response/response_tt.png`.

`make mismatch` runs the trim bench with eight samples at slow, fast, slow_hot and fast_low and writes `doc/mismatch.md`, and `make crossings` runs every bench at the crossings of the ranges. Both take far longer than CI and run outside it. `make corner` runs the model bench at the five corners, copies their corner files to `model/corner_<name>.json` and rebuilds the trim map from them, `make start-state` runs the trim bench at the five corners and writes `benches/start_state.json`, the end states from which its untrimmed runs without mismatch start with a short lead-in, and `make datasheet` writes `doc/datasheet.md` and its plots from the last `make signoff`.

`make sim BENCH=tone CORNER=slow` runs one bench at one corner. `make tables` regenerates the gm/ID, switch and inverter tables under `tables/`, `make extract` every layout, the extractions of the core and the filter and their merged netlists, `make caps` the capacitor arrays from the model (and the ideal corner file of the model tests), and `make gains` the static G(code) table from the linearity bench, which the capacitor design point uses. CI runs `bash .ci/run`, which installs its packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: amp, bias, core, the six switch cells sw_*, clkgen, arrays and plate_r1, plate_r2 (generated), biquad, and the per-capacitor subcircuits of the benches, caps (generated) |
| layout/ | one layout script a block (core, switches, clkgen, arrays, plates for CR1 and CR2) and the filter's assembly, biquad, with the kit loader and the picture script |
| benches/ | ngspice decks, their post scripts, the trim bench and the block simulations of the model |
| model/ | charge-conservation H(z), the model at a corner, capacitor design point, corner files, trim map |
| scripts/ | generators of the tables, the capacitor arrays, the G(code) table, the trim map and the datasheet, the finger merge, the crossing and mismatch runs |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, amplifier notes, design notes, mismatch table and the design review |
| tests/ | pytest tests of the measurements and the model |
