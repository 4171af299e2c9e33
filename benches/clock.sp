Phase lines of the filter
* The clock generator drives the drawn phase lines and every switch gate of
* the extracted filter, and the edges are read on the phase nets there.

.include ../cells/caps.spice
.include fixture.spice
.include stimulus.spice

* input at its common mode through the 2 kOhm source
RSP vcmsrc inp 1k
RSN vcmsrc inn 1k
VCM vcmsrc 0 {vcm}

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 biquad

.control
set num_threads=1
save v(vdd) v(xdut.p1) v(xdut.p1b) v(xdut.p2) v(xdut.p2b)
tran 2p 42n

* levels
let vsupply = v(vdd)[0]
let half = vsupply/2
let low = 0.1*vsupply
let high = 0.9*vsupply

* non-overlap gaps in the third cycle, P1 falling near 26 ns
meas tran p1_fall when v(xdut.p1)=$&half fall=1 from=24n
meas tran p2_rise when v(xdut.p2)=$&half rise=1 from=24n
meas tran p2_fall when v(xdut.p2)=$&half fall=1 from=29n
meas tran p1_rise when v(xdut.p1)=$&half rise=1 from=29n
meas tran p1b_rise when v(xdut.p1b)=$&half rise=1 from=24n
meas tran p2b_fall when v(xdut.p2b)=$&half fall=1 from=24n
meas tran p2b_rise when v(xdut.p2b)=$&half rise=1 from=29n
meas tran p1b_fall when v(xdut.p1b)=$&half fall=1 from=29n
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
meas tran p1_tr trig v(xdut.p1) val=$&low rise=1 td=29n targ v(xdut.p1) val=$&high rise=1 td=29n
meas tran p1_tf trig v(xdut.p1) val=$&high fall=1 td=24n targ v(xdut.p1) val=$&low fall=1 td=24n
meas tran p1b_tr trig v(xdut.p1b) val=$&low rise=1 td=24n targ v(xdut.p1b) val=$&high rise=1 td=24n
meas tran p1b_tf trig v(xdut.p1b) val=$&high fall=1 td=29n targ v(xdut.p1b) val=$&low fall=1 td=29n
meas tran p2_tr trig v(xdut.p2) val=$&low rise=1 td=24n targ v(xdut.p2) val=$&high rise=1 td=24n
meas tran p2_tf trig v(xdut.p2) val=$&high fall=1 td=29n targ v(xdut.p2) val=$&low fall=1 td=29n
meas tran p2b_tr trig v(xdut.p2b) val=$&low rise=1 td=29n targ v(xdut.p2b) val=$&high rise=1 td=29n
meas tran p2b_tf trig v(xdut.p2b) val=$&high fall=1 td=24n targ v(xdut.p2b) val=$&low fall=1 td=24n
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

print gap_min_ps gap_max_ps edge_max_ps skew_max_ps
.endc
.end
