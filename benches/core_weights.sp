chusplit core weights: each element's weight on the DAC core alone, both sides, from its top-plate step

* The top plates are reset to vref and then float. With every element at mid, the
* b half of one element after the other moves from vss to vref, first on the P side
* and then on the N side, 40 ns apart. Each step of a top plate is that element's
* share of the plate's capacitance, so its weight is 512 times its step over the
* sum of the sampling elements' steps (elements 0 to 4), whatever the top plate's
* own parasitic. scripts/core_weights.py holds them against the weight table.

.param tper = 40n
.param tfirst = 100n
.param boosted = {vref+0.85*vdd}

* supplies, reference through 1 ohm; each move draws only one element's charge
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rref vref_pad vref 1

* input at mid scale, input gates off
vinp vinp 0 0.6
vinn vinn 0 0.6
vin_on in_on 0 0
vin_off in_off 0 {vdd}

* top-plate gates at the booster's level until 50 ns
vtop_gate top_gate_src 0 pwl(0 {boosted} 50n {boosted} 50.3n 0)
rtop_gate top_gate_src top_gate 100

* gates of the output stages: a halves on vref, b halves on vss, then each b half to vref
vlow low 0 0
vhigh high 0 {vdd}
vmove_pb0 move_pb0_src 0 pwl(0 {vdd} {tfirst+0*tper} {vdd} {tfirst+0*tper+0.3n} 0)
rmove_pb0 move_pb0_src move_pb0 100
vmove_pb1 move_pb1_src 0 pwl(0 {vdd} {tfirst+1*tper} {vdd} {tfirst+1*tper+0.3n} 0)
rmove_pb1 move_pb1_src move_pb1 100
vmove_pb2 move_pb2_src 0 pwl(0 {vdd} {tfirst+2*tper} {vdd} {tfirst+2*tper+0.3n} 0)
rmove_pb2 move_pb2_src move_pb2 100
vmove_pb3 move_pb3_src 0 pwl(0 {vdd} {tfirst+3*tper} {vdd} {tfirst+3*tper+0.3n} 0)
rmove_pb3 move_pb3_src move_pb3 100
vmove_pb4 move_pb4_src 0 pwl(0 {vdd} {tfirst+4*tper} {vdd} {tfirst+4*tper+0.3n} 0)
rmove_pb4 move_pb4_src move_pb4 100
vmove_pb5 move_pb5_src 0 pwl(0 {vdd} {tfirst+5*tper} {vdd} {tfirst+5*tper+0.3n} 0)
rmove_pb5 move_pb5_src move_pb5 100
vmove_pb6 move_pb6_src 0 pwl(0 {vdd} {tfirst+6*tper} {vdd} {tfirst+6*tper+0.3n} 0)
rmove_pb6 move_pb6_src move_pb6 100
vmove_pb7 move_pb7_src 0 pwl(0 {vdd} {tfirst+7*tper} {vdd} {tfirst+7*tper+0.3n} 0)
rmove_pb7 move_pb7_src move_pb7 100
vmove_pb8 move_pb8_src 0 pwl(0 {vdd} {tfirst+8*tper} {vdd} {tfirst+8*tper+0.3n} 0)
rmove_pb8 move_pb8_src move_pb8 100
vmove_pb9 move_pb9_src 0 pwl(0 {vdd} {tfirst+9*tper} {vdd} {tfirst+9*tper+0.3n} 0)
rmove_pb9 move_pb9_src move_pb9 100
vmove_pb10 move_pb10_src 0 pwl(0 {vdd} {tfirst+10*tper} {vdd} {tfirst+10*tper+0.3n} 0)
rmove_pb10 move_pb10_src move_pb10 100
vmove_pb11 move_pb11_src 0 pwl(0 {vdd} {tfirst+11*tper} {vdd} {tfirst+11*tper+0.3n} 0)
rmove_pb11 move_pb11_src move_pb11 100
vmove_pb12 move_pb12_src 0 pwl(0 {vdd} {tfirst+12*tper} {vdd} {tfirst+12*tper+0.3n} 0)
rmove_pb12 move_pb12_src move_pb12 100
vmove_pb13 move_pb13_src 0 pwl(0 {vdd} {tfirst+13*tper} {vdd} {tfirst+13*tper+0.3n} 0)
rmove_pb13 move_pb13_src move_pb13 100
vmove_pb14 move_pb14_src 0 pwl(0 {vdd} {tfirst+14*tper} {vdd} {tfirst+14*tper+0.3n} 0)
rmove_pb14 move_pb14_src move_pb14 100
vmove_pb15 move_pb15_src 0 pwl(0 {vdd} {tfirst+15*tper} {vdd} {tfirst+15*tper+0.3n} 0)
rmove_pb15 move_pb15_src move_pb15 100
vmove_pb16 move_pb16_src 0 pwl(0 {vdd} {tfirst+16*tper} {vdd} {tfirst+16*tper+0.3n} 0)
rmove_pb16 move_pb16_src move_pb16 100
vmove_pb17 move_pb17_src 0 pwl(0 {vdd} {tfirst+17*tper} {vdd} {tfirst+17*tper+0.3n} 0)
rmove_pb17 move_pb17_src move_pb17 100
vmove_pb18 move_pb18_src 0 pwl(0 {vdd} {tfirst+18*tper} {vdd} {tfirst+18*tper+0.3n} 0)
rmove_pb18 move_pb18_src move_pb18 100
vmove_nb0 move_nb0_src 0 pwl(0 {vdd} {tfirst+19*tper} {vdd} {tfirst+19*tper+0.3n} 0)
rmove_nb0 move_nb0_src move_nb0 100
vmove_nb1 move_nb1_src 0 pwl(0 {vdd} {tfirst+20*tper} {vdd} {tfirst+20*tper+0.3n} 0)
rmove_nb1 move_nb1_src move_nb1 100
vmove_nb2 move_nb2_src 0 pwl(0 {vdd} {tfirst+21*tper} {vdd} {tfirst+21*tper+0.3n} 0)
rmove_nb2 move_nb2_src move_nb2 100
vmove_nb3 move_nb3_src 0 pwl(0 {vdd} {tfirst+22*tper} {vdd} {tfirst+22*tper+0.3n} 0)
rmove_nb3 move_nb3_src move_nb3 100
vmove_nb4 move_nb4_src 0 pwl(0 {vdd} {tfirst+23*tper} {vdd} {tfirst+23*tper+0.3n} 0)
rmove_nb4 move_nb4_src move_nb4 100
vmove_nb5 move_nb5_src 0 pwl(0 {vdd} {tfirst+24*tper} {vdd} {tfirst+24*tper+0.3n} 0)
rmove_nb5 move_nb5_src move_nb5 100
vmove_nb6 move_nb6_src 0 pwl(0 {vdd} {tfirst+25*tper} {vdd} {tfirst+25*tper+0.3n} 0)
rmove_nb6 move_nb6_src move_nb6 100
vmove_nb7 move_nb7_src 0 pwl(0 {vdd} {tfirst+26*tper} {vdd} {tfirst+26*tper+0.3n} 0)
rmove_nb7 move_nb7_src move_nb7 100
vmove_nb8 move_nb8_src 0 pwl(0 {vdd} {tfirst+27*tper} {vdd} {tfirst+27*tper+0.3n} 0)
rmove_nb8 move_nb8_src move_nb8 100
vmove_nb9 move_nb9_src 0 pwl(0 {vdd} {tfirst+28*tper} {vdd} {tfirst+28*tper+0.3n} 0)
rmove_nb9 move_nb9_src move_nb9 100
vmove_nb10 move_nb10_src 0 pwl(0 {vdd} {tfirst+29*tper} {vdd} {tfirst+29*tper+0.3n} 0)
rmove_nb10 move_nb10_src move_nb10 100
vmove_nb11 move_nb11_src 0 pwl(0 {vdd} {tfirst+30*tper} {vdd} {tfirst+30*tper+0.3n} 0)
rmove_nb11 move_nb11_src move_nb11 100
vmove_nb12 move_nb12_src 0 pwl(0 {vdd} {tfirst+31*tper} {vdd} {tfirst+31*tper+0.3n} 0)
rmove_nb12 move_nb12_src move_nb12 100
vmove_nb13 move_nb13_src 0 pwl(0 {vdd} {tfirst+32*tper} {vdd} {tfirst+32*tper+0.3n} 0)
rmove_nb13 move_nb13_src move_nb13 100
vmove_nb14 move_nb14_src 0 pwl(0 {vdd} {tfirst+33*tper} {vdd} {tfirst+33*tper+0.3n} 0)
rmove_nb14 move_nb14_src move_nb14 100
vmove_nb15 move_nb15_src 0 pwl(0 {vdd} {tfirst+34*tper} {vdd} {tfirst+34*tper+0.3n} 0)
rmove_nb15 move_nb15_src move_nb15 100
vmove_nb16 move_nb16_src 0 pwl(0 {vdd} {tfirst+35*tper} {vdd} {tfirst+35*tper+0.3n} 0)
rmove_nb16 move_nb16_src move_nb16 100
vmove_nb17 move_nb17_src 0 pwl(0 {vdd} {tfirst+36*tper} {vdd} {tfirst+36*tper+0.3n} 0)
rmove_nb17 move_nb17_src move_nb17 100
vmove_nb18 move_nb18_src 0 pwl(0 {vdd} {tfirst+37*tper} {vdd} {tfirst+37*tper+0.3n} 0)
rmove_nb18 move_nb18_src move_nb18 100

