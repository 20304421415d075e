chusplit noise: one half, input-referred, sampled kT/C plus comparator, an estimate from .noise
.include ../spice/sar_half.spice

* ngspice has no periodic noise analysis and its devices are silent in transient, so the noise
* of this clocked circuit is estimated from .noise at two operating points:
*   sampled noise: a copy of the half's sampling network in track, output is the charge that the
*   top plates will hold, referred to the input (top-plate voltage over the attenuation, less the
*   weighted bottom plates)
*   comparator: the preamplifier with a latch in reset as its load, integrated over its own band,
*   which is narrower than the latch's integration window allows, and the latch's input pair at
*   the start of its evaluation, integrated over a 50 ps window and referred through the
*   preamplifier's gain
* The latch window is shorter than the 65 to 150 ps that the comparator bench measures over the
* corners, so the latch term is an upper bound. Left out: the drivers' thermal noise in hold.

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

* copy of the sampling network held in track, for .noise
* An operating point cannot hold the booster's level, which only a hold phase charges, so the
* copy's top-plate gates take a DC level equal to the booster's own in track, read from the
* transient of xh. The comparator loads the copy's top plates in reset, as in the half.
vtrack_p track_inp_src 0 0.6 ac 1
vtrack_n track_inn_src 0 0.6
rtrack_p track_inp_src track_inp 50
rtrack_n track_inn_src track_inn 50
vtrack_high track_high 0 {vdd}
vtrack_gate track_gate 0 {vref+0.8*vdd}
xtrack_timing track_inp track_inn track_high track_in_on track_in_off track_wellp track_welln
+ track_top_on track_top_off track_en vdd 0 sample_timing
xtrack_core track_tp track_tn track_inp track_inn vref vref 0 track_gate track_in_on track_in_off track_wellp track_welln
+ track_gp_pa0 track_gn_pa0 track_gp_pb0 track_gn_pb0 track_gp_na0 track_gn_na0 track_gp_nb0
+ track_gn_nb0 track_gp_pa1 track_gn_pa1 track_gp_pb1 track_gn_pb1 track_gp_na1 track_gn_na1
+ track_gp_nb1 track_gn_nb1 track_gp_pa2 track_gn_pa2 track_gp_pb2 track_gn_pb2 track_gp_na2
+ track_gn_na2 track_gp_nb2 track_gn_nb2 track_gp_pa3 track_gn_pa3 track_gp_pb3 track_gn_pb3
+ track_gp_na3 track_gn_na3 track_gp_nb3 track_gn_nb3 track_gp_pa4 track_gn_pa4 track_gp_pb4
+ track_gn_pb4 track_gp_na4 track_gn_na4 track_gp_nb4 track_gn_nb4
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ dac_core
xtrack_drv0 0 0 track_en track_gp_pa0 track_gn_pa0 track_gp_pb0 track_gn_pb0 track_gp_na0 track_gn_na0 track_gp_nb0 track_gn_nb0 vdd 0 dac_driver_ts
xtrack_drv1 0 0 track_en track_gp_pa1 track_gn_pa1 track_gp_pb1 track_gn_pb1 track_gp_na1 track_gn_na1 track_gp_nb1 track_gn_nb1 vdd 0 dac_driver_ts
xtrack_drv2 0 0 track_en track_gp_pa2 track_gn_pa2 track_gp_pb2 track_gn_pb2 track_gp_na2 track_gn_na2 track_gp_nb2 track_gn_nb2 vdd 0 dac_driver_ts
xtrack_drv3 0 0 track_en track_gp_pa3 track_gn_pa3 track_gp_pb3 track_gn_pb3 track_gp_na3 track_gn_na3 track_gp_nb3 track_gn_nb3 vdd 0 dac_driver_ts
xtrack_drv4 0 0 track_en track_gp_pa4 track_gn_pa4 track_gp_pb4 track_gn_pb4 track_gp_na4 track_gn_na4 track_gp_nb4 track_gn_nb4 vdd 0 dac_driver_ts
xtrack_pre track_tn track_tp track_outp track_outn vdd 0 preamp
xtrack_latch track_outp track_outn vdd 0 track_dp track_dn vdd 0 strongarm

