chusplit comparator alone: preamp and StrongARM, 0.5 mV at the top plates after a large opposite input

* Each polarity is measured on the strobe right after a strobe of about 0.8 V of the
* opposite sign, so the preamplifier's recovery and any memory in the latch are included.
* The top plates float on the DAC capacitance from the moment the reset switch opens.

.param tper = 62.5n
.param big = 0.4
.param small = 0.53m

* supplies
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rbond vref_pad vref_bond 1
lbond vref_bond vcmt 2n

* clock and enable
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {3*tper+300p} 0 {3*tper+500p} {vdd} {7*tper+300p} {vdd} {7*tper+500p} 0)
ren en_src en 50

* top-plate reset, opens at 1.9 T
vreset reset_src 0 pwl(0 {vdd} {1.9*tper} {vdd} {1.9*tper+200p} 0)
vresetb resetb_src 0 pwl(0 0 {1.9*tper} 0 {1.9*tper+200p} {vdd})
rreset reset_src reset 50
rresetb resetb_src resetb 50
xswpn topp reset vcmt 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswpp topp resetb vcmt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnn topn reset vcmt 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswnp topn resetb vcmt vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* DAC capacitance, 1.42 pF a side
xcdacp topp botp sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5
xcdacn topn botn sky130_fd_pr__cap_mim_m3_1 w=26.5 l=26.5

* bottom plates
* -0.77 V, then +0.5 mV, then +0.77 V, then -0.5 mV at the top plates. Each step comes 5 ns
* after a strobe, where the DAC drivers would move. The large input keeps both top plates
* under the 1.62 V supply, because above it the reset switch's PMOS drain forward-biases and
* at 105 C leaks about 0.1 mV off the overdrive. The small step is scaled up by 6% for the
* attenuation of the preamplifier's input capacitance; overdrive_mv reports what arrives.
.param tstep1 = {2.2*tper}
.param tstep2 = {3.5*tper+5n}
.param tstep3 = {4.5*tper+5n}
.param tstep4 = {5.5*tper+5n}
vbotp botp_src 0 pwl(0 0.6 {tstep1} 0.6 {tstep1+1n} {0.6-big} {tstep2} {0.6-big} {tstep2+1n} {0.6+small/2}
+ {tstep3} {0.6+small/2} {tstep3+1n} {0.6+big} {tstep4} {0.6+big} {tstep4+1n} {0.6-small/2})
vbotn botn_src 0 pwl(0 0.6 {tstep1} 0.6 {tstep1+1n} {0.6+big} {tstep2} {0.6+big} {tstep2+1n} {0.6-small/2}
+ {tstep3} {0.6-small/2} {tstep3+1n} {0.6-big} {tstep4} {0.6-big} {tstep4+1n} {0.6+small/2})
rbotp botp_src botp 50
rbotn botn_src botn 50

* comparator
xpreamp topp topn prep pren vdd 0 preamp
xlatch prep pren clk en dp dn vdd 0 strongarm

* logic input load
xloadp dp_load dp vdd 0 decide_load
xloadn dn_load dn vdd 0 decide_load
cwirep dp 0 10f
cwiren dn 0 10f

.subckt decide_load out in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends decide_load

* small-signal copy of the preamplifier, loaded by a latch held in reset
vsmallp small_inp 0 dc {vref} ac 0.5
vsmalln small_inn 0 dc {vref} ac 0.5 180
xsmallpre small_inp small_inn small_outp small_outn vdd 0 preamp
xsmalllat small_outp small_outn vdd 0 small_dp small_dn vdd 0 strongarm

.csparam tper = {tper}
.csparam threshold = {vdd/2}
.csparam pmos_on = {vdd-0.4}
.csparam tstop = {8*tper}
.csparam tpos = {4.4*tper}
.csparam tneg = {6.4*tper}
.csparam tpos_end = {5*tper}
.csparam tneg_end = {7*tper}
.csparam tdis = {7.5*tper}
.csparam tdis_end = {8*tper}
.csparam tstrobe_pos = {4.5*tper}
.csparam tstrobe_neg = {6.5*tper}

.save v(clk) v(topp) v(topn) v(dp) v(dn) v(xlatch.strobe) v(xlatch.outp)
.save v(small_outp) v(small_outn) i(vsmallp)

.control
set num_threads=1

