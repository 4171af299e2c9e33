* Bench supplies, clock, bias current and trim pins
* The next stage runs from vddl, so the filter's own supply is VDD alone.
* Its clock comes from the bench, to keep a second clock generator out of
* every run.

.param code=8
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

* trim pins, static from 1.5 us on
* The lead-in starts at code 0, where G is lowest and the filter's Q with it,
* so that the ring from the start-up state dies out faster. The code under
* test is applied at 1.5 us, long before anything is measured.
VT0 t0src 0 PWL(0 0 1.5u 0 1.5001u {vdd*bit0})
VT1 t1src 0 PWL(0 0 1.5u 0 1.5001u {vdd*bit1})
VT2 t2src 0 PWL(0 0 1.5u 0 1.5001u {vdd*bit2})
VT3 t3src 0 PWL(0 0 1.5u 0 1.5001u {vdd*bit3})
RT0 t0src trim0 1k
RT1 t1src trim1 1k
RT2 t2src trim2 1k
RT3 t3src trim3 1k

* next stage as the load, clocked from the bench in step with CLK
VL1 l1src 0 PULSE(0 {vdd} 0.25n 50p 50p 4.4n 10n)
VL1B l1bsrc 0 PULSE({vdd} 0 0.25n 50p 50p 4.4n 10n)
VL2 l2src 0 PULSE(0 {vdd} 5.25n 50p 50p 4.4n 10n)
VL2B l2bsrc 0 PULSE({vdd} 0 5.25n 50p 50p 4.4n 10n)
RL1 l1src lp1 50
RL1B l1bsrc lp1b 50
RL2 l2src lp2 50
RL2B l2bsrc lp2b 50
XLOAD vddl 0 outp outn lp1 lp1b lp2 lp2b nextstage

* start X and Y near their common modes, since both float at the
* operating point and would otherwise start from ground. Y follows VCMI,
* which moves with the supply (0.27 V at 1.08 V, 0.42 V at 1.32 V).
.ic v(xdut.xp)=0.75 v(xdut.xn)=0.75 v(xdut.yp)={0.35+0.6*(vdd-1.2)} v(xdut.yn)={0.35+0.6*(vdd-1.2)}
