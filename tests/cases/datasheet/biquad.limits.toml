# Datasheet case: corners and rows
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = { vcm = 0.25 }

[[corner]]
name = "slow"
process = "ss"
vdd = 1.08
temp = -20
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcm = 0.25 }

[[corner]]
name = "fast"
process = "ff"
vdd = 1.32
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcm = 0.25 }

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.08
temp = 85
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = { vcm = 0.25 }

[[corner]]
name = "fast_low"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = { vcm = 0.25 }

[[spec]]
name = "bandwidth"
figure = "trim.bw_khz"
min = 470.0
max = 530.0
unit = "kHz"
about = "-3 dB bandwidth after trim"

[[spec]]
name = "bandwidth_mismatch"
figure = "trim.bw_khz"
min = 470.0
max = 530.0
unit = "kHz"
samples = 2
about = "-3 dB bandwidth after trim, each mismatch sample at the typical corner"

[[spec]]
name = "bandwidth_untrimmed"
figure = "trim.bw_untrimmed_khz"
unit = "kHz"
stretch = true
about = "-3 dB bandwidth before trim, reported"

[[spec]]
name = "bandwidth_untrimmed_spread"
figure = "trim.bw_untrimmed_khz"
statistic = "sigma/mean"
samples = 2
stretch = true
about = "Spread of the untrimmed bandwidth over mismatch, sigma over mean, reported"

[[spec]]
name = "gain_linearity"
figure = "linearity.deviation_pct"
max = 2.0
unit = "%"
about = "Amplifier incremental gain deviation over +-200 mV differential input"

[[spec]]
name = "power"
figure = "power.total_mw"
max = 1.5
unit = "mW"
corners = ["tt"]
reason = "the specification states power at the typical corner and 1.2 V"
about = "Supply power of the whole filter, clock generator included"

[[spec]]
name = "model_bandwidth"
figure = "agreement.bw_error_pct"
max = 3.0
unit = "%"
corners = ["tt"]
reason = "the specification compares the model with the transistors at the typical corner"
about = "Model bandwidth against the transistor impulse response, default trim code"

[[spec]]
name = "hd3"
figure = "model.hd3_dbc"
max = -50.0
unit = "dBc"
stretch = true
about = "Third harmonic at 1 MHz and 200 mV pp differential input (model)"

[[spec]]
name = "output_noise"
figure = "model.noise_uvrms"
max = 400.0
unit = "uVrms"
stretch = true
about = "Integrated in-band output noise (model estimate from kT/C and .noise)"
