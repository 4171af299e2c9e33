| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| -3 dB bandwidth after trim | at least 470, at most 530 | 517.37 | kHz | slow_hot | 493.4 | 517.37 | met on the schematic |
| -3 dB bandwidth after trim, each mismatch sample at the typical corner | at least 470, at most 530 | 512.3 | kHz | tt sample 2 | 499.8 | 512.3 | met on the schematic |
| -3 dB bandwidth before trim, reported | no limit | 501.2 | kHz | tt | 470.1 | 622.72 | measured on the schematic (stretch) |
| Spread of the untrimmed bandwidth over mismatch, sigma over mean, reported | no limit | 0.14655 |  | tt, sigma/mean of 2 samples | 0.14655 | 0.14655 | measured on the schematic (stretch) |
| Amplifier incremental gain deviation over +-200 mV differential input | at most 2 | 1.7241 | % | slow_hot | 0.37551 | 1.7241 | met on the schematic |
| Supply power of the whole filter, clock generator included | at most 1.5 | 1.335 | mW | tt | 1.335 | 1.335 | met on the schematic |
| Model bandwidth against the transistor impulse response, default trim code | at most 3 |  | % |  |  |  | not measured |
| Third harmonic at 1 MHz and 200 mV pp differential input (model) | at most -50 | -58.4 | dBc | slow | -103.28 | -58.4 | met on the schematic (stretch) |
| Integrated in-band output noise (model estimate from kT/C and .noise) | at most 400 | 375.81 | uVrms | fast_low | 288.2 | 375.81 | met on the schematic (stretch) |
| Non-overlap gap between the phases, the smaller of the two | at least 150 | 168.2 | ps | fast | 168.2 | 362.59 | met on the schematic |
| Worst on-resistance of the CR1 input switch over the input window, with the 1 kOhm source in series, times CR1. The branch must settle to 0.01 % within a 4.6 ns phase, and 4.6 ns / ln(10^4) = 0.5 ns | at most 500 | 183.44 | ps | slow | 91.337 | 183.44 | met on the schematic |
| G that trims the model to 500 kHz above G at code 0, mean less three sigma over mismatch | at least 0 | -0.053911 | % | tt, 3sigma of 16 samples | -0.053911 | 7.4285 | missed on the schematic |
| G that trims the model to 500 kHz above G at code 0, without mismatch | at least 0 | 2.4066 | % | fast | 2.4066 | 5.241 | met on the schematic |
