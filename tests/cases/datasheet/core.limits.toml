# Datasheet case: the core's own row
kind = "analog"
kit = "ihp-sg13g2"

[[spec]]
name = "gain_linearity"
figure = "linearity.deviation_pct"
max = 2.0
unit = "%"
about = "Amplifier incremental gain deviation over +-200 mV differential input, on the extracted core"
