chusplit logic in d_cosim, smoke test

* Run from the project root with $ROOT replaced by its path (tests/test_rtl.py does so).
* Conversion 0 has forced comparator decisions, conversion 1 none at all, so every
* step there takes its default and dout saturates.
.param vdd=1.8

* Clock, rising edges at 10 ns + n 62.5 ns; reset released between edges
vclk clk 0 pulse(0 {vdd} 10n 200p 200p 31.05n 62.5n)
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
vcal cal_en 0 0

* Comparator outputs, 5 ns after the falling edge (25 ns in slot 3), reset 0.5 ns
* after the next rising edge. Slots of conversion 0 start at 385 ns + i 62.5 ns.
*   A: + - + - + + - - + - (none) + -
*   B: - + + - - + - + (none) + - - +
vdp_a dp_a 0 pwl(0n 0 421.25n 0 421.45n {vdd} 448n {vdd} 448.2n 0 546.25n 0 546.45n {vdd}
+ 573n {vdd} 573.2n 0 671.25n 0 671.45n {vdd} 698n {vdd} 698.2n 0 733.75n 0 733.95n {vdd}
+ 760.5n {vdd} 760.7n 0 921.25n 0 921.45n {vdd} 948n {vdd} 948.2n 0 1108.75n 0 1108.95n {vdd}
+ 1135.5n {vdd} 1135.7n 0)
vdn_a dn_a 0 pwl(0n 0 483.75n 0 483.95n {vdd} 510.5n {vdd} 510.7n 0 628.75n 0 628.95n {vdd}
+ 635.5n {vdd} 635.7n 0 796.25n 0 796.45n {vdd} 823n {vdd} 823.2n 0 858.75n 0 858.95n {vdd}
+ 885.5n {vdd} 885.7n 0 983.75n 0 983.95n {vdd} 1010.5n {vdd} 1010.7n 0 1171.25n 0
+ 1171.45n {vdd} 1198n {vdd} 1198.2n 0)
vdp_b dp_b 0 pwl(0n 0 483.75n 0 483.95n {vdd} 510.5n {vdd} 510.7n 0 546.25n 0 546.45n {vdd}
+ 573n {vdd} 573.2n 0 733.75n 0 733.95n {vdd} 760.5n {vdd} 760.7n 0 858.75n 0 858.95n {vdd}
+ 885.5n {vdd} 885.7n 0 983.75n 0 983.95n {vdd} 1010.5n {vdd} 1010.7n 0 1171.25n 0
+ 1171.45n {vdd} 1198n {vdd} 1198.2n 0)
vdn_b dn_b 0 pwl(0n 0 421.25n 0 421.45n {vdd} 448n {vdd} 448.2n 0 628.75n 0 628.95n {vdd}
+ 635.5n {vdd} 635.7n 0 671.25n 0 671.45n {vdd} 698n {vdd} 698.2n 0 796.25n 0 796.45n {vdd}
+ 823n {vdd} 823.2n 0 1046.25n 0 1046.45n {vdd} 1073n {vdd} 1073.2n 0 1108.75n 0 1108.95n {vdd}
+ 1135.5n {vdd} 1135.7n 0)

