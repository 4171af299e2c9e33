Pilot tone through the filter
* A 200 mV pp differential 1 MHz pilot at the default code, 3 us of lead-in,
* then two periods that the post script fits at the end of phase 1.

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
save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) v(xdut.xp) v(xdut.xn) v(xdut.yp) v(xdut.yn)
tran 20p 5u 0 200p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(xdut.p1)
let xcm = (v(xdut.xp) + v(xdut.xn)) / 2
let ycm = (v(xdut.yp) + v(xdut.yn)) / 2
meas tran x_cm_v avg xcm from=3u to=5u
meas tran y_cm_v avg ycm from=3u to=5u
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata tone.dat vout vin p1
.endc
.end
