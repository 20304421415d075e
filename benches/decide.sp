chusplit decide: one half, 0.5 mV at the top plates right after a full-scale sample of the other sign
.include ../spice/sar_half.spice

* Each polarity takes a short frame of three track cycles and two strobes, because no
* later strobe is read. The half samples an input just inside full scale
* (vin = -1.2 V + eps_low, then +1.2 V - eps_high), the first strobe decides the
* large residue, and then the bench moves the whole sampling array (steps 0 to 4)
* by full scale. The second strobe sees eps times the top-plate attenuation plus
* the top-plate gates' charge injection. eps is trimmed in a first run so that
* 0.5 to 0.525 mV arrives at the top plates; overdrive_mv reports it.

.param tper = 62.5n
.param eps_low = 0.6m
.param eps_high = 0.6m

* supplies, reference through its bond wire
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rbond vref_pad vref_wire 1
lbond vref_wire vref 2n

* input through 50 ohm a pin, changed in the hold phase of the first frame
vinp vinp_src 0 pwl(0 {eps_low/2} {4.6*tper} {eps_low/2} {4.6*tper+10n} {1.2 - eps_high/2})
vinn vinn_src 0 pwl(0 {1.2 - eps_low/2} {4.6*tper} {1.2 - eps_low/2} {4.6*tper+10n} {eps_high/2})
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* logic pins through 100 ohm with 200 to 300 ps edges: rising clock edges at n T,
* track for the first three cycles of each frame, strobes while clk is low
vclk clk_src 0 pulse(0 {vdd} 0 200p 200p {tper/2-200p} {tper})
rclk clk_src clk 100
vtrack track_src 0 pwl(0 {vdd} {3*tper} {vdd} {3*tper+0.3n} 0 {5*tper} 0 {5*tper+0.3n} {vdd}
+ {8*tper} {vdd} {8*tper+0.3n} 0)
rtrack track_src track 100
vcmp_en cmp_en_src 0 pwl(0 0 {3*tper+0.3n} 0 {3*tper+0.5n} {vdd} {5*tper} {vdd} {5*tper+0.2n} 0
+ {8*tper+0.3n} 0 {8*tper+0.5n} {vdd})
rcmp_en cmp_en_src cmp_en 100

* the sampling array moves 5 ns after the first strobe: down (lo) in frame 1, up (hi) in frame 2
vlo lo_src 0 pwl(0 0 {3.5*tper+5n} 0 {3.5*tper+5.3n} {vdd} {5*tper} {vdd} {5*tper+0.3n} 0)
vhi hi_src 0 pwl(0 0 {8.5*tper+5n} 0 {8.5*tper+5.3n} {vdd})
rlo lo_src lo 100
rhi hi_src hi 100
vidle idle 0 0

xh vinp vinn vref vdd 0 clk track cmp_en hi hi hi hi hi idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle lo lo lo lo lo idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle dp dn sar_half

* logic input load
xloadp dp_load dp vdd 0 decide_load
xloadn dn_load dn vdd 0 decide_load
cwirep dp 0 10f
cwiren dn 0 10f

.subckt decide_load out in vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends decide_load

.csparam threshold = {vdd/2}
.csparam tlarge_low = {3.5*tper}
.csparam tsmall_low = {4.5*tper}
.csparam tend_low = {5*tper}
.csparam tlarge_high = {8.5*tper}
.csparam tsmall_high = {9.5*tper}
.csparam tend_high = {10*tper}
.csparam tstop = {10.2*tper}

* KLU gave the same decision times as the sparse solver at slow, -40 and 105 C
.options reltol=1e-4 vntol=1e-7 klu
.save v(clk) v(xh.tp) v(xh.tn) v(dp) v(dn)

.control
set num_threads=1
let target = 0.5125m
let tolerance = 0.0125m

* trim: the top-plate difference that each polarity's decision needs, at the
* first guess, and the attenuation read off the first strobe's full-scale residue
* The trim reads only held voltages, so its steps may reach 1 ns. The decision
* times need 0.1 ns: 0.5 ns read 0.07 ns slower at slow, -40 C.
tran 1n $&tstop
let right = v(xh.tn) - v(xh.tp)
meas tran small_low find right at=$&tsmall_low
meas tran small_high find right at=$&tsmall_high
meas tran large_low find right at=$&tlarge_low
meas tran large_high find right at=$&tlarge_high
let attenuation = (large_high - large_low)/2.4
let eps_low = 0.6m + (target - small_low)/attenuation
let eps_high = 0.6m + (target + small_high)/attenuation
print attenuation small_low small_high eps_low eps_high
alterparam eps_low = $&eps_low
alterparam eps_high = $&eps_high
reset

* strobe edge to decision, each polarity
* The time that the right output spends high is subtracted from the evaluation window, so a
* wrong or missing decision reads as the whole window rather than as a failed measure.
tran 0.1n $&tstop
let right = v(xh.tn) - v(xh.tp)
meas tran overdrive_low find right at=$&tsmall_low
meas tran overdrive_high find right at=$&tsmall_high
let overdrives = vector(2)
let overdrives[0] = overdrive_low
let overdrives[1] = -overdrive_high
let overdrive_mv = 1e3*vecmin(overdrives)
let overdrive_max_mv = 1e3*vecmax(overdrives)
print overdrive_mv overdrive_max_mv
if overdrive_mv < 1e3*(target - tolerance) | overdrive_max_mv > 1e3*(target + tolerance)
  echo decide bench: the trim left the overdrive outside 0.5 to 0.525 mV
  quit 1
end

let dp_high = v(dp) gt threshold
let dn_high = v(dn) gt threshold
meas tran strobe_low when v(clk)=$&threshold fall=1 td=$&tsmall_low
meas tran strobe_high when v(clk)=$&threshold fall=1 td=$&tsmall_high
meas tran right_low integ dp_high from=$&strobe_low to=$&tend_low
meas tran right_high integ dn_high from=$&strobe_high to=$&tend_high
let delays = vector(2)
let delays[0] = tend_low - strobe_low - right_low
let delays[1] = tend_high - strobe_high - right_high
let delay_ns = 1e9*vecmax(delays)

* losing output after each small decision
meas tran loser_low max v(dn) from=$&strobe_low to=$&tend_low
meas tran loser_high max v(dp) from=$&strobe_high to=$&tend_high
let peaks = vector(2)
let peaks[0] = loser_low
let peaks[1] = loser_high
let loser_mv = 1e3*vecmax(peaks)

* highest top plate at the first strobes, full scale
meas tran plate_low_p find v(xh.tp) at=$&tlarge_low
meas tran plate_low_n find v(xh.tn) at=$&tlarge_low
meas tran plate_high_p find v(xh.tp) at=$&tlarge_high
meas tran plate_high_n find v(xh.tn) at=$&tlarge_high
let plates = vector(4)
let plates[0] = plate_low_p
let plates[1] = plate_low_n
let plates[2] = plate_high_p
let plates[3] = plate_high_n
let plate_max_v = vecmax(plates)
print delay_ns loser_mv plate_max_v
.endc
.end
