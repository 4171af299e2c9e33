Amplifier settling into the filter load

* The step reaches the input as phase 1 starts, when CRf returns from X holding the
* opposite differential voltage and the CR2 and load branches toggle as in the filter.
* The end of the phase is taken where P1 falls through 95 % of VDD. A second run holds
* the clock high from the middle of that phase, so CRf stays on the output and the
* output reaches the value that the end of the phase is judged against. Both runs are
* the same until the clock falls, so the output at the end of the phase is read from
* the held run. In the normal run the switches' signal-dependent channel charge
* already moves the output before P1 reaches 95 %, and the filter model carries that
* charge on its own. The held run repeats at the default code and at the codes that
* switch on the long trim devices, which still settle where the phase ends; the phase
* edges, which no trim pin moves, come from the default code's runs.

.include ../cells/caps.spice
.include default_code.spice

.param code={default_code}
.csparam default_code={default_code}
.param hold=0
.param period=10n
.param tguess={4*period + 0.96n}
.csparam tguess={tguess}
.param tstep={tguess}
.param tmid={4*period + 3n}
.param xcm=0.75
.param xdif=-0.1
.csparam vcm={vcm}

* supply and bench current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* trim pins
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}

* bench clock, 100 MHz with 50 ps edges, optionally held high from tmid
VCK ckraw 0 PULSE(0 {vdd} 0.5n 50p 50p 4.95n {period})
BCK ckheld 0 V = max(v(ckraw), hold*{vdd}*u(time - {tmid}))
RCK ckheld clk 50
XCLK vdd 0 clk p1 p1b p2 p2b clkgen

* 200 mV differential step around VCMI, 50 ps edge, 1 kOhm per side
VDIF dif 0 PWL(0 0 {tstep} 0 {tstep + 50p} 0.2)
EINP srcp vcmi dif 0 0.5
EINN srcn vcmi dif 0 -0.5
RSP srcp inp 1k
RSN srcn inn 1k

XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* CR2 branches on the amplifier inputs, toggling to VCMI
XS5P inp r2p p1 p1b vdd 0 sw_y
XS6P r2p vcmi p2 p2b vdd 0 sw_y
XCR2P r2p 0 cap_cr2
XS5N inn r2n p1 p1b vdd 0 sw_y
XS6N r2n vcmi p2 p2b vdd 0 sw_y
XCR2N r2n 0 cap_cr2

* X nodes of the filter, held by the bench behind C2-sized capacitors
* Their common mode is set in the control block from the core's operating point, since
* a fixed level adds a common-mode step to the output when CRf returns from X.
VXP xsp 0 {xcm + xdif/2}
VXN xsn 0 {xcm - xdif/2}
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

* load branches, a copy of the next stage input branch
XL1P outp lp p1 p1b vdd 0 sw_next_in
XL2P lp xp p2 p2b vdd 0 sw_next_x
XCLP lp 0 cap_cr1
XL1N outn ln p1 p1b vdd 0 sw_next_in
XL2N ln xn p2 p2b vdd 0 sw_next_x
XCLN ln 0 cap_cr1

* output wiring, estimate
CWOP outp 0 0.1p
CWON outn 0 0.1p

* branch capacitors for the level of X, each on its own AC source
VCR1 cr1 0 dc 0 ac 1
XCR1 cr1 0 cap_cr1
VCRF crf 0 dc 0 ac 1
XCRF crf 0 cap_crf

.control
set num_threads=1

* level of X, where CR1 from the input and CRf from the output share their charge
destroy all
op
let out_cm = (v(outp) + v(outn))/2
set centre_out = "$&out_cm"
destroy all
ac lin 1 1meg 1meg
let cr1 = abs(imag(i(vcr1)))
let crf = abs(imag(i(vcrf)))
let x_cm = (cr1*vcm + crf*$centre_out)/(cr1 + crf)
echo "centre_out_v = $centre_out"
echo "centre_x_v = $&x_cm"
alterparam xcm = $&x_cm
save v(outp) v(outn) v(p1) v(vdd)

* codes, the default first
set settle_codes = ( $&default_code )
foreach c 1 3 7 15
  if $c <> default_code
    set settle_codes = ( $settle_codes $c )
  end
end

* name endings, since a variable name would run on into them
set mv = "_mv"
set pct = "_pct"

* Every measure starts from an out-of-range value, since a failed one keeps the value
* that it had. A failed measure prints no error, and neither does the bench.
* The clock generator sees no trim pin, so the phase edges are found once, at the
* default code, and the held run alone repeats at the other codes.
set worst = 0
set failed = 1

* find where phase 1 of the fifth cycle starts at this corner
destroy all
alterparam tstep = $&tguess
alterparam hold = 0
reset
tran 5p 43n
let half = 0.5*v(vdd)[0]
let tstart = 1e30
meas tran tstart when v(p1)=$&half rise=5
if tstart > 1e29
  echo "settle: no phase 1 edge"
else
  let tedge = tstart - 25p
  set tedge_run = "$&tedge"

  * normal clock at the default code, step centred on the phase 1 edge, output at
  * the end of that phase
  destroy all
  alterparam tstep = $tedge_run
  reset
  tran 5p 52n
  let od = v(outp) - v(outn)
  let half = 0.5*v(vdd)[0]
  let top = 0.95*v(vdd)[0]
  let tstart = 1e30
  let tend = 1e30
  let vedge = 1e30
  meas tran tstart when v(p1)=$&half rise=5
  meas tran tend when v(p1)=$&top fall=5
  meas tran vedge find od at=$&tend
  if tstart > 1e29 or tend > 1e29 or vedge > 1e29
    echo "settle: no phase 1 start or end, or no output at the end of the phase"
  else
    let startns = tstart*1e9
    let endns = tend*1e9
    echo "phase_start_ns = $&startns"
    echo "phase_end_ns = $&endns"
    set tend_run = "$&tend"
    set vedge_run = "$&vedge"
    set failed = 0
  end
end

* clock held high, CRf stays on the output, at each code
if $failed = 0
  foreach c $settle_codes
    alterparam code = $c
    destroy all
    alterparam tstep = $tedge_run
    alterparam hold = 1
    reset
    tran 5p 90n
    let od = v(outp) - v(outn)
    let vbefore = 1e30
    let vfinal = 1e30
    let vend = 1e30
    meas tran vbefore find od at=$tedge_run
    meas tran vfinal find od at=85n
    meas tran vend find od at=$tend_run
    if vbefore > 1e29 or vfinal > 1e29 or vend > 1e29
      echo "settle: no output before the step, at the end of the phase or at the end at code $c"
      set failed = 1
      continue
    end
    let stepmv = 1e3*(vfinal - vbefore)
    let err = 100*abs(vend - vfinal)/abs(vfinal - vbefore)
    echo "output_step_code$c$mv = $&stepmv"
    echo "error_code$c$pct = $&err"
    if $c = $&default_code
      let edge = 100*abs($vedge_run - vfinal)/abs(vfinal - vbefore)
      echo "edge_error_code$c$pct = $&edge"
    end
    if err > $worst
      set worst = "$&err"
    end
  end
end

* worst code
if $failed = 0
  echo "error_pct = $worst"
else
  echo "settle: a code was not measured, so the bench gives no error"
end
.endc

.end
