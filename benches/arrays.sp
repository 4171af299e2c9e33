Capacitor arrays, capacitance of every capacitor at 1 MHz
* Each port is driven in turn while the others are held at AC ground, and each
* capacitor is read from the current into the port at its other plate. The ratio
* error compares every capacitor with its drawn value after the common scale of
* the corner is taken out, so it measures the wiring and the layout alone.

.include arrays_design.spice

XARRAYS rfp rfn xp xn yp yn vss arrays

VRFP rfp 0 dc 0 ac 0
VRFN rfn 0 dc 0 ac 0
VXP xp 0 dc 0 ac 0
VXN xn 0 dc 0 ac 0
VYP yp 0 dc 0 ac 0
VYN yn 0 dc 0 ac 0
VVSS vss 0 dc 0 ac 0

.control
set num_threads=1
let scale = 1e15 / (2 * pi * 1e6)

* drive one port at a time and read the plates around it
alter vrfp ac = 1
ac lin 1 1meg 1meg
let value = imag(i(vvss)) * scale
set crfp = "$&value"
alter vrfp ac = 0
alter vrfn ac = 1
ac lin 1 1meg 1meg
let value = imag(i(vvss)) * scale
set crfn = "$&value"
alter vrfn ac = 0
alter vxp ac = 1
ac lin 1 1meg 1meg
let value = imag(i(vvss)) * scale
set c1p = "$&value"
let value = imag(i(vyp)) * scale
set c2p = "$&value"
alter vxp ac = 0
alter vxn ac = 1
ac lin 1 1meg 1meg
let value = imag(i(vvss)) * scale
set c1n = "$&value"
let value = imag(i(vyn)) * scale
set c2n = "$&value"
alter vxn ac = 0
alter vyp ac = 1
ac lin 1 1meg 1meg
let value = imag(i(vyn)) * scale
set c3 = "$&value"
let value = imag(i(vvss)) * scale
set yp_vss = "$&value"
alter vyp ac = 0
alter vyn ac = 1
ac lin 1 1meg 1meg
let value = imag(i(vvss)) * scale
set yn_vss = "$&value"

* gather the measured and drawn values in one plot
let measured = vector(7)
let drawn = vector(7)
let measured[0] = $crfp
let measured[1] = $crfn
let measured[2] = $c1p
let measured[3] = $c1n
let measured[4] = $c2p
let measured[5] = $c2n
let measured[6] = $c3
let drawn[0] = design_crf
let drawn[1] = design_crf
let drawn[2] = design_c1
let drawn[3] = design_c1
let drawn[4] = design_c2
let drawn[5] = design_c2
let drawn[6] = design_c3

* take out the common scale, then the largest ratio error
let common = mean(measured) / mean(drawn)
let error = 100 * abs(measured / (common * drawn) - 1)
let ratio_error = vecmax(error)

* largest difference between the halves
let halves = vector(3)
let halves[0] = abs($crfp / $crfn - 1)
let halves[1] = abs($c1p / $c1n - 1)
let halves[2] = abs($c2p / $c2n - 1)
let mismatch = 100 * vecmax(halves)
let y_mismatch = 100 * abs($yp_vss / $yn_vss - 1)

echo "crfp_ff = $crfp"
echo "crfn_ff = $crfn"
echo "c1p_ff = $c1p"
echo "c1n_ff = $c1n"
echo "c2p_ff = $c2p"
echo "c2n_ff = $c2n"
echo "c3_ff = $c3"
echo "yp_vss_ff = $yp_vss"
echo "yn_vss_ff = $yn_vss"
echo "scale = $&common"
echo "ratio_error_pct = $&ratio_error"
echo "mismatch_pct = $&mismatch"
echo "y_mismatch_pct = $&y_mismatch"
.endc

.end
