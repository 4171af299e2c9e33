Supply power of the filter
* The whole filter runs the pilot at the default code. The bench current
* IBIAS is drawn from VDD, so it is counted. The next stage has its own supply.

.include ../cells/caps.spice
.include fixture.spice
.include stimulus.spice

* pilot from a 2 kOhm differential source
VINP sp 0 SIN({vcm} 0.05 1meg)
VINN sn 0 SIN({vcm} -0.05 1meg)
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 biquad

.control
set num_threads=1
save i(VDD) v(vdd)
tran 20p 3u 0 200p
let supply = -i(VDD) * v(vdd)
meas tran total_w avg supply from=2u to=3u
let total_mw = total_w * 1e3
echo "total_mw = $&total_mw"
.endc
.end