* preamplifier gain, bandwidth and input capacitance
ac dec 20 1e4 1e10
let gain = mag(v(small_outp)-v(small_outn))
meas ac preamp_gain find gain at=1e4
let gain_norm = gain/preamp_gain
meas ac preamp_f3db when gain_norm=0.7071
let input_current = mag(i(vsmallp))
meas ac input_current_1m find input_current at=1e6
let preamp_cin_ff = 1e15*input_current_1m/(2*pi*1e6*0.5)
let preamp_tau = 1/(2*pi*preamp_f3db)

* strobe edge to decision, each polarity
* The time that the right output spends high is subtracted from the evaluation window, so a
* wrong or missing decision reads as the whole window rather than as a failed measure.
tran 10p $&tstop
let right_pos = v(dp) gt threshold
let right_neg = v(dn) gt threshold
meas tran strobe_pos when v(clk)=$&threshold fall=1 td=$&tpos
meas tran strobe_neg when v(clk)=$&threshold fall=1 td=$&tneg
meas tran high_pos integ right_pos from=$&strobe_pos to=$&tpos_end
meas tran high_neg integ right_neg from=$&strobe_neg to=$&tneg_end
let delays = vector(2)
let delays[0] = tpos_end - strobe_pos - high_pos
let delays[1] = tneg_end - strobe_neg - high_neg
let delay_ns = 1e9*vecmax(delays)

* overdrive at the strobe
meas tran top_pos_p find v(topp) at=$&tstrobe_pos
meas tran top_pos_n find v(topn) at=$&tstrobe_pos
meas tran top_neg_p find v(topp) at=$&tstrobe_neg
meas tran top_neg_n find v(topn) at=$&tstrobe_neg
let overdrives = vector(2)
let overdrives[0] = top_pos_p - top_pos_n
let overdrives[1] = top_neg_n - top_neg_p
let overdrive_mv = 1e3*vecmin(overdrives)

* losing output and disabled strobe, peaks
meas tran loser_pos max v(dn) from=$&tstrobe_pos to=$&tpos_end
meas tran loser_neg max v(dp) from=$&tstrobe_neg to=$&tneg_end
meas tran disabled_dp max v(dp) from=$&tdis to=$&tdis_end
meas tran disabled_dn max v(dn) from=$&tdis to=$&tdis_end
let peaks = vector(2)
let peaks[0] = loser_pos
let peaks[1] = loser_neg
let loser_mv = 1e3*vecmax(peaks)
let peaks[0] = disabled_dp
let peaks[1] = disabled_dn
let disabled_mv = 1e3*vecmax(peaks)

* latch integration window, strobe until its outputs have fallen by about a PMOS threshold
meas tran latch_window trig v(xlatch.strobe) val=$&threshold rise=1 td=$&tpos targ v(xlatch.outp) val=$&pmos_on fall=1 td=$&tpos
let latch_window_ps = 1e12*latch_window

print delay_ns overdrive_mv loser_mv disabled_mv latch_window_ps

* preamplifier noise, input-referred, then weighted by the latch window
* Both are estimates from .noise at the reset operating point, because ngspice has no periodic
* noise analysis. They integrate 10 kHz to 10 GHz, flicker noise included.
save all
alter vsmalln acmag=0
alter vsmallp acmag=1
noise v(small_outp,small_outn) vsmallp dec 20 1e4 1e10
setplot noise1
let preamp_noise_1m_nv = 1e9*inoise_spectrum[40]
let preamp_noise_100m_nv = 1e9*inoise_spectrum[80]
let points = length(frequency)
let bin_width = frequency[1,points-1] - frequency[0,points-2]
let bin_center = (frequency[1,points-1] + frequency[0,points-2])/2
let bin_psd = (onoise_spectrum[1,points-1]^2 + onoise_spectrum[0,points-2]^2)/2
let window_arg = pi*bin_center*tran1.latch_window
let window = (sin(window_arg)/window_arg)^2
let preamp_noise_uv = 1e6*sqrt(mean(bin_psd*bin_width)*(points-1))/ac1.preamp_gain
let noise_uv = 1e6*sqrt(mean(bin_psd*bin_width*window)*(points-1))/ac1.preamp_gain
let tau = ac1.preamp_tau
let twin = tran1.latch_window
let noise_bw_mhz = 1e-6/(2*twin)*(1 - tau/twin*(1 - exp(-twin/tau)))
let preamp_gain = ac1.preamp_gain
let preamp_f3db_mhz = 1e-6*ac1.preamp_f3db
let preamp_cin_ff = ac1.preamp_cin_ff
print preamp_gain preamp_f3db_mhz preamp_cin_ff preamp_noise_1m_nv preamp_noise_100m_nv
print noise_bw_mhz preamp_noise_uv noise_uv
.endc

.end