xcore tp tn vinp vinn vref vref 0 top_gate in_on in_off vdd vdd low low move_pb0 move_pb0
+ low low move_nb0 move_nb0 low low move_pb1 move_pb1 low low move_nb1 move_nb1 low low
+ move_pb2 move_pb2 low low move_nb2 move_nb2 low low move_pb3 move_pb3 low low move_nb3
+ move_nb3 low low move_pb4 move_pb4 low low move_nb4 move_nb4 low move_pb5 low move_nb5
+ low move_pb6 low move_nb6 low move_pb7 low move_nb7 low move_pb8 low move_nb8 low
+ move_pb9 low move_nb9 low move_pb10 low move_nb10 low move_pb11 low move_nb11 low
+ move_pb12 low move_nb12 low move_pb13 low move_nb13 low move_pb14 low move_nb14 low
+ move_pb15 low move_nb15 low move_pb16 low move_nb16 low move_pb17 low move_nb17 low
+ move_pb18 low move_nb18 dac_core

.csparam tper = {tper}
.csparam tfirst = {tfirst}
.options reltol=1e-5 vntol=1e-8
.save v(tp) v(tn)

.control
set num_threads=1
tran 0.2n 1.7u

* each top plate just before its side's moves, and after each
let steps_p = vector(19)
let steps_n = vector(19)
let index = 0
repeat 19
  let before_p = tfirst + index*tper - 1n
  let after_p = before_p + tper
  let before_n = before_p + 19*tper
  let after_n = before_n + tper
  meas tran top_before_p find v(tp) at=$&before_p
  meas tran top_after_p find v(tp) at=$&after_p
  meas tran top_before_n find v(tn) at=$&before_n
  meas tran top_after_n find v(tn) at=$&after_n
  let steps_p[index] = top_after_p - top_before_p
  let steps_n[index] = top_after_n - top_before_n
  let index = index + 1
end
echo steps_p $&steps_p > weights.txt
echo steps_n $&steps_n >> weights.txt
.endc
.end
