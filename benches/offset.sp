chusplit offset: preamp and StrongARM trip point at the top plates, slow ramp with a strobe every cycle

* The top plates float on the DAC capacitance and are ramped from -30 mV to +30 mV through
* the bottom plates (31.5 mV before the attenuation of the preamplifier's input capacitance)
* over 400 strobes, 0.15 mV a strobe. The trip point is taken halfway between the top-plate
* inputs of the last strobe that gave dn and the first that gave dp. Charge injected by the
* reset switch shifts the top plates by up to a few tenths of a mV, which the measured
* inputs include.

.param tper = 62.5n
.param strobes = 400
.param span = 31.5m
.param tramp = {4*tper}
.param tstop = {tramp+(strobes+1)*tper}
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
lbond vref_bond vcmt 2n

* clock and enable
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
rclk clk_src clk 50
ven en_src 0 pwl(0 0 {2*tper+300p} 0 {2*tper+500p} {vdd})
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
* The input steps to -span at 2.2 T and holds for the strobes at 2.5 T and 3.5 T, which must
* both give dn. A trip point below the ramp then shows up instead of reading as -30 mV.
vbotp botp_src 0 pwl(0 0.6 {2.2*tper} 0.6 {2.2*tper+1n} {0.6-span/2} {tramp} {0.6-span/2} {tstop} {0.6+span/2})
vbotn botn_src 0 pwl(0 0.6 {2.2*tper} 0.6 {2.2*tper+1n} {0.6+span/2} {tramp} {0.6+span/2} {tstop} {0.6-span/2})
rbotp botp_src botp 50
rbotn botn_src botn 50

* comparator
xpreamp topp topn prep pren vdd_preamp 0 preamp
xlatch prep pren clk en dp dn vdd_latch 0 strongarm

* logic input load
xloadp dp_load dp vdd 0 offset_load
xloadn dn_load dn vdd 0 offset_load
cwirep dp 0 10f
cwiren dn 0 10f

.subckt offset_load out in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends offset_load

.save v(clk) v(topp) v(topn) v(dp) v(dn) i(vpreamp) i(vlatch)

.control
set num_threads=1
tran 1n $&tstop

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
meas tran top_now_p find v(topp) at=$&tstrobe
meas tran top_now_n find v(topn) at=$&tstrobe
meas tran top_prev_p find v(topp) at=$&tprev
meas tran top_prev_n find v(topn) at=$&tprev
let offset_mv = 500*(top_now_p - top_now_n + top_prev_p - top_prev_n)
let step_mv = 1000*(top_now_p - top_now_n - top_prev_p + top_prev_n)
print offset_mv step_mv

* preamplifier current, latch power at a strobe every cycle
meas tran preamp_avg avg i(vpreamp) from=$&tramp to=$&tstop
meas tran latch_avg avg i(vlatch) from=$&tramp to=$&tstop
let preamp_ua = 1e6*preamp_avg
let latch_uw = 1e6*latch_avg*vsupply
print preamp_ua latch_uw
.endc

.end
