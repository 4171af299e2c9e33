# Datasheet case: the corners of the core run and its own row
kind = "analog"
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

[[spec]]
name = "gain_linearity"
figure = "linearity.deviation_pct"
max = 2.0
unit = "%"
about = "Amplifier incremental gain deviation over +-200 mV differential input, on the extracted core"
