chusplit noise: one half, input-referred, sampled kT/C plus comparator, an estimate from .noise
.include ../spice/sar_half.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* of this clocked circuit is estimated from .noise at two operating points:
*   sampled noise: the half in track, output is the charge that the top plates will hold,
*   referred to the input (top-plate voltage over the attenuation, less the weighted bottom plates)
*   comparator: the preamplifier with a latch in reset as its load, integrated over its own band,
*   which is narrower than the latch's integration window allows
* Left out: the latch's own noise and the thermal noise of the drivers in hold.

.param lsb = {2.4/1024}

* supplies and reference
vsupply vdd 0 {vdd}
vreference vref_src 0 {vref}
rbond vref_src vref_wire 1
lbond vref_wire vref 2n

* input: 0 V, then 0.6 V differential for the second track phase
vinput_p vinp_src 0 pwl(0 0.6 300n 0.6 310n 0.9) ac 1
vinput_n vinn_src 0 pwl(0 0.6 300n 0.6 310n 0.3)
rsource_p vinp_src vinp 50
rsource_n vinn_src vinn 50

* logic pins: track twice, comparator held in reset, every element at mid
vtrack track_src 0 pwl(0 {vdd} 190n {vdd} 190.2n 0 400n 0 400.2n {vdd} 590n {vdd} 590.2n 0)
rtrack track_src track 100
vclock clk 0 {vdd}
vidle idle 0 0

xh vinp vinn vref vdd 0 clk track idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle idle
+ dp dn sar_half
cloadp dp 0 5f
cloadn dn 0 5f

* held charge referred to the input; the weights are the sampling halves' share of Cs (128 H)
valpha alpha 0 0.84
bsampled sampled 0 v = (v(xh.tp) - v(xh.tn))/v(alpha)
+ - (28*(v(xh.xcore.pa0) + v(xh.xcore.pb0)) + 16*(v(xh.xcore.pa1) + v(xh.xcore.pb1)) + 10*(v(xh.xcore.pa2) + v(xh.xcore.pb2))
+ + 6*(v(xh.xcore.pa3) + v(xh.xcore.pb3)) + 4*(v(xh.xcore.pa4) + v(xh.xcore.pb4)))/128
+ + (28*(v(xh.xcore.na0) + v(xh.xcore.nb0)) + 16*(v(xh.xcore.na1) + v(xh.xcore.nb1)) + 10*(v(xh.xcore.na2) + v(xh.xcore.nb2))
+ + 6*(v(xh.xcore.na3) + v(xh.xcore.nb3)) + 4*(v(xh.xcore.na4) + v(xh.xcore.nb4)))/128

* small-signal copy of the comparator front end
vsmallp small_inp 0 dc {vref} ac 0.5
vsmalln small_inn 0 dc {vref} ac 0.5 180
xsmallpre small_inp small_inn small_outp small_outn vdd 0 preamp
xsmalllat small_outp small_outn vdd 0 small_dp small_dn vdd 0 strongarm

.options sparse
.save v(xh.tp) v(xh.tn) v(small_outp) v(small_outn) v(sampled)

.control
set num_threads=1

* attenuation from input to top plates, from two held samples
tran 1n 800n
let top = v(xh.tp) - v(xh.tn)
meas tran held1 find top at=350n
meas tran held2 find top at=750n
let alpha = (held1 - held2)/0.6
echo alpha = $&alpha
set alpha_value = "$&alpha"

* comparator gain
ac dec 10 1e3 1e10
let gain = mag(v(small_outp,small_outn))
meas ac comparator_gain find gain at=1e4
set gain_value = "$&comparator_gain"

* sampled noise, in track
save all
alter valpha dc = $alpha_value
noise v(sampled) vinput_p dec 10 1e3 1e11
setplot noise2
let sampled_uv = 1e6*onoise_total
echo sampled_uv = $&sampled_uv

* comparator noise at the top plates
noise v(small_outp,small_outn) vsmallp dec 10 1e3 1e11
setplot noise4
let comparator_uv = 1e6*onoise_total/$gain_value

let input_uv = sqrt(noise2.sampled_uv^2 + (comparator_uv/$alpha_value)^2)
let noise_lsb = 1e-6*input_uv/2.34375e-3
echo comparator_uv = $&comparator_uv
echo noise_lsb = $&noise_lsb
.endc
.end
