Amplifier output noise at the default code
* The inputs sit on VCMI through ideal sources, because in the filter Y is a
* capacitive node with no resistor of its own. The load is the filter's.

* supply and bench current
VDD vdd 0 {vdd}
IBIAS vdd ibias 10u

* trim pins at the default code
.include default_code.spice
VT0 trim0 0 {vdd*(default_code-2*floor(default_code/2))}
VT1 trim1 0 {vdd*(floor(default_code/2)-2*floor(default_code/4))}
VT2 trim2 0 {vdd*(floor(default_code/4)-2*floor(default_code/8))}
VT3 trim3 0 {vdd*floor(default_code/8)}

* differential input around VCMI
VDIF dif 0 dc 0 ac 1
EINP inp vcmi dif 0 0.5
EINN inn vcmi dif 0 -0.5

XCORE vdd 0 inp inn outp outn trim0 trim1 trim2 trim3 ibias vcmi core

* load per side: CRf, the next stage and wiring
CLP outp 0 0.7p
CLN outn 0 0.7p

.control
set num_threads=1
* KLU gives wrong .noise results in this ngspice, so the default solver runs here.
option sparse
noise v(outp,outn) vdif dec 20 10k 20g
setplot noise1
let density = onoise_spectrum
set wr_singlescale
set wr_vecnames
wrdata noise.dat density
setplot noise2
let total_uv = 1e6*onoise_total
echo "output_noise_uvrms = $&total_uv"
.endc

.end
