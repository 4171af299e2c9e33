Amplifier gain, trim codes and linearity

.include ../cells/core.spice

.param code=8

* supply and bench current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* trim pins
VT0 trim0 0 {vdd*(code-2*floor(code/2))}
VT1 trim1 0 {vdd*(floor(code/2)-2*floor(code/4))}
VT2 trim2 0 {vdd*(floor(code/4)-2*floor(code/8))}
VT3 trim3 0 {vdd*floor(code/8)}

* differential input around VCMI, 1 kOhm per side
VDIF dif 0 0
EINP srcp vcmi dif 0 0.5
EINN srcn vcmi dif 0 -0.5
RSP srcp inp 1k
RSN srcn inn 1k

XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* load per side
CLP outp 0 0.5p
CLN outn 0 0.5p

* small-signal probe for the output conductance
IPROBE 0 outp dc 0 ac 1

.control
set num_threads=1
set wr_singlescale

* operating point at the design code
destroy all
op
let supply_ua = -i(vdd)*1e6
let amp_ua = 2e6*(@n.xcore.xamp.xsp.nsg13_lv_pmos[ids] + @n.xcore.xamp.xtp.nsg13_lv_pmos[ids])
let bias_uw = (supply_ua - amp_ua)*vdd
let follower_ua = @n.xcore.xamp.xfp.nsg13_lv_pmos[ids]*1e6
let fold_ua = @n.xcore.xamp.xop.nsg13_lv_nmos[ids]*1e6
let pair_ua = @n.xcore.xamp.xpp.nsg13_lv_pmos[ids]*1e6
let follower_cgs_ff = @n.xcore.xamp.xfp.nsg13_lv_pmos[cgs]*1e15
let pair_cgs_ff = @n.xcore.xamp.xpp.nsg13_lv_pmos[cgs]*1e15
let vcmi_v = v(vcmi)
let vbd_v = v(xcore.vbd)
let out_cm_v = v(outp)
echo "supply_ua = $&supply_ua"
echo "amp_supply_ua = $&amp_ua"
echo "bias_power_uw = $&bias_uw"
echo "follower_ua = $&follower_ua"
echo "fold_ua = $&fold_ua"
echo "pair_ua = $&pair_ua"
echo "follower_cgs_ff = $&follower_cgs_ff"
echo "pair_cgs_ff = $&pair_cgs_ff"
echo "vcmi_v = $&vcmi_v"
echo "vbd_v = $&vbd_v"
echo "out_cm_v = $&out_cm_v"

* output conductance per side, input held by the sources
destroy all
ac lin 1 1k 1k
let gout_ms = 1e3/abs(v(outp))
echo "gout_ms = $&gout_ms"

* incremental gain over +-200 mV at codes 0, 8 and 15
* Every analysis starts from an empty plot list, so a failed one leaves no old vector behind.
set worst = 0
foreach c 0 8 15
  alterparam code = $c
  reset
  destroy all
  dc vdif -0.2 0.2 0.01
  let ginc = deriv(v(outp) - v(outn))
  let gmid = ginc[20]
  let dev = 100*vecmax(abs(ginc/gmid - 1))
  echo "deviation_code$c = $&dev"
  if dev > $worst
    set worst = "$&dev"
  end
end
echo "deviation_pct = $worst"

* smallest drain-source voltage over the sweep at code 8
* The positive side sees both ends of the swing, so it stands for both sides.
alterparam code = 8
reset
destroy all
dc vdif -0.2 0.2 0.01
let source_min = vecmin(v(vdd) - v(outp))
let tail_min = vecmin(v(vdd) - v(xcore.xamp.sp))
let pair_min = vecmin(v(xcore.xamp.sp) - v(xcore.xamp.dp))
let out_min = vecmin(v(outp))
let out_max = vecmax(v(outp))
let diode_max = vecmax(v(xcore.xamp.dp))
echo "headroom_source_v = $&source_min"
echo "headroom_tail_v = $&tail_min"
echo "headroom_pair_v = $&pair_min"
echo "out_min_v = $&out_min"
echo "out_max_v = $&out_max"
echo "fold_diode_max_v = $&diode_max"

* gain at zero input for every code, largest step and span against code 8
set stepmax = 0
set falls = 0
set n = 0
while $n < 16
  alterparam code = $n
  reset
  destroy all
  dc vdif -0.005 0.005 0.005
  let vo = v(outp) - v(outn)
  let gn = (vo[2] - vo[0])/0.01
  echo "g_code$n = $&gn"
  if $n = 0
    set g0 = "$&gn"
  else
    let step = 100*(gn - $gprev)/$gprev
    if step < 0
      let falls = $falls + 1
      set falls = "$&falls"
    end
    if abs(step) > $stepmax
      let stepabs = abs(step)
      set stepmax = "$&stepabs"
    end
  end
  if $n = 8
    set g8 = "$&gn"
  end
  set gprev = "$&gn"
  let n = $n + 1
  set n = "$&n"
end
let span_low = 100*($g0/$g8 - 1)
let span_high = 100*($gprev/$g8 - 1)
echo "g_step_max_pct = $stepmax"
echo "g_falling_steps = $falls"
echo "g_span_low_pct = $&span_low"
echo "g_span_high_pct = $&span_high"
.endc

.end