* Logic. d_cosim takes each vector most significant bit first.
aconvert [dn_b dp_b dn_a dp_a cal_en rst_n clk]
+ [d_dn_b d_dp_b d_dn_a d_dp_a d_cal_en d_rst_n d_clk] chusplit_in
alogic [d_dn_b d_dp_b d_dn_a d_dp_a d_cal_en d_rst_n d_clk]
+ [ d_code_b15 d_code_b14 d_code_b13 d_code_b12 d_code_b11 d_code_b10 d_code_b9 d_code_b8 d_code_b7
+ d_code_b6 d_code_b5 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0 d_code_a15 d_code_a14
+ d_code_a13 d_code_a12 d_code_a11 d_code_a10 d_code_a9 d_code_a8 d_code_a7 d_code_a6 d_code_a5
+ d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_dout_valid d_dout_ovr d_dout11 d_dout10
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_lo_b18 d_lo_b17
+ d_lo_b16 d_lo_b15 d_lo_b14 d_lo_b13 d_lo_b12 d_lo_b11 d_lo_b10 d_lo_b9 d_lo_b8 d_lo_b7 d_lo_b6
+ d_lo_b5 d_lo_b4 d_lo_b3 d_lo_b2 d_lo_b1 d_lo_b0 d_hi_b18 d_hi_b17 d_hi_b16 d_hi_b15 d_hi_b14
+ d_hi_b13 d_hi_b12 d_hi_b11 d_hi_b10 d_hi_b9 d_hi_b8 d_hi_b7 d_hi_b6 d_hi_b5 d_hi_b4 d_hi_b3
+ d_hi_b2 d_hi_b1 d_hi_b0 d_lo_a18 d_lo_a17 d_lo_a16 d_lo_a15 d_lo_a14 d_lo_a13 d_lo_a12 d_lo_a11
+ d_lo_a10 d_lo_a9 d_lo_a8 d_lo_a7 d_lo_a6 d_lo_a5 d_lo_a4 d_lo_a3 d_lo_a2 d_lo_a1 d_lo_a0 d_hi_a18
+ d_hi_a17 d_hi_a16 d_hi_a15 d_hi_a14 d_hi_a13 d_hi_a12 d_hi_a11 d_hi_a10 d_hi_a9 d_hi_a8 d_hi_a7
+ d_hi_a6 d_hi_a5 d_hi_a4 d_hi_a3 d_hi_a2 d_hi_a1 d_hi_a0 d_cmp_en d_track ]
+ chusplit_logic
adrive
+ [ d_code_b15 d_code_b14 d_code_b13 d_code_b12 d_code_b11 d_code_b10 d_code_b9 d_code_b8 d_code_b7
+ d_code_b6 d_code_b5 d_code_b4 d_code_b3 d_code_b2 d_code_b1 d_code_b0 d_code_a15 d_code_a14
+ d_code_a13 d_code_a12 d_code_a11 d_code_a10 d_code_a9 d_code_a8 d_code_a7 d_code_a6 d_code_a5
+ d_code_a4 d_code_a3 d_code_a2 d_code_a1 d_code_a0 d_dout_valid d_dout_ovr d_dout11 d_dout10
+ d_dout9 d_dout8 d_dout7 d_dout6 d_dout5 d_dout4 d_dout3 d_dout2 d_dout1 d_dout0 d_lo_b18 d_lo_b17
+ d_lo_b16 d_lo_b15 d_lo_b14 d_lo_b13 d_lo_b12 d_lo_b11 d_lo_b10 d_lo_b9 d_lo_b8 d_lo_b7 d_lo_b6
+ d_lo_b5 d_lo_b4 d_lo_b3 d_lo_b2 d_lo_b1 d_lo_b0 d_hi_b18 d_hi_b17 d_hi_b16 d_hi_b15 d_hi_b14
+ d_hi_b13 d_hi_b12 d_hi_b11 d_hi_b10 d_hi_b9 d_hi_b8 d_hi_b7 d_hi_b6 d_hi_b5 d_hi_b4 d_hi_b3
+ d_hi_b2 d_hi_b1 d_hi_b0 d_lo_a18 d_lo_a17 d_lo_a16 d_lo_a15 d_lo_a14 d_lo_a13 d_lo_a12 d_lo_a11
+ d_lo_a10 d_lo_a9 d_lo_a8 d_lo_a7 d_lo_a6 d_lo_a5 d_lo_a4 d_lo_a3 d_lo_a2 d_lo_a1 d_lo_a0 d_hi_a18
+ d_hi_a17 d_hi_a16 d_hi_a15 d_hi_a14 d_hi_a13 d_hi_a12 d_hi_a11 d_hi_a10 d_hi_a9 d_hi_a8 d_hi_a7
+ d_hi_a6 d_hi_a5 d_hi_a4 d_hi_a3 d_hi_a2 d_hi_a1 d_hi_a0 d_cmp_en d_track ]
+ [ code_b15 code_b14 code_b13 code_b12 code_b11 code_b10 code_b9 code_b8 code_b7 code_b6 code_b5
+ code_b4 code_b3 code_b2 code_b1 code_b0 code_a15 code_a14 code_a13 code_a12 code_a11 code_a10
+ code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 dout_valid
+ dout_ovr dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 lo_b18 lo_b17
+ lo_b16 lo_b15 lo_b14 lo_b13 lo_b12 lo_b11 lo_b10 lo_b9 lo_b8 lo_b7 lo_b6 lo_b5 lo_b4 lo_b3 lo_b2
+ lo_b1 lo_b0 hi_b18 hi_b17 hi_b16 hi_b15 hi_b14 hi_b13 hi_b12 hi_b11 hi_b10 hi_b9 hi_b8 hi_b7
+ hi_b6 hi_b5 hi_b4 hi_b3 hi_b2 hi_b1 hi_b0 lo_a18 lo_a17 lo_a16 lo_a15 lo_a14 lo_a13 lo_a12 lo_a11
+ lo_a10 lo_a9 lo_a8 lo_a7 lo_a6 lo_a5 lo_a4 lo_a3 lo_a2 lo_a1 lo_a0 hi_a18 hi_a17 hi_a16 hi_a15
+ hi_a14 hi_a13 hi_a12 hi_a11 hi_a10 hi_a9 hi_a8 hi_a7 hi_a6 hi_a5 hi_a4 hi_a3 hi_a2 hi_a1 hi_a0
+ cmp_en track ]
+ chusplit_out
.model chusplit_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=200p fall_delay=1p)
.model chusplit_logic d_cosim(simulation="$ROOT/build/cosim/chusplit_cosim.so" delay=1p)
.model chusplit_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)

