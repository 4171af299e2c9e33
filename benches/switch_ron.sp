* Switch on-resistance over each node window

* Chosen sizes (wn and wp in um, l = 0.13 um), read from the slow-corner rows
* of tables/tgate_ron.csv. A branch settles to 0.01 % in a 4.6 ns phase when
* its time constant stays below 0.5 ns. CRf must stay below 700 Ohm at slow.
*
*   switch            wn    wp    conducts
*   CR1 input side    1.0   0.5   NMOS, 1 kOhm of source in series
*   CR1 X side        0.5   4.0   PMOS
*   CRf X side        2.0   40    PMOS, 9 fingers
*   CRf output side   2.0   40    PMOS, 9 fingers
*   CR2 Y side        1.0   0.5   NMOS
*   CR2 VCMI side     1.0   0.5   NMOS
*   load output side  0.5   2.0   PMOS
*   load far side     0.5   2.0   PMOS, as the CR1 X side

vdd vdd 0 {vdd}

* switches, closed from the rails
xin   in   in_f   vdd 0 vdd 0 tgate wn=1u   wp=0.5u
xx    x    x_f    vdd 0 vdd 0 tgate wn=0.5u wp=4u
xcrfx crfx crfx_f vdd 0 vdd 0 tgate wn=2u   wp=40u
xcrfo out  out_f  vdd 0 vdd 0 tgate wn=2u   wp=40u
xy    y    y_f    vdd 0 vdd 0 tgate wn=1u wp=0.5u
xvcmi vcmi vcmi_f vdd 0 vdd 0 tgate wn=1u wp=0.5u
xload load load_f vdd 0 vdd 0 tgate wn=0.5u wp=2u
xfar  far  far_f  vdd 0 vdd 0 tgate wn=0.5u wp=2u

* node sources, a fixed centre plus a swept offset, and 1 mV probes
* The centres are the typical common modes of the filter: X 0.75 V, the
* output 0.8 V, Y and VCMI 0.3 V, each swept by +-0.1 V.
vin   in   in_c   {vcm}
vx    x    x_c    0.75
vcrfx crfx crfx_c 0.75
vout  out  out_c  0.8
vy    y    y_c    0.3
vvcmi vcmi vcmi_c 0.3
vload load load_c 0.8
vfar  far  far_c  0.75
vwin   in_c   0 0
vwx    x_c    0 0
vwcrfx crfx_c 0 0
vwout  out_c  0 0
vwy    y_c    0 0
vwvcmi vcmi_c 0 0
vwload load_c 0 0
vwfar  far_c  0 0
vpin   in_f   in   1m
vpx    x_f    x    1m
vpcrfx crfx_f crfx 1m
vpcrfo out_f  out  1m
vpy    y_f    y    1m
vpvcmi vcmi_f vcmi 1m
vpload load_f load 1m
vpfar  far_f  far  1m

.control
set num_threads=1

* sweep each switch over its window
dc vwin -0.1 0.1 0.005
let worst = vecmax(1m/abs(i(vpin)))
echo "ron_in_ohm = $&worst"
dc vwx -0.1 0.1 0.005
let worst = vecmax(1m/abs(i(vpx)))
echo "ron_x_ohm = $&worst"
dc vwcrfx -0.1 0.1 0.005
let worst = vecmax(1m/abs(i(vpcrfx)))
echo "ron_crf_x_ohm = $&worst"
set crf_x = $&worst
dc vwout -0.15 0.15 0.005
let worst = vecmax(1m/abs(i(vpcrfo)))
echo "ron_crf_out_ohm = $&worst"
set crf_out = $&worst
dc vwy -0.1 0.1 0.005
let worst = vecmax(1m/abs(i(vpy)))
echo "ron_y_ohm = $&worst"
dc vwvcmi -0.1 0.1 0.005
let worst = vecmax(1m/abs(i(vpvcmi)))
echo "ron_vcmi_ohm = $&worst"
dc vwload -0.15 0.15 0.005
let worst = vecmax(1m/abs(i(vpload)))
echo "ron_load_ohm = $&worst"
dc vwfar -0.1 0.1 0.005
let worst = vecmax(1m/abs(i(vpfar)))
echo "ron_load_far_ohm = $&worst"

* worse of the two CRf switches
let crf = vector(2)
let crf[0] = $crf_x
let crf[1] = $crf_out
let worst = vecmax(crf)
echo "ron_crf_max_ohm = $&worst"
.endc
.end
