Amplifier gain, trim codes and linearity

.include default_code.spice
.param code={default_code}
.csparam default_code={default_code}
.param probe=1
.param drive_in=0
.param drive_out=0

* supply and bench current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* trim pins
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}

* differential input around VCMI, 1 kOhm per side
VDIF dif 0 dc 0 ac {drive_in}
EINP srcp vcmi dif 0 0.5
EINN srcn vcmi dif 0 -0.5
RSP srcp inp 1k
RSN srcn inn 1k

XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* load per side
CLP outp 0 0.5p
CLN outn 0 0.5p

* small-signal probe for the output conductance
IPROBE 0 outp dc 0 ac {probe}

* differential drive into the outputs for the reverse admittance
IOUTP 0 outp dc 0 ac {drive_out/2}
IOUTN 0 outn dc 0 ac {drive_out/2} 180

.control
set num_threads=1
set wr_singlescale

* operating point at the design code
destroy all
op
let supply_ua = -i(vdd)*1e6
let vcmi_v = v(vcmi)
let vbd_v = v(xcore.vbd)
let out_cm_v = v(outp)
echo "supply_ua = $&supply_ua"
echo "vcmi_v = $&vcmi_v"
echo "vbd_v = $&vbd_v"
echo "out_cm_v = $&out_cm_v"

* output conductance per side, input held by the sources
destroy all
ac lin 1 1k 1k
let gout_ms = 1e3/abs(v(outp))
echo "gout_ms = $&gout_ms"

* input two-port of the differential half circuit at 10 MHz, default code
* One run drives the inputs and one the outputs, and the two are solved for y11 and y12,
* so no port of the core needs an ideal AC short. Input currents are read across the
* 1 kOhm source resistors. input_cap_ff is y11 per side with the outputs at AC ground,
* output_input_cap_ff the capacitance from output to input that y12 gives.
destroy all
alterparam probe = 0
alterparam drive_in = 1
reset
ac lin 1 10meg 10meg
set input_run = $curplot
let vin_a = (v(inp) - v(inn))/2
let vout_a = (v(outp) - v(outn))/2
let iin_a = (v(srcp) - v(inp) - v(srcn) + v(inn))/2e3
setplot new
alterparam drive_in = 0
alterparam drive_out = 1
reset
ac lin 1 10meg 10meg
let vin_b = (v(inp) - v(inn))/2
let vout_b = (v(outp) - v(outn))/2
let iin_b = (v(srcp) - v(inp) - v(srcn) + v(inn))/2e3
let det = {$input_run}.vin_a*vout_b - vin_b*{$input_run}.vout_a
let y11 = ({$input_run}.iin_a*vout_b - iin_b*{$input_run}.vout_a)/det
let y12 = ({$input_run}.vin_a*iin_b - vin_b*{$input_run}.iin_a)/det
let omega = 2*pi*real(frequency)
let input_cap = 1e15*imag(y11)/omega
let reverse_cap = -1e15*imag(y12)/omega
echo "input_cap_ff = $&input_cap"
echo "output_input_cap_ff = $&reverse_cap"

* incremental gain over +-200 mV at codes 0 and 15 and the default code
* Every analysis starts from an empty plot list, so a failed one leaves no old vector behind.
set gain_codes = ( 0 15 )
if default_code > 0
  if default_code < 15
    set gain_codes = ( 0 $&default_code 15 )
  end
end
set worst = 0
foreach c $gain_codes
  alterparam code = $c
  reset
  destroy all
  dc vdif -0.2 0.2 0.01
  let ginc = deriv(v(outp) - v(outn))
  let gmid = ginc[20]
  let dev = 100*vecmax(abs(ginc/gmid - 1))
  echo "deviation_code$c = $&dev"
  if dev > $worst
    set worst = "$&dev"
  end
end
echo "deviation_pct = $worst"

* smallest drain-source voltage over the sweep at the default code
* The positive side sees both ends of the swing, so it stands for both sides.
alterparam code = $&default_code
reset
destroy all
dc vdif -0.2 0.2 0.01
let source_min = vecmin(v(vdd) - v(outp))
let tail_min = vecmin(v(vdd) - v(xcore.xamp.sp))
let pair_min = vecmin(v(xcore.xamp.sp) - v(xcore.xamp.dp))
let out_min = vecmin(v(outp))
let out_max = vecmax(v(outp))
let diode_max = vecmax(v(xcore.xamp.dp))
echo "headroom_source_v = $&source_min"
echo "headroom_tail_v = $&tail_min"
echo "headroom_pair_v = $&pair_min"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "fold_diode_max_v = $&diode_max"

* gain at zero input for every code, largest step and span against the default code
set stepmax = 0
set falls = 0
set n = 0
while $n < 16
  alterparam code = $n
  reset
  destroy all
  dc vdif -0.005 0.005 0.005
  let vo = v(outp) - v(outn)
  let gn = (vo[2] - vo[0])/0.01
  echo "g_code$n = $&gn"
  if $n = 0
    set g0 = "$&gn"
  else
    let step = 100*(gn - $gprev)/$gprev
    if step < 0
      let falls = $falls + 1
      set falls = "$&falls"
    end
    if abs(step) > $stepmax
      let stepabs = abs(step)
      set stepmax = "$&stepabs"
    end
  end
  if $n = $&default_code
    set gdefault = "$&gn"
  end
  set gprev = "$&gn"
  let n = $n + 1
  set n = "$&n"
end
let span_low = 100*($g0/$gdefault - 1)
let span_high = 100*($gprev/$gdefault - 1)
echo "g_step_max_pct = $stepmax"
echo "g_falling_steps = $falls"
echo "g_span_low_pct = $&span_low"
echo "g_span_high_pct = $&span_high"
.endc

.end