* held charge referred to the input; the weights are the sampling halves' share of Cs (128 H)
valpha alpha 0 0.84
bsampled sampled 0 v = (v(track_tp) - v(track_tn))/v(alpha)
+ - (28*(v(xtrack_core.pa0) + v(xtrack_core.pb0)) + 16*(v(xtrack_core.pa1) + v(xtrack_core.pb1)) + 10*(v(xtrack_core.pa2) + v(xtrack_core.pb2))
+ + 6*(v(xtrack_core.pa3) + v(xtrack_core.pb3)) + 4*(v(xtrack_core.pa4) + v(xtrack_core.pb4)))/128
+ + (28*(v(xtrack_core.na0) + v(xtrack_core.nb0)) + 16*(v(xtrack_core.na1) + v(xtrack_core.nb1)) + 10*(v(xtrack_core.na2) + v(xtrack_core.nb2))
+ + 6*(v(xtrack_core.na3) + v(xtrack_core.nb3)) + 4*(v(xtrack_core.na4) + v(xtrack_core.nb4)))/128

* small-signal copy of the comparator front end
vsmallp small_inp 0 dc {vref} ac 0.5
vsmalln small_inn 0 dc {vref} ac 0.5 180
xsmallpre small_inp small_inn small_outp small_outn vdd 0 preamp
xsmalllat small_outp small_outn vdd 0 small_dp small_dn vdd 0 strongarm

* copy of the latch's input pair (2/0.3 on a 2/0.15 tail, as in strongarm) at the start of its
* evaluation: tail on, drains still at vdd, gates at the preamplifier's output common mode; the
* current-controlled sources read the drain currents without adding noise
vlatch_cm latch_cm 0 dc 1.3
vlatch_in latch_inp latch_cm dc 0 ac 1
xcopy_p copy_dp latch_inp copy_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_n copy_dn latch_cm copy_tail 0 sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcopy_tail copy_tail vdd 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vsense_p vdd copy_dp 0
vsense_n vdd copy_dn 0
hsense_p copy_ip 0 vsense_p 1k
hsense_n copy_in 0 vsense_n 1k

.options sparse
.save v(xh.tp) v(xh.tn) v(xh.top_gate) v(small_outp) v(small_outn) v(sampled)

.control
set num_threads=1

* attenuation from input to top plates, from two held samples
* Only held levels are read, and 5 ns steps gave the same noise as 1 ns at typical.
tran 5n 800n
let top = v(xh.tp) - v(xh.tn)
meas tran held1 find top at=350n
meas tran held2 find top at=750n
let alpha = (held1 - held2)/0.6
echo alpha = $&alpha
set alpha_value = "$&alpha"

* the booster's level in the second track phase, for the copy's top-plate gates
meas tran boosted_gate find v(xh.top_gate) at=550n
echo boosted_gate = $&boosted_gate
set boosted_value = "$&boosted_gate"

* latch copy biased at the preamplifier's output common mode
op
let output_cm = v(small_outp)
alter vlatch_cm dc = $&output_cm

* comparator gain
ac dec 10 1e3 1e10
let gain = mag(v(small_outp,small_outn))
meas ac comparator_gain find gain at=1e4
set gain_value = "$&comparator_gain"

* sampled noise, in track
save all
alter valpha dc = $alpha_value
alter vtrack_gate dc = $boosted_value
noise v(sampled) vtrack_p dec 10 1e3 1e11
setplot noise2
let sampled_uv = 1e6*onoise_total
echo sampled_uv = $&sampled_uv

* preamplifier noise at the top plates
noise v(small_outp,small_outn) vsmallp dec 10 1e3 1e11
setplot noise4
let preamp_uv = 1e6*onoise_total/$gain_value

* latch input pair noise over its window, at the top plates
noise v(copy_ip,copy_in) vlatch_in dec 20 1e6 1e12
setplot noise5
let window_s = 50p
let points = length(frequency)
let bin_width = frequency[1,points-1] - frequency[0,points-2]
let bin_center = (frequency[1,points-1] + frequency[0,points-2])/2
let bin_psd = (inoise_spectrum[1,points-1]^2 + inoise_spectrum[0,points-2]^2)/2
let window_arg = pi*bin_center*window_s
let window = (sin(window_arg)/window_arg)^2
let latch_input_uv = 1e6*sqrt(mean(bin_psd*bin_width*window)*(points-1))
let latch_uv = latch_input_uv/$gain_value
let comparator_uv = sqrt(noise4.preamp_uv^2 + latch_uv^2)
echo preamp_uv = $&noise4.preamp_uv
echo latch_input_uv = $&latch_input_uv
echo latch_uv = $&latch_uv

let input_uv = sqrt(noise2.sampled_uv^2 + (comparator_uv/$alpha_value)^2)
let noise_lsb = 1e-6*input_uv/2.34375e-3
echo comparator_uv = $&comparator_uv
echo noise_lsb = $&noise_lsb
.endc
.end
