Impulse response of the filter
* One differential input sample of 300 mV in the phase 1 that ends 5 ns after
* the lead-in, then 5 us of response. The post script samples at the end of
* phase 1 and checks that the last 1 us of the lead-in is flat.

.include ../cells/caps.spice
.include fixture.spice
.include stimulus.spice

* lead-in, a whole number of clock periods
* A mismatch sample starts several millivolts away from its own output offset
* and rings out at the filter's own Q about as long as an impulse response
* does, so it needs 4.5 us to keep the baseline flat. One sample at fast
* moved 3.0 % with 3.5 us. The trim bench shortens the lead-in where the run
* starts near its operating point.
.param lead=4.5u
.csparam lead={lead}

* impulse from a 2 kOhm differential source
VINP sp 0 PULSE({vcm} {vcm+0.15} {lead-2.55n} 100p 100p 9.9n 1)
VINN sn 0 PULSE({vcm} {vcm-0.15} {lead-2.55n} 100p 100p 9.9n 1)
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 biquad

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.p1)
save v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn) v(xdut.vcmi) v(xload.xp) v(xload.xn)
let stop = lead + 5u
tran 20p $&stop 0 200p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata response.dat vout vin p1

* print the floating nodes at the end, the end of a phase 2
let last = length(time) - 1
let xp_end = v(xdut.xp)[last]
let xn_end = v(xdut.xn)[last]
let yp_end = v(xdut.yp)[last]
let yn_end = v(xdut.yn)[last]
let vcmi_end = v(xdut.vcmi)[last]
let loadp_end = v(xload.xp)[last]
let loadn_end = v(xload.xn)[last]
print xp_end
print xn_end
print yp_end
print yn_end
print vcmi_end
print loadp_end
print loadn_end
.endc
.end
