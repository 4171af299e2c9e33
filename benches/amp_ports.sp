Amplifier ports at the default code
* Output conductance, the input two-port at 10 MHz and the DC transfer over
* +-200 mV differential input, with the inputs fed through 1 kOhm as in the
* gain bench and the filter's load on each output.

.include default_code.spice
.param code={default_code}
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

* load per side: CRf, the next stage and wiring
CLP outp 0 0.7p
CLN outn 0 0.7p

* small-signal probe for the output conductance
IPROBE 0 outp dc 0 ac {probe}

* differential drive into the outputs for the reverse admittance
IOUTP 0 outp dc 0 ac {drive_out/2}
IOUTN 0 outn dc 0 ac {drive_out/2} 180

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output conductance per side, input held by the sources
destroy all
ac lin 1 1k 1k
let gout_ms = 1e3/abs(v(outp))
echo "gout_ms = $&gout_ms"

* input two-port of the differential half circuit at 10 MHz
* One run drives the inputs and one the outputs, solved for y11 and y12.
* input_cap_ff is y11 per side with the outputs at AC ground, and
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

* DC transfer for the gain polynomial, differential input at the core's pins
destroy all
alterparam drive_out = 0
reset
dc vdif -0.2 0.2 0.01
let vin = v(inp) - v(inn)
let vout = v(outp) - v(outn)
wrdata transfer.dat vin vout
.endc

.end
