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

Every figure below comes from the transistor schematic, since no block is drawn yet. All of them come from one run, `signoff run signoff/biquad.toml` on 2026-12-23 (the run that `make check` makes, report in `build/signoff/biquad/report.json`). The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, -20 C, worst-case passives) and fast (ff, 1.32 V, 85 C, best-case passives). The trim code comes from the map below, so the bandwidth rows judge the procedure that ships. `signoff/pending` lists every row that is not met yet, with its value and reason, and every part of the specification that is not built yet.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Pilot gain at 1 MHz, code 8 | -1 to 1 dB | -0.37 | | |
| Centre frequency after trim | 980 to 1020 kHz | 1002.5 | 1002.1 | 1005.8 |
| -3 dB bandwidth after trim | 470 to 530 kHz | 488.7 | 495.4 | 498.5 |
| -3 dB bandwidth after trim, 8 mismatch samples | 470 to 530 kHz | 489.9 to 505.4 | | |
| -3 dB bandwidth at code 8 (reported) | none | 513.4 | 563.3 | 498.5 |
| Untrimmed bandwidth spread, sigma over mean, 8 samples (reported) | none | 8.3 % | | |
| Trim code chosen | | 9 | 11 | 8 |
| Peak gain after trim | -1 to 1 dB | 0.21 | 0.34 | 0.02 |
| Rejection at 250 kHz and 4 MHz after trim | at least 14 dB | 17.8 | 17.6 | 17.6 |
| Impulse-response tail after trim | at most -40 dB | -60.5 | -61.4 | -61.6 |
| Amplifier settling error | at most 0.1 % | 0.067 | 0.015 | 0.095 |
| Amplifier gain deviation over +-200 mV | at most 2 % | 0.75 | 2.73 (open) | 0.43 |
| Supply power at 1.2 V | at most 1.5 mW | 1.10 | | |
| CRf switch on-resistance (project row) | at most 700 Ohm | 283 | 573 | 164 |
| Non-overlap gap, smaller (project row) | at least 150 ps | 226 | 345 | 172 |
| Non-overlap gap, larger (project row) | at most 400 ps | 230 | 350 | 174 |
| Slowest clock edge (project row) | at most 100 ps | 65 | 89 | 52 |

The model agreement row and the stretch rows (HD3 and noise, from the model) have no bench yet. The settling margin at fast is small (0.095 % against 0.1 %).

![Trimmed response at tt against the H(z) model](doc/response_tt.png)

The plot is written by `make plot` (`scripts/plot_response.py`) from the trimmed typical run of the sign-off above.

The amplifier's gain at every code and corner, and its headroom table, are in `doc/amplifier.md`. The crossings of the ranges, run outside CI by `make crossings`, are in `doc/design-notes.md`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.2 V (1.08 V to 1.32 V) |
| INP, INN | input | differential input, common mode 0.25 V, from a 2 kOhm differential source |
| OUTP, OUTN | output | differential output, valid at the end of phase 1 (CLK high) |
| CLK | input | 100 MHz clock, phase 1 while high |
| IBIAS | input | 10 uA bias current into the pin, drawn from VDD |
| TRIM3 to TRIM0 | input | static gain trim code, TRIM3 the most significant bit, code 8 by default |

## Trim

G rises with the code. Measure the -3 dB bandwidth at code 8, then set the code that `model/trim_map.py` gives for that bandwidth (`code_for`). The map has no other input. It takes G(code) at the typical corner from `model/gain_codes.py` and the bandwidth against G from the charge-conservation model. A bandwidth above 500 kHz means G is low and the code goes up.

## Using it

You need ngspice, the IHP SG13G2 kit under `PDK_ROOT`, Python 3 and the sign-off command `signoff`. `signoff` is installed on the project's machines. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

On a fresh machine, these two commands do all the set-up that they need (a Python environment with numpy and pytest under `build/venv`):

```
make response    # the filter at typical, untrimmed and trimmed, with its figures
make check       # generated files, tests, then signoff run on every configuration
```

`make sim BENCH=tone CORNER=slow` runs one bench at one corner. `make tables` regenerates the gm/ID, switch and inverter tables under `tables/`, `make caps` the capacitor arrays from the model, and `make gains` the typical G(code) table from the linearity bench. CI runs `bash .ci/run`, which installs its packages and calls `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: amp, bias, core, tgate, clkgen, caps (generated), biquad |
| benches/ | ngspice decks, their post scripts and the trim bench |
| model/ | charge-conservation H(z), capacitor design point, trim map |
| scripts/ | generators of the tables, the capacitor arrays and the G(code) table |
| tables/ | generated sizing tables |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | amplifier notes, design notes and the design review |
| tests/ | pytest tests of the measurements and the model |
