* Bench supplies, clock, bias current and trim pins
* The next stage runs from vddl, so the filter's own supply is VDD alone.
* Its clock comes from the bench, to keep a second clock generator out of
* every run.

.include default_code.spice
.param code={default_code}
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* supplies and bias current, drawn from VDD
VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}
IBIAS vdd ibias 10u

* 100 MHz clock, CLK high is phase 1
VCLK clksrc 0 PULSE(0 {vdd} 0 50p 50p 4.95n 10n)
RCLK clksrc clk 50

* trim pins, static
VT0 t0src 0 {vdd*bit0}
VT1 t1src 0 {vdd*bit1}
VT2 t2src 0 {vdd*bit2}
VT3 t3src 0 {vdd*bit3}
RT0 t0src trim0 1k
RT1 t1src trim1 1k
RT2 t2src trim2 1k
RT3 t3src trim3 1k

* next stage as the load, clocked from the bench in step with CLK
* Its phase 2 ends on the rising edge of CLK, so that it costs no time steps
* of its own. Leave the other edges where they are: moving the start of its
* phase 2 onto the falling edge of CLK moved the bandwidth by 1 % through the
* time steps alone.
VL1 l1src 0 PULSE(0 {vdd} 0.25n 50p 50p 4.4n 10n)
VL1B l1bsrc 0 PULSE({vdd} 0 0.25n 50p 50p 4.4n 10n)
VL2 l2src 0 PULSE(0 {vdd} 5.25n 50p 50p 4.7n 10n)
VL2B l2bsrc 0 PULSE({vdd} 0 5.25n 50p 50p 4.7n 10n)
RL1 l1src lp1 50
RL1B l1bsrc lp1b 50
RL2 l2src lp2 50
RL2B l2bsrc lp2b 50
XLOAD vddl 0 outp outn lp1 lp1b lp2 lp2b nextstage

* start values of the floating nodes
* X, Y and the switched plates, the next stage's included, touch only
* capacitors and open switches at the operating point, so they start where
* .ic puts them. The values are those at the end of phase 2 in a settled run
* at the typical corner, with VCMI and Y moving with the supply (0.25 V and
* 0.39 V at 1.08 V and 1.32 V). The trim bench replaces them with the end
* state of an earlier run.
.param vcmi_start={0.3191+0.57*(vdd-1.2)}
.param xp_start=0.7464 xn_start=0.7464
.param yp_start={vcmi_start-0.0125} yn_start={vcmi_start-0.0125}
.param loadp_start=0.8115 loadn_start=0.8115
.ic v(xdut.xp)={xp_start} v(xdut.r1p)={xp_start} v(xdut.rfp)={xp_start}
.ic v(xdut.xn)={xn_start} v(xdut.r1n)={xn_start} v(xdut.rfn)={xn_start}
.ic v(xdut.yp)={yp_start} v(xdut.yn)={yn_start}
.ic v(xdut.vcmi)={vcmi_start} v(xdut.r2p)={vcmi_start} v(xdut.r2n)={vcmi_start}
.ic v(xload.xp)={loadp_start} v(xload.rp)={loadp_start}
.ic v(xload.xn)={loadn_start} v(xload.rn)={loadn_start}
