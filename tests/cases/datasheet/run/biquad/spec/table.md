| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth after trim | at least 470, at most 530 | 509.7 | kHz | slow | 493.4 | 509.7 | met on the schematic |
| -3 dB bandwidth after trim, each mismatch sample at the typical corner | at least 470, at most 530 | 512.3 | kHz | tt sample 2 | 499.8 | 512.3 | met on the schematic |
| -3 dB bandwidth before trim, reported | no limit | 531.3 | kHz | slow | 470.1 | 531.3 | measured on the schematic (stretch) |
| Spread of the untrimmed bandwidth over mismatch, sigma over mean, reported | no limit | 0.14655 |  | tt, sigma/mean of 2 samples | 0.14655 | 0.14655 | measured on the schematic (stretch) |
| Amplifier incremental gain deviation over +-200 mV differential input | at most 2 | 1.45 | % | slow | 0.81 | 1.45 | met on the schematic |
| Supply power of the whole filter, clock generator included | at most 1.5 | 1.335 | mW | tt | 1.335 | 1.335 | met on the schematic |
| Model bandwidth against the transistor impulse response, default trim code | at most 3 |  | % |  |  |  | not measured |
| Third harmonic at 1 MHz and 200 mV pp differential input (model) | at most -50 | -58.4 | dBc | slow | -64 | -58.4 | met on the schematic (stretch) |
| Integrated in-band output noise (model estimate from kT/C and .noise) | at most 400 | 317.9 | uVrms | fast | 288.2 | 317.9 | met on the schematic (stretch) |
| Non-overlap gap between the phases, the smaller of the two | at least 150 | 168.2 | ps | fast | 168.2 | 301.5 | met on the schematic |
