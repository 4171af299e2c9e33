Amplifier gain at the end of phase 1, every trim code
* The core drives the filter's load while its input steps between two levels, two
* periods each, at every code in turn. The clock generator drives every switch of the
* filter, because the edge rate sets how a switch's channel charge divides. The block script reads the
* output and the input where phase 1 starts to fall, and the CRf plate in the gap
* after it, and appends the trim pins and the input, which follow the code schedule.

.include ../cells/caps.spice
.include fixture.spice

.param xcm=0.7464

* supply and bench current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* 100 MHz bench clock, CLK high is phase 1
VCK ckraw 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
RCK ckraw clk 50
XCLK vdd 0 clk p1 p1b p2 p2b clkgen

* differential input around VCMI, 1 kOhm per side
EINP srcp vcmi dif 0 0.5
EINN srcn vcmi dif 0 -0.5
RSP srcp inp 1k
RSN srcn inn 1k

* trim pins through the fixture's 1 kOhm
RT0 t0src trim0 1k
RT1 t1src trim1 1k
RT2 t2src trim2 1k
RT3 t3src trim3 1k

XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* CR2 branches on the amplifier inputs, toggling to VCMI
XS5P inp r2p p1 p1b vdd 0 sw_y
XS6P r2p vcmi p2 p2b vdd 0 sw_y
XCR2P r2p 0 cap_cr2
XS5N inn r2n p1 p1b vdd 0 sw_y
XS6N r2n vcmi p2 p2b vdd 0 sw_y
XCR2N r2n 0 cap_cr2

* X nodes of the filter at their common mode, behind C2-sized capacitors
VXP xsp 0 {xcm}
VXN xsn 0 {xcm}
RXP xsp xp 1k
RXN xsn xn 1k
CXP xp 0 2p
CXN xn 0 2p

* CRf branches, on the output in phase 1 and on X in phase 2
XS3P outp rfp p1 p1b vdd 0 sw_feedback
XS4P rfp xp p2 p2b vdd 0 sw_feedback
XCRFP rfp 0 cap_crf
XS3N outn rfn p1 p1b vdd 0 sw_feedback
XS4N rfn xn p2 p2b vdd 0 sw_feedback
XCRFN rfn 0 cap_crf

* CR1 branches, sampling the input common mode
VIN vin 0 {vcm}
RINP vin inrp 1k
RINN vin inrn 1k
XS1P inrp r1p p1 p1b vdd 0 sw_input
XS2P r1p xp p2 p2b vdd 0 sw_x
XCR1P r1p 0 cap_cr1
XS1N inrn r1n p1 p1b vdd 0 sw_input
XS2N r1n xn p2 p2b vdd 0 sw_x
XCR1N r1n 0 cap_cr1

* next stage as the load, clocked from the bench as in the filter's fixture
VDDL vddl 0 {vdd}
VL1 l1src 0 PULSE(0 {vdd} 0.25n 50p 50p 4.4n 10n)
VL1B l1bsrc 0 PULSE({vdd} 0 0.25n 50p 50p 4.4n 10n)
VL2 l2src 0 PULSE(0 {vdd} 5.25n 50p 50p 4.7n 10n)
VL2B l2bsrc 0 PULSE({vdd} 0 5.25n 50p 50p 4.7n 10n)
RL1 l1src lp1 50
RL1B l1bsrc lp1b 50
RL2 l2src lp2 50
RL2B l2bsrc lp2b 50
XLOAD vddl 0 outp outn lp1 lp1b lp2 lp2b nextstage

* output wiring, estimate
CWOP outp 0 20f
CWON outn 0 20f

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(p1) v(p2) v(rfp) v(rfn) v(vcmi)
tran 20p $&stop 0 200p
let vout = v(outp) - v(outn)
let vin = v(inp) - v(inn)
let p1 = v(p1)
let p2 = v(p2)
let rf = v(rfp) - v(rfn)
let vcmi = v(vcmi)
let ocm = (v(outp) + v(outn))/2
set wr_singlescale
set numdgt=12
set wr_vecnames
wrdata phase_gain.dat vout vin p1 p2 rf vcmi ocm
.endc
.end