.control
set num_threads=1
tran 0.5n 2400n
let vth = 0.9

* Frame edges
meas tran track_fall when v(track)=vth fall=1
meas tran cmp_en_rise when v(cmp_en)=vth rise=1
meas tran track_rise when v(track)=vth rise=1 td=500n
meas tran cmp_en_fall when v(cmp_en)=vth fall=1 td=500n

* Steps moving on their own decision, B in its own order
meas tran hi_a0_delay trig v(dp_a) val=vth rise=1 targ v(hi_a0) val=vth rise=1
meas tran lo_b0_delay trig v(dn_b) val=vth rise=1 targ v(lo_b0) val=vth rise=1
meas tran hi_b2_rise when v(hi_b2)=vth rise=1
meas tran hi_b1_rise when v(hi_b1)=vth rise=1
meas tran lo_a3_rise when v(lo_a3)=vth rise=1
meas tran hi_a10_rise when v(hi_a10)=vth rise=1
meas tran valid_rise when v(dout_valid)=vth rise=1
meas tran valid_fall when v(dout_valid)=vth fall=1

* Element states late in conversion 0, in the track that follows, and late in conversion 1
foreach bit
+ lo_b18 lo_b17 lo_b16 lo_b15 lo_b14 lo_b13 lo_b12 lo_b11 lo_b10 lo_b9 lo_b8 lo_b7 lo_b6 lo_b5
+ lo_b4 lo_b3 lo_b2 lo_b1 lo_b0 hi_b18 hi_b17 hi_b16 hi_b15 hi_b14 hi_b13 hi_b12 hi_b11 hi_b10
+ hi_b9 hi_b8 hi_b7 hi_b6 hi_b5 hi_b4 hi_b3 hi_b2 hi_b1 hi_b0 lo_a18 lo_a17 lo_a16 lo_a15
+ lo_a14 lo_a13 lo_a12 lo_a11 lo_a10 lo_a9 lo_a8 lo_a7 lo_a6 lo_a5 lo_a4 lo_a3 lo_a2 lo_a1
+ lo_a0 hi_a18 hi_a17 hi_a16 hi_a15 hi_a14 hi_a13 hi_a12 hi_a11 hi_a10 hi_a9 hi_a8 hi_a7 hi_a6
+ hi_a5 hi_a4 hi_a3 hi_a2 hi_a1 hi_a0
  meas tran at1190_$bit find v($bit) at=1190n
  meas tran at1230_$bit find v($bit) at=1230n
  meas tran at2190_$bit find v($bit) at=2190n
end

* Codes of both conversions, and dout_valid after its cycle
foreach bit
+ code_b15 code_b14 code_b13 code_b12 code_b11 code_b10 code_b9 code_b8 code_b7 code_b6 code_b5
+ code_b4 code_b3 code_b2 code_b1 code_b0 code_a15 code_a14 code_a13 code_a12 code_a11 code_a10
+ code_a9 code_a8 code_a7 code_a6 code_a5 code_a4 code_a3 code_a2 code_a1 code_a0 dout_valid
+ dout_ovr dout11 dout10 dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0
  meas tran at1300_$bit find v($bit) at=1300n
  meas tran at2300_$bit find v($bit) at=2300n
end
meas tran at1350_dout_valid find v(dout_valid) at=1350n
.endc
.end
