Impulse response of the filter
* One differential input sample of 300 mV in the phase 1 that ends near
* 3505 ns, after a 3.5 us lead-in for the common mode and offsets to settle,
* then 5 us of response. The post script samples at the end of phase 1.
* The lead-in is long because a mismatch sample starts several millivolts
* away from its own output offset and rings out at the filter's own Q.

.include ../cells/caps.spice
.include ../cells/core.spice
.include ../cells/biquad.spice
.include fixture.spice
.include stimulus.spice

* impulse from a 2 kOhm differential source
VINP sp 0 PULSE({vcm} {vcm+0.15} 3497.45n 100p 100p 9.9n 1)
VINN sn 0 PULSE({vcm} {vcm-0.15} 3497.45n 100p 100p 9.9n 1)
RSP sp inp 1k
RSN sn inn 1k

XDUT vdd 0 inp inn outp outn clk ibias trim0 trim1 trim2 trim3 biquad

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.p1)
tran 20p 8.55u 0 200p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata response.dat vout vin p1
.endc
.end
