* settle: one half's DAC steps after a full-scale sample, error 31 ns after each driver edge against the settled value
.include ../spice/sar_half.spice

* The half samples -1.2 V, so the whole sampling array moves from the input to mid
* at the sampling instant, and then the 13 steps move in the order and direction of a
* conversion of that input (steps 0 to 4 up, the rest alternating). The deck runs
* twice: with steps one clock apart, and with the same steps 150 ns apart, whose
* values just before each next edge are the settled ones. The error of each state
* is its first-run value 31 ns after its edge against its settled value.

.param tper = 62.5n
.param spacing = 62.5n
.param first = {0.5*tper+2n}

* supplies, reference through its bond wire
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rbond vref_pad vref_wire 1
lbond vref_wire vref 2n

* full-scale input through 50 ohm a pin
vinp vinp_src 0 0
vinn vinn_src 0 1.2
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* logic outputs: 300 ps edges through 100 ohm
* track falls at 3T. Comparator held in reset (clk high, cmp_en low), so only its
* input load acts on the top plates.
vtrack track_src 0 pwl(0 {vdd} 187.5n {vdd} 187.8n 0)
rtrack track_src track 100
vclk clk_src 0 {vdd}
rclk clk_src clk 100
vcmp_en cmp_en_src 0 0
rcmp_en cmp_en_src cmp_en 100

* decisions: step k at 3T + first + k spacing; the shift code is set at the sampling instant

vlo0 lo0_src 0 pwl(0 0 {3*tper+first+0*spacing} 0 {3*tper+first+0*spacing+0.3n} {vdd})
rlo0 lo0_src lo0 100
rhi0 hi0 0 100
vlo1 lo1_src 0 pwl(0 0 {3*tper+first+1*spacing} 0 {3*tper+first+1*spacing+0.3n} {vdd})
rlo1 lo1_src lo1 100
rhi1 hi1 0 100
vlo2 lo2_src 0 pwl(0 0 {3*tper+first+2*spacing} 0 {3*tper+first+2*spacing+0.3n} {vdd})
rlo2 lo2_src lo2 100
rhi2 hi2 0 100
vlo3 lo3_src 0 pwl(0 0 {3*tper+first+3*spacing} 0 {3*tper+first+3*spacing+0.3n} {vdd})
rlo3 lo3_src lo3 100
rhi3 hi3 0 100
vlo4 lo4_src 0 pwl(0 0 {3*tper+first+4*spacing} 0 {3*tper+first+4*spacing+0.3n} {vdd})
rlo4 lo4_src lo4 100
rhi4 hi4 0 100
vhi5 hi5_src 0 pwl(0 0 {3*tper+first+5*spacing} 0 {3*tper+first+5*spacing+0.3n} {vdd})
rhi5 hi5_src hi5 100
rlo5 lo5 0 100
vlo6 lo6_src 0 pwl(0 0 {3*tper+first+6*spacing} 0 {3*tper+first+6*spacing+0.3n} {vdd})
rlo6 lo6_src lo6 100
rhi6 hi6 0 100
vhi7 hi7_src 0 pwl(0 0 {3*tper+first+7*spacing} 0 {3*tper+first+7*spacing+0.3n} {vdd})
rhi7 hi7_src hi7 100
rlo7 lo7 0 100
vlo8 lo8_src 0 pwl(0 0 {3*tper+first+8*spacing} 0 {3*tper+first+8*spacing+0.3n} {vdd})
rlo8 lo8_src lo8 100
rhi8 hi8 0 100
vhi9 hi9_src 0 pwl(0 0 {3*tper+first+9*spacing} 0 {3*tper+first+9*spacing+0.3n} {vdd})
rhi9 hi9_src hi9 100
rlo9 lo9 0 100
vlo10 lo10_src 0 pwl(0 0 {3*tper+first+10*spacing} 0 {3*tper+first+10*spacing+0.3n} {vdd})
rlo10 lo10_src lo10 100
rhi10 hi10 0 100
vhi11 hi11_src 0 pwl(0 0 {3*tper+first+11*spacing} 0 {3*tper+first+11*spacing+0.3n} {vdd})
rhi11 hi11_src hi11 100
rlo11 lo11 0 100
vlo12 lo12_src 0 pwl(0 0 {3*tper+first+12*spacing} 0 {3*tper+first+12*spacing+0.3n} {vdd})
rlo12 lo12_src lo12 100
rhi12 hi12 0 100
vhi13 hi13_src 0 pwl(0 0 187.5n 0 187.8n {vdd})
rhi13 hi13_src hi13 100
rlo13 lo13 0 100
vlo14 lo14_src 0 pwl(0 0 187.5n 0 187.8n {vdd})
rlo14 lo14_src lo14 100
rhi14 hi14 0 100
vhi15 hi15_src 0 pwl(0 0 187.5n 0 187.8n {vdd})
rhi15 hi15_src hi15 100
rlo15 lo15 0 100
vlo16 lo16_src 0 pwl(0 0 187.5n 0 187.8n {vdd})
rlo16 lo16_src lo16 100
rhi16 hi16 0 100
vhi17 hi17_src 0 pwl(0 0 187.5n 0 187.8n {vdd})
rhi17 hi17_src hi17 100
rlo17 lo17 0 100
vlo18 lo18_src 0 pwl(0 0 187.5n 0 187.8n {vdd})
rlo18 lo18_src lo18 100
rhi18 hi18 0 100

xdut vinp vinn vref vdd 0 clk track cmp_en hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9 hi10
+ hi11 hi12 hi13 hi14 hi15 hi16 hi17 hi18 lo0 lo1 lo2 lo3 lo4 lo5 lo6 lo7 lo8 lo9 lo10
+ lo11 lo12 lo13 lo14 lo15 lo16 lo17 lo18 dp dn sar_half

.csparam tstop_fast = {3*tper+first+13*tper}
.csparam tstop_slow = {3*tper+first+13*150n}

.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
save v(xdut.tp) v(xdut.tn)

* first run, steps one clock apart: each state 31 ns after its edge; the sampled
* state 31 ns after the sampling instant
tran 1n $&tstop_fast
let vd = v(xdut.tp) - v(xdut.tn)
let fast = vector(14)
meas tran v_state find vd at=218.5n
let fast[0] = v_state
let state = 1
while state < 14
  let at = 187.5n + 33.25n + (state - 1)*62.5n + 31n
  meas tran v_state find vd at=$&at
  let fast[state] = v_state
  let state = state + 1
end

* second run, steps 150 ns apart: each state just before the next edge
alterparam spacing = 150n
alterparam first = 150n
reset
tran 1n $&tstop_slow
let vd = v(xdut.tp) - v(xdut.tn)
let settled = vector(14)
let state = 0
while state < 14
  let at = 187.5n + state*150n + 149n
  meas tran v_state find vd at=$&at
  let settled[state] = v_state
  let state = state + 1
end

* one LSB at the top plates from the largest step, element 0 of 224 LSB
let lsb_v = abs(settled[1] - settled[0]) / 224
let errors = abs(tran1.fast - settled) / lsb_v
let error_lsb = vecmax(errors)
let sampled_error_lsb = errors[0]
print lsb_v sampled_error_lsb error_lsb
.endc
.end
