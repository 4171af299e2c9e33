Bias loop start-up and current step

* supply ramp from zero over 1 us
VDD vdd 0 PWL(0 0 1u {vdd})

* bench current, rising with the supply, then 10 % up at 15 us with a 10 ns edge
IBIAS vdd ibias PWL(0 0 1u 10u 15u 10u 15.01u 11u)

* trim pins at the default code, high pins on the ramping supply
.include default_code.spice
ET0 trim0 0 vdd 0 {default_code-2*floor(default_code/2)}
ET1 trim1 0 vdd 0 {floor(default_code/2)-2*floor(default_code/4)}
ET2 trim2 0 vdd 0 {floor(default_code/4)-2*floor(default_code/8)}
ET3 trim3 0 vdd 0 {floor(default_code/8)}

* inputs at VCMI through 1 kOhm per side
RSP vcmi inp 1k
RSN vcmi inn 1k
XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* load per side
CLP outp 0 0.5p
CLN outn 0 0.5p

.control
set num_threads=1
save v(vdd) v(xcore.vbp) v(xcore.vbd) v(vcmi)
tran 2n 30u 0 2n

* supply at 90 % of its value
let level = 0.9*v(vdd)[length(v(vdd)) - 1]
meas tran supply_90pct_s when v(vdd)=$&level rise=1

* settled bias before the current step
meas tran vbp_v avg v(xcore.vbp) from=13u to=15u
meas tran vbd_v avg v(xcore.vbd) from=13u to=15u
meas tran vcmi_v avg v(vcmi) from=13u to=15u

* last instant before the step with any of the three outside 1 % of its value
let before = time lt 15u
let outside = (abs(v(xcore.vbp)/vbp_v - 1) gt 0.01) + (abs(v(xcore.vbd)/vbd_v - 1) gt 0.01)
let outside = outside + (abs(v(vcmi)/vcmi_v - 1) gt 0.01)
let last_outside = vecmax(time*before*(outside gt 0))
let startup = 1e6*(last_outside - supply_90pct_s)

* VBD after the step, and its largest excursion beyond the new value
meas tran vbd_stepped_v avg v(xcore.vbd) from=28u to=30u
let change = vbd_stepped_v - vbd_v
let after = time ge 15u
let excess = vecmax(after*(change/abs(change))*(v(xcore.vbd) - vbd_stepped_v))
let overshoot = 100*excess/abs(change)
let late = time ge 25u
let late_error = vecmax(late*abs(v(xcore.vbd) - vbd_stepped_v))
let step_mv = 1e3*change
echo "vbd_step_mv = $&step_mv"

* A bias still moving near the end of either window has no final value, so its figure
* stays unprinted and the row unmeasured.
if last_outside > 12e-6
  echo "bias_loop: VBP, VBD or VCMI is still outside 1 % at 12 us, no start-up time"
else
  echo "startup_us = $&startup"
end
if abs(change) < 1e-3
  echo "bias_loop: VBD moves less than 1 mV on the current step, no overshoot"
else
  if late_error > 0.02*abs(change)
    echo "bias_loop: VBD is still moving after 25 us, no overshoot"
  else
    echo "overshoot_pct = $&overshoot"
  end
end
.endc

.end
