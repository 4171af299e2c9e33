* Clock generator alone into its switch load and drawn phase lines

.include ../cells/sw_input.spice
.include ../cells/sw_x.spice
.include ../cells/sw_feedback.spice
.include ../cells/sw_y.spice
.include ../cells/sw_next_in.spice
.include ../cells/sw_next_x.spice

vdd vdd 0 {vdd}
vbody body 0 {vdd}

* bench clock, 100 MHz with 50 ps edges through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 1n 50p 50p 4.95n 10n)
rclk clk_src clk 50

xdut vdd 0 clk p1 p1b p2 p2b clkgen

* Phase line wiring outside the clock generator, gates excluded: each phase net's
* wiring in the merged extraction of the drawn filter (P1 67.9, P1B 65.2, P2 71.9 and
* P2B 74.7 fF) less the clock generator's own wiring on it in the cell's extraction
* (30.1, 21.9, 27.5 and 23.2 fF), which the clock generator's netlist already holds
cw1 p1 0 37.8f
cw1b p1b 0 43.3f
cw2 p2 0 44.4f
cw2b p2b 0 51.5f

* node biases for the switch terminals
vbin bias_in 0 {vcm}
vbx bias_x 0 0.8
vbout bias_out 0 0.85
vby bias_y 0 0.2

* phase 1 switches, both sides: CR1 input, CRf output, CR2 Y, load output
xs1p_in  s1p_in  s1p_cr1  p1 p1b body 0 sw_input
xs1p_crf s1p_out s1p_crf  p1 p1b body 0 sw_feedback
xs1p_y   s1p_y   s1p_cr2  p1 p1b body 0 sw_y
xs1p_ld  s1p_out s1p_load p1 p1b body 0 sw_next_in
xs1n_in  s1n_in  s1n_cr1  p1 p1b body 0 sw_input
xs1n_crf s1n_out s1n_crf  p1 p1b body 0 sw_feedback
xs1n_y   s1n_y   s1n_cr2  p1 p1b body 0 sw_y
xs1n_ld  s1n_out s1n_load p1 p1b body 0 sw_next_in

* phase 2 switches, both sides: CR1 X, CRf X, CR2 VCMI, load far
xs2p_x   s2p_x    s1p_cr1  p2 p2b body 0 sw_x
xs2p_crf s2p_x    s1p_crf  p2 p2b body 0 sw_feedback
xs2p_vc  s2p_vcmi s1p_cr2  p2 p2b body 0 sw_y
xs2p_ld  s2p_far  s1p_load p2 p2b body 0 sw_next_x
xs2n_x   s2n_x    s1n_cr1  p2 p2b body 0 sw_x
xs2n_crf s2n_x    s1n_crf  p2 p2b body 0 sw_feedback
xs2n_vc  s2n_vcmi s1n_cr2  p2 p2b body 0 sw_y
xs2n_ld  s2n_far  s1n_load p2 p2b body 0 sw_next_x

* node capacitors, each held at its common mode through 100 kOhm
cs1p_in   s1p_in   0 1p
cs1p_out  s1p_out  0 1p
cs1p_y    s1p_y    0 1p
cs1p_cr1  s1p_cr1  0 39f
cs1p_crf  s1p_crf  0 330f
cs1p_cr2  s1p_cr2  0 35f
cs1p_load s1p_load 0 39f
cs2p_x    s2p_x    0 1p
cs2p_vcmi s2p_vcmi 0 1p
cs2p_far  s2p_far  0 1p
cs1n_in   s1n_in   0 1p
cs1n_out  s1n_out  0 1p
cs1n_y    s1n_y    0 1p
cs1n_cr1  s1n_cr1  0 39f
cs1n_crf  s1n_crf  0 330f
cs1n_cr2  s1n_cr2  0 35f
cs1n_load s1n_load 0 39f
cs2n_x    s2n_x    0 1p
cs2n_vcmi s2n_vcmi 0 1p
cs2n_far  s2n_far  0 1p
rs1p_in   s1p_in   bias_in  100k
rs1p_out  s1p_out  bias_out 100k
rs1p_y    s1p_y    bias_y   100k
rs2p_x    s2p_x    bias_x   100k
rs2p_vcmi s2p_vcmi bias_y   100k
rs2p_far  s2p_far  bias_x   100k
rs1n_in   s1n_in   bias_in  100k
rs1n_out  s1n_out  bias_out 100k
rs1n_y    s1n_y    bias_y   100k
rs2n_x    s2n_x    bias_x   100k
rs2n_vcmi s2n_vcmi bias_y   100k
rs2n_far  s2n_far  bias_x   100k

