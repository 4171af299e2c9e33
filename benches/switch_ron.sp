* Switch on-resistance over each node window

* Chosen sizes (wn and wp in um, l = 0.13 um), read from the slow-corner rows
* of tables/tgate_ron.csv. A branch settles to 0.01 % in a 4.6 ns phase when
* its time constant stays below 0.5 ns. CRf must stay below 700 Ohm at slow.
*
*   switch            wn    wp    conducts
*   CR1 input side    1.0   0.5   NMOS, 1 kOhm of source in series
*   CR1 X side        0.5   6.0   PMOS, 3 fingers
*   CRf X side        2.0   39.96 PMOS, 9 fingers
*   CRf output side   2.0   39.96 PMOS, 9 fingers
*   CR2 Y side        1.0   0.5   NMOS
*   CR2 VCMI side     1.0   0.5   NMOS
*   load output side  0.5   5.0   PMOS
*   load far side     0.5   3.0   PMOS

.include ../cells/caps.spice
.include default_code.spice

.csparam vcm={vcm}

vdd vdd 0 {vdd}

* amplifier core at the default code, inputs at VCMI through 1 kOhm per side
IBIAS vdd ibias 10u
VT0 trim0 0 {vdd*(default_code-2*floor(default_code/2))}
VT1 trim1 0 {vdd*(floor(default_code/2)-2*floor(default_code/4))}
VT2 trim2 0 {vdd*(floor(default_code/4)-2*floor(default_code/8))}
VT3 trim3 0 {vdd*floor(default_code/8)}
RSP vcmi inp 1k
RSN vcmi inn 1k
XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* branch capacitors, each on its own AC source
VCR1 cr1 0 dc 0 ac 1
XCR1 cr1 0 cap_cr1
VCRF crf 0 dc 0 ac 1
XCRF crf 0 cap_crf
VCR2 cr2 0 dc 0 ac 1
XCR2 cr2 0 cap_cr2

* switches, closed from the rails
xin   sw_in   sw_in_f   vdd 0 vdd 0 sw_input
xx    sw_x    sw_x_f    vdd 0 vdd 0 sw_x
xcrfx sw_crfx sw_crfx_f vdd 0 vdd 0 sw_feedback
xcrfo sw_out  sw_out_f  vdd 0 vdd 0 sw_feedback
xy    sw_y    sw_y_f    vdd 0 vdd 0 sw_y
xvcmi sw_vcmi sw_vcmi_f vdd 0 vdd 0 sw_y
xload sw_load sw_load_f vdd 0 vdd 0 sw_next_in
xfar  sw_far  sw_far_f  vdd 0 vdd 0 sw_next_x

* node sources, swept over each window, and 1 mV probes
vin   sw_in   0 0
vx    sw_x    0 0
vcrfx sw_crfx 0 0
vout  sw_out  0 0
vy    sw_y    0 0
vvcmi sw_vcmi 0 0
vload sw_load 0 0
vfar  sw_far  0 0
vpin   sw_in_f   sw_in   1m
vpx    sw_x_f    sw_x    1m
vpcrfx sw_crfx_f sw_crfx 1m
vpcrfo sw_out_f  sw_out  1m
vpy    sw_y_f    sw_y    1m
vpvcmi sw_vcmi_f sw_vcmi 1m
vpload sw_load_f sw_load 1m
vpfar  sw_far_f  sw_far  1m

.control
set num_threads=1

* common modes of the filter from the core's operating point
destroy all
op
let out_cm = (v(outp) + v(outn))/2
let vcmi_cm = v(vcmi)
set centre_out = "$&out_cm"
set centre_vcmi = "$&vcmi_cm"

* branch capacitances at this corner
destroy all
ac lin 1 1meg 1meg
let cr1 = abs(imag(i(vcr1)))/(2*pi*1e6)
let crf = abs(imag(i(vcrf)))/(2*pi*1e6)
let cr2 = abs(imag(i(vcr2)))/(2*pi*1e6)
let cr1_ff = 1e15*cr1
let crf_ff = 1e15*crf
let cr2_ff = 1e15*cr2
echo "cap_cr1_ff = $&cr1_ff"
echo "cap_crf_ff = $&crf_ff"
echo "cap_cr2_ff = $&cr2_ff"
set cap_cr1 = "$&cr1"
set cap_crf = "$&crf"
set cap_cr2 = "$&cr2"

* X after CR1 from the input and CRf from the output share their charge
let x_cm = (cr1*vcm + crf*$centre_out)/(cr1 + crf)
set centre_x = "$&x_cm"
echo "centre_in_v = $&vcm"
echo "centre_x_v = $centre_x"
echo "centre_out_v = $centre_out"
echo "centre_y_v = $centre_vcmi"
echo "centre_vcmi_v = $centre_vcmi"
echo "centre_far_v = $centre_out"

* CR1 input side, with the source resistance
destroy all
let low = vcm - 0.1
let high = vcm + 0.1
dc vin $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpin)))
let tau = 1e12*(worst + 1k)*$cap_cr1
echo "ron_in_ohm = $&worst"
echo "tau_in_ps = $&tau"

* CR1 X side
destroy all
let low = $centre_x - 0.1
let high = $centre_x + 0.1
dc vx $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpx)))
let tau = 1e12*worst*$cap_cr1
echo "ron_x_ohm = $&worst"
echo "tau_x_ps = $&tau"

* CRf X side
destroy all
let low = $centre_x - 0.1
let high = $centre_x + 0.1
dc vcrfx $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpcrfx)))
let tau = 1e12*worst*$cap_crf
echo "ron_crf_x_ohm = $&worst"
echo "tau_crf_x_ps = $&tau"
set crf_x = "$&worst"

* CRf output side
destroy all
let low = $centre_out - 0.15
let high = $centre_out + 0.15
dc vout $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpcrfo)))
let tau = 1e12*worst*$cap_crf
echo "ron_crf_out_ohm = $&worst"
echo "tau_crf_out_ps = $&tau"
set crf_out = "$&worst"

* CR2 Y side
destroy all
let low = $centre_vcmi - 0.1
let high = $centre_vcmi + 0.1
dc vy $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpy)))
let tau = 1e12*worst*$cap_cr2
echo "ron_y_ohm = $&worst"
echo "tau_y_ps = $&tau"

* CR2 VCMI side
destroy all
let low = $centre_vcmi - 0.1
let high = $centre_vcmi + 0.1
dc vvcmi $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpvcmi)))
let tau = 1e12*worst*$cap_cr2
echo "ron_vcmi_ohm = $&worst"
echo "tau_vcmi_ps = $&tau"

* load output side, a CR1 copy
destroy all
let low = $centre_out - 0.15
let high = $centre_out + 0.15
dc vload $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpload)))
let tau = 1e12*worst*$cap_cr1
echo "ron_load_ohm = $&worst"
echo "tau_load_ps = $&tau"

* load far side, on the next stage's X at the output common mode
destroy all
let low = $centre_out - 0.1
let high = $centre_out + 0.1
dc vfar $&low $&high 0.005
let worst = vecmax(1m/abs(i(vpfar)))
let tau = 1e12*worst*$cap_cr1
echo "ron_load_far_ohm = $&worst"
echo "tau_load_far_ps = $&tau"

* worse of the two CRf switches
let crf_both = vector(2)
let crf_both[0] = $crf_x
let crf_both[1] = $crf_out
let worst = vecmax(crf_both)
echo "ron_crf_max_ohm = $&worst"
.endc
.end
