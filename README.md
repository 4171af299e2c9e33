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
  CLK --> clock generator --> P1, P1B, P2, P2B --> every transmission gate
  IBIAS --> bias --> amplifier currents, VBD, VCMI
```

CR1 samples the input in phase 1 and gives its charge to X in phase 2. CRf sits on the output in phase 1 and on X in phase 2, and CR2 on Y in phase 1 and on VCMI in phase 2. The output is valid at the end of phase 1, where the next stage samples it.

## Results

The amplifier core (amplifier, trim devices and bias) is drawn by `layout/core.py`, checked by KLayout's DRC and Magic and netgen's LVS, and extracted with Magic. Every filter bench simulates that extracted core, with its parallel fingers merged back into devices by `scripts/merge_fingers.py` (signoff compares that netlist with the schematic and with Magic's capacitance). The switches, the clock generator and the capacitor arrays are simulated from their schematics. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives). The trim code comes from the map below, so the bandwidth rows judge the procedure that ships. `signoff/pending` lists every row that is not met, with its value and reason, and every part of the specification that is not built yet.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Centre frequency after trim | 980 to 1020 kHz | 1001.3 | 998.9 | 1002.7 | extracted core, runs G (tt) and F |
| -3 dB bandwidth after trim | 470 to 530 kHz | 492.3 | 509.2 | 496.7 | extracted core, runs G and F |
| -3 dB bandwidth at code 4 (reported) | none | 492.3 | 531.3 | 496.7 | extracted core, runs G and F |
| Trim code chosen | | 4 | 5 | 4 | extracted core, runs G and F |
| Peak gain after trim | -1 to 1 dB | 0.08 | 0.64 | 0.06 | extracted core, runs G and F |
| Rejection at 250 kHz and 4 MHz after trim | at least 14 dB | 17.7 | 17.4 | 17.6 | extracted core, runs G and F |
| Impulse-response tail after trim | at most -40 dB | -54.7 | -63.2 | -61.6 | extracted core, runs G and F |
| -3 dB bandwidth after trim, 8 mismatch samples | 470 to 530 kHz | 499.8 to 512.3 (run H) | 490.2 to 510.9 (run F) | 487.9 to 513.7 (run F) | extracted core |
| Untrimmed bandwidth spread, sigma over mean, 8 samples at tt (reported) | none | 9.8 % | | | extracted core, run H |
| Pilot gain at 1 MHz, code 4 | -1 to 1 dB | 0.05 | | | extracted core, run G |
| Supply power of the whole filter at 1.2 V | at most 1.5 mW | 1.335 | | | extracted core, run G |
| Bias start-up after a 1 us supply ramp | at most 3 us | 1.02 | 1.43 | 0.75 | extracted core, run G |
| VBD overshoot after a 10 % bench-current step | at most 20 % | 0 | 0.0006 | 0 | extracted core, run G |
| Amplifier settling error | at most 0.1 % | 0.039 | 0.054 | 0.020 | extracted core, run G |
| Amplifier gain deviation over +-200 mV | at most 2 % | 0.86 | 1.45 | 0.81 | extracted core, run G |
| G at code 4 | | 1.2990 | 1.2875 | 1.3026 | extracted core, run G |
| Core supply current with the bench current | | 1015 uA | 926 uA | 1087 uA | extracted core, run G |

The runs, all on 2026-12-23, on the committed design:

- F: `make mismatch` (the trim bench at slow and fast, nominal and 8 samples each), table in `doc/design-notes.md`.
- G: `signoff sim signoff/biquad.toml BENCH --corner ... --samples 0` for the benches trim and tone (tt), power (tt), settle, linearity and bias_loop (tt, slow and fast), each with its own `--out` folder. The plot below is drawn from its trim run.
- H: `signoff sim signoff/biquad.toml trim --corner tt --samples 8`, the eight samples that the sign-off judges at tt.

`.ci/run` runs the same benches in the whole `signoff run`; its figures are not copied here.

The settling row, which the drawn core first missed at slow (0.217 %), now holds at the three corners: the follower sources run at twice the unit current density on a reference of their own, and the VBD loop's capacitor is larger (`doc/design-notes.md`, fourth cut). Three crossings at 1.08 V still miss it and are listed. The core's own configuration (DRC, LVS, extraction and the gain deviation on the extracted core) is the second sign-off of `make check`. The model agreement row and the stretch rows (HD3 and noise, from the model) have no bench yet.

The amplifier's gain at every code and corner, its headroom and its trim budget are in `doc/amplifier.md`. The crossings of the ranges, run outside CI by `make crossings`, and the mismatch table are in `doc/design-notes.md`.

![Trimmed response at tt against the H(z) model](doc/response_tt.png)

The plot is written by `make plot` (`scripts/plot_response.py`) from the typical trim run of run G.

![Core layout](doc/core_layout.png)

The layout picture is written by `layout/plot.py` from `build/layout/core.gds`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V) |
| INP, INN | input | differential input, common mode 0.25 V, from a 2 kOhm differential source |
| OUTP, OUTN | output | differential output, valid at the end of phase 1 (CLK high) |
| CLK | input | 100 MHz clock, phase 1 while high |
| IBIAS | input | 10 uA bias current into the pin, drawn from VDD |
| TRIM3 to TRIM0 | input | static gain trim code, TRIM3 the most significant bit, code 4 by default |

## Trim

G rises with the code. Measure the -3 dB bandwidth at code 4, then set the code that `model/trim_map.py` gives for that bandwidth (`code_for`). The map has no other input. It takes G(code) at the typical corner from `model/gain_codes.py` and the bandwidth against G from the charge-conservation model. A bandwidth above 500 kHz means G is low and the code goes up.

## Using it

You need ngspice, the IHP SG13G2 kit under `PDK_ROOT`, KLayout's Python (`PYTHON_EXE`, with the `klayout` module), Magic, netgen, Python 3 and the sign-off command `signoff`. `signoff` is installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these commands do all the set-up that they need (a Python environment with numpy and pytest under `build/venv`, and gdstk under `build/pylib`):

```
make extract     # the core layout, its extraction and the merged netlist
make response    # the filter at typical, untrimmed and trimmed, with its figures
make check       # generated files, tests, then signoff run on every configuration
```

`make mismatch` runs the trim bench with eight samples at slow and at fast and writes `build/mismatch/table.md`, and `make crossings` runs every bench at the crossings of the ranges. Both take far longer than CI and run outside it.

`make sim BENCH=tone CORNER=slow` runs one bench at one corner. `make tables` regenerates the gm/ID, switch and inverter tables under `tables/`, `make caps` the capacitor arrays from the model, and `make gains` the typical G(code) table from the linearity bench. CI runs `bash .ci/run`, which installs its packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: amp, bias, core, tgate, clkgen, caps (generated), biquad |
| layout/ | the core's layout script and its picture |
| benches/ | ngspice decks, their post scripts and the trim bench |
| model/ | charge-conservation H(z), capacitor design point, trim map |
| scripts/ | generators of the tables, the capacitor arrays and the G(code) table, the finger merge, the crossing and mismatch runs |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | amplifier notes, design notes and the design review |
| tests/ | pytest tests of the measurements and the model |
