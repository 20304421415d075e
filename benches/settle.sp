* settle: DAC steps of one half, error 31 ns after each driver input edge
.include ../spice/sar_half.spice

* supplies, reference through its bond wire
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rbond vref_pad vref_wire 1
lbond vref_wire vref 2n

* input at mid scale through 50 ohm a pin
vinp vinp_src 0 0.6
vinn vinn_src 0 0.6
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

* decisions: step j of order A at 3.5T + jT + 2 ns, signs alternate from +1
* The shift code is set at the sampling instant.
vhi0 hi0_src 0 pwl(0 0 220.75n 0 221.05n {vdd})
rhi0 hi0_src hi0 100
rlo0 lo0 0 100
vlo1 lo1_src 0 pwl(0 0 283.25n 0 283.55n {vdd})
rlo1 lo1_src lo1 100
rhi1 hi1 0 100
vhi2 hi2_src 0 pwl(0 0 345.75n 0 346.05n {vdd})
rhi2 hi2_src hi2 100
rlo2 lo2 0 100
vlo3 lo3_src 0 pwl(0 0 408.25n 0 408.55n {vdd})
rlo3 lo3_src lo3 100
rhi3 hi3 0 100
vhi4 hi4_src 0 pwl(0 0 470.75n 0 471.05n {vdd})
rhi4 hi4_src hi4 100
rlo4 lo4 0 100
vlo5 lo5_src 0 pwl(0 0 533.25n 0 533.55n {vdd})
rlo5 lo5_src lo5 100
rhi5 hi5 0 100
vhi6 hi6_src 0 pwl(0 0 595.75n 0 596.05n {vdd})
rhi6 hi6_src hi6 100
rlo6 lo6 0 100
vlo7 lo7_src 0 pwl(0 0 658.25n 0 658.55n {vdd})
rlo7 lo7_src lo7 100
rhi7 hi7 0 100
vhi8 hi8_src 0 pwl(0 0 720.75n 0 721.05n {vdd})
rhi8 hi8_src hi8 100
rlo8 lo8 0 100
vlo9 lo9_src 0 pwl(0 0 783.25n 0 783.55n {vdd})
rlo9 lo9_src lo9 100
rhi9 hi9 0 100
vhi10 hi10_src 0 pwl(0 0 845.75n 0 846.05n {vdd})
rhi10 hi10_src hi10 100
rlo10 lo10 0 100
vlo11 lo11_src 0 pwl(0 0 908.25n 0 908.55n {vdd})
rlo11 lo11_src lo11 100
rhi11 hi11 0 100
vhi12 hi12_src 0 pwl(0 0 970.75n 0 971.05n {vdd})
rhi12 hi12_src hi12 100
rlo12 lo12 0 100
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

.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
save v(xdut.tp) v(xdut.tn)
tran 1n 1032.75n
let vd = v(xdut.tp) - v(xdut.tn)

* one LSB at the top plates from the largest step, element 0 of 224 LSB
meas tran v_before find vd at=220.65n
meas tran v_after find vd at=280.75n
let lsb_v = abs(v_after - v_before) / 224
print lsb_v

* error of every step, measured against its value 60 ns after the edge
let error_lsb = 0
let step = 0
foreach edge 220.75n 283.25n 345.75n 408.25n 470.75n 533.25n 595.75n 658.25n 720.75n 783.25n 845.75n 908.25n 970.75n
  meas tran v_31 find vd at=$edge+31n
  meas tran v_60 find vd at=$edge+60n
  let step_error = abs(v_31 - v_60) / lsb_v
  echo step $&step error $&step_error LSB
  if step_error > error_lsb
    let error_lsb = step_error
  end
  let step = step + 1
end
print error_lsb
.endc
.end