.control
set num_threads=1
save v(vdd) i(vdd) v(p1) v(p1b) v(p2) v(p2b)
tran 2p 42n

* levels
let vsupply = v(vdd)[0]
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* non-overlap gaps in the third cycle, P1 falling near 26 ns
meas tran p1_fall when v(p1)=$&half fall=1 from=24n
meas tran p2_rise when v(p2)=$&half rise=1 from=24n
meas tran p2_fall when v(p2)=$&half fall=1 from=29n
meas tran p1_rise when v(p1)=$&half rise=1 from=29n
meas tran p1b_rise when v(p1b)=$&half rise=1 from=24n
meas tran p2b_fall when v(p2b)=$&half fall=1 from=24n
meas tran p2b_rise when v(p2b)=$&half rise=1 from=29n
meas tran p1b_fall when v(p1b)=$&half fall=1 from=29n
let gaps = vector(2)
let gaps[0] = p2_rise - p1_fall
let gaps[1] = p1_rise - p2_fall
let gap_min_ps = 1e12*vecmin(gaps)
let gap_max_ps = 1e12*vecmax(gaps)

* complementary pair alignment
let skews = vector(4)
let skews[0] = abs(p1b_rise - p1_fall)
let skews[1] = abs(p1b_fall - p1_rise)
let skews[2] = abs(p2b_rise - p2_fall)
let skews[3] = abs(p2b_fall - p2_rise)
let skew_max_ps = 1e12*vecmax(skews)

* 10-90 % edges of every output
meas tran p1_tr trig v(p1) val=$&low rise=1 td=29n targ v(p1) val=$&high rise=1 td=29n
meas tran p1_tf trig v(p1) val=$&high fall=1 td=24n targ v(p1) val=$&low fall=1 td=24n
meas tran p1b_tr trig v(p1b) val=$&low rise=1 td=24n targ v(p1b) val=$&high rise=1 td=24n
meas tran p1b_tf trig v(p1b) val=$&high fall=1 td=29n targ v(p1b) val=$&low fall=1 td=29n
meas tran p2_tr trig v(p2) val=$&low rise=1 td=24n targ v(p2) val=$&high rise=1 td=24n
meas tran p2_tf trig v(p2) val=$&high fall=1 td=29n targ v(p2) val=$&low fall=1 td=29n
meas tran p2b_tr trig v(p2b) val=$&low rise=1 td=29n targ v(p2b) val=$&high rise=1 td=29n
meas tran p2b_tf trig v(p2b) val=$&high fall=1 td=24n targ v(p2b) val=$&low fall=1 td=24n
let edges = vector(8)
let edges[0] = p1_tr
let edges[1] = p1_tf
let edges[2] = p1b_tr
let edges[3] = p1b_tf
let edges[4] = p2_tr
let edges[5] = p2_tf
let edges[6] = p2b_tr
let edges[7] = p2b_tf
let edge_max_ps = 1e12*vecmax(edges)

* supply power over two cycles after the lead-in
meas tran supply_current avg i(vdd) from=21n to=41n
let clock_power_uw = -1e6*supply_current*vsupply

print gap_min_ps gap_max_ps edge_max_ps skew_max_ps clock_power_uw
.endc
.end
