chusplit offset: comparator trip point at the top plates of the real DAC core, slow ramp with a strobe every cycle

* The DAC core's top-plate gates reset the top plates to vcmt and open at 1.9 T. The
* input gates then stay on, so the input ramp reaches the top plates through the
* sampling array exactly as a sample does. The top plates are ramped from -12 mV to
* +12 mV (tn - tp, the preamplifier's input) over 12 strobes, 2 mV a strobe, and
* the trip point is taken halfway between the inputs of the last strobe that gave
* dn and the first that gave dp. The top-plate gates' charge injection is included, and
* the step's rounding (0.58 mV rms) can only raise the sigma.

.param tper = 62.5n
.param strobes = 12
.param span = 14.4m
.param tramp = {4*tper}
.param tstop = {tramp+(strobes+1)*tper}
.param boosted = {vref+0.85*vdd}
.csparam tper = {tper}
.csparam tramp = {tramp}
.csparam tstop = {tstop}
.csparam threshold = {vdd/2}
.csparam vsupply = {vdd}

* supplies, preamplifier and latch each on its own source
vdd vdd 0 {vdd}
vpreamp vdd vdd_preamp 0
vlatch vdd vdd_latch 0
vref vref_pad 0 {vref}
rbond vref_pad vref_bond 1
lbond vref_bond vref 2n

* clock and enable
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {2*tper+300p} 0 {2*tper+500p} {vdd})
ren en_src en 50

* DAC core ports: top-plate gates at the booster's level until 1.9 T, input gates on
vtop_gate top_gate_src 0 pwl(0 {boosted} {1.9*tper} {boosted} {1.9*tper+300p} 0)
rtop_gate top_gate_src top_gate 100
vin_on in_on 0 {vdd}
vin_off in_off 0 0
vfloat_p float_p 0 {vdd}
vfloat_n float_n 0 0

* input through 50 ohm a pin
* The input steps to +span at 2.2 T and holds for the strobes at 2.5 T and 3.5 T, which must
* both give dn. A trip point below the ramp then shows up instead of reading as -30 mV.
vinp vinp_src 0 pwl(0 0.6 {2.2*tper} 0.6 {2.2*tper+1n} {0.6+span/2} {tramp} {0.6+span/2} {tstop} {0.6-span/2})
vinn vinn_src 0 pwl(0 0.6 {2.2*tper} 0.6 {2.2*tper+1n} {0.6-span/2} {tramp} {0.6-span/2} {tstop} {0.6+span/2})
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* DAC core: sampling-element output stages off, the other elements at mid from the rails
xcore tp tn vinp vinn vref vref 0 top_gate in_on in_off vdd vdd
+ float_p float_n float_p float_n float_p float_n float_p float_n float_p float_n float_p float_n
+ float_p float_n float_p float_n float_p float_n float_p float_n float_p float_n float_p float_n
+ float_p float_n float_p float_n float_p float_n float_p float_n float_p float_n float_p float_n
+ float_p float_n float_p float_n
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ dac_core
xdecap vref 0 vref_decap

* comparator, preamp inp on the N-side top plate as in the half
xpreamp tn tp prep pren vdd_preamp 0 preamp
xlatch prep pren clk en dp dn vdd_latch 0 strongarm

* logic input load
xloadp dp_load dp vdd 0 offset_load
xloadn dn_load dn vdd 0 offset_load
cwirep dp 0 10f
cwiren dn 0 10f
cwire_tp tp 0 5f
cwire_tn tn 0 5f

.subckt offset_load out in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends offset_load

.save v(clk) v(tp) v(tn) v(dp) v(dn) i(vpreamp) i(vlatch)

.control
set num_threads=1
* The ramp is slow and the latch's edges set their own steps. A 5 ns largest step
* gave the same trip points as 1 ns on two samples at typical.
tran 5n $&tstop

* the held strobes must both give dn
meas tran early_dp max v(dp) from=0 to=$&tramp
if early_dp > threshold
  echo offset bench: dp at a held strobe means a trip point below the ramp
  quit 1
end

* first dp on the ramp, its strobe edge, and the inputs at that strobe and the one before
* A trip point above the ramp leaves tflip unmeasured, which fails the run.
meas tran tflip when v(dp)=$&threshold rise=1 from=$&tramp
let tsearch = tflip - tper/2
meas tran tstrobe when v(clk)=$&threshold fall=last from=$&tsearch to=$&tflip
let tprev = tstrobe - tper
meas tran top_now_p find v(tp) at=$&tstrobe
meas tran top_now_n find v(tn) at=$&tstrobe
meas tran top_prev_p find v(tp) at=$&tprev
meas tran top_prev_n find v(tn) at=$&tprev
let offset_mv = 500*(top_now_n - top_now_p + top_prev_n - top_prev_p)
let step_mv = 1000*(top_now_n - top_now_p - top_prev_n + top_prev_p)
print offset_mv step_mv

* preamplifier current, latch power at a strobe every cycle
meas tran preamp_avg avg i(vpreamp) from=$&tramp to=$&tstop
meas tran latch_avg avg i(vlatch) from=$&tramp to=$&tstop
let preamp_ua = 1e6*preamp_avg
let latch_uw = 1e6*latch_avg*vsupply
print preamp_ua latch_uw
.endc

.end
