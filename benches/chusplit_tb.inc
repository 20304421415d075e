* chusplit whole-circuit testbench: sources, bond wires, the logic in d_cosim and the analog core
* Needs .param vin (differential DC input, V), vamp (differential sine amplitude, V) and fin (Hz).

* supplies and reference
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vreference vref_src 0 {vref}
rbond vref_src vref_wire 1
lbond vref_wire vref 2n

* input through 50 ohm a pin at 0.6 V common mode
vinput_p vinp_src 0 dc {0.6 + vin/2} sin({0.6 + vin/2} {vamp/2} {fin})
vinput_n vinn_src 0 dc {0.6 - vin/2} sin({0.6 - vin/2} {-vamp/2} {fin})
rsource_p vinp_src vinp 50
rsource_n vinn_src vinn 50

* 16 MHz clock with 200 ps edges, rising edges at 31.2 ns + n 62.5 ns
vclock clk_src 0 pulse(0 {vdd} 31.1n 200p 200p 31.05n 62.5n)
rclock clk_src clk 50
vreset rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
rreset rst_src rst_n 50
vcalibrate cal_src 0 0
rcalibrate cal_src cal_en 50

* logic: bridges with sub-ns delays and edges, not the 1 ns default
* d_cosim takes each vector most significant bit first.
.model tb_in adc_bridge(in_low={0.4*vdd} in_high={0.6*vdd} rise_delay=200p fall_delay=1p)
.model tb_logic d_cosim(simulation="$ROOT/build/cosim/chusplit_cosim.so" delay=1p)
.model tb_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=200p t_fall=200p)
ain [dnb dpb dna dpa cal_en rst_n clk]
+ [l_dnb l_dpb l_dna l_dpa l_cal_en l_rst_n l_clk] tb_in
alogic [l_dnb l_dpb l_dna l_dpa l_cal_en l_rst_n l_clk]
+ [l_cb15 l_cb14 l_cb13 l_cb12 l_cb11 l_cb10 l_cb9 l_cb8 l_cb7 l_cb6 l_cb5 l_cb4
+ l_cb3 l_cb2 l_cb1 l_cb0 l_ca15 l_ca14 l_ca13 l_ca12 l_ca11 l_ca10 l_ca9 l_ca8
+ l_ca7 l_ca6 l_ca5 l_ca4 l_ca3 l_ca2 l_ca1 l_ca0 l_dout_valid l_dout_ovr l_dout11 l_dout10
+ l_dout9 l_dout8 l_dout7 l_dout6 l_dout5 l_dout4 l_dout3 l_dout2 l_dout1 l_dout0 l_lob18 l_lob17
+ l_lob16 l_lob15 l_lob14 l_lob13 l_lob12 l_lob11 l_lob10 l_lob9 l_lob8 l_lob7 l_lob6 l_lob5
+ l_lob4 l_lob3 l_lob2 l_lob1 l_lob0 l_hib18 l_hib17 l_hib16 l_hib15 l_hib14 l_hib13 l_hib12
+ l_hib11 l_hib10 l_hib9 l_hib8 l_hib7 l_hib6 l_hib5 l_hib4 l_hib3 l_hib2 l_hib1 l_hib0
+ l_loa18 l_loa17 l_loa16 l_loa15 l_loa14 l_loa13 l_loa12 l_loa11 l_loa10 l_loa9 l_loa8 l_loa7
+ l_loa6 l_loa5 l_loa4 l_loa3 l_loa2 l_loa1 l_loa0 l_hia18 l_hia17 l_hia16 l_hia15 l_hia14
+ l_hia13 l_hia12 l_hia11 l_hia10 l_hia9 l_hia8 l_hia7 l_hia6 l_hia5 l_hia4 l_hia3 l_hia2
+ l_hia1 l_hia0 l_cmp_en l_track] tb_logic
aout [l_cb15 l_cb14 l_cb13 l_cb12 l_cb11 l_cb10 l_cb9 l_cb8 l_cb7 l_cb6 l_cb5 l_cb4
+ l_cb3 l_cb2 l_cb1 l_cb0 l_ca15 l_ca14 l_ca13 l_ca12 l_ca11 l_ca10 l_ca9 l_ca8
+ l_ca7 l_ca6 l_ca5 l_ca4 l_ca3 l_ca2 l_ca1 l_ca0 l_dout_valid l_dout_ovr l_dout11 l_dout10
+ l_dout9 l_dout8 l_dout7 l_dout6 l_dout5 l_dout4 l_dout3 l_dout2 l_dout1 l_dout0 l_lob18 l_lob17
+ l_lob16 l_lob15 l_lob14 l_lob13 l_lob12 l_lob11 l_lob10 l_lob9 l_lob8 l_lob7 l_lob6 l_lob5
+ l_lob4 l_lob3 l_lob2 l_lob1 l_lob0 l_hib18 l_hib17 l_hib16 l_hib15 l_hib14 l_hib13 l_hib12
+ l_hib11 l_hib10 l_hib9 l_hib8 l_hib7 l_hib6 l_hib5 l_hib4 l_hib3 l_hib2 l_hib1 l_hib0
+ l_loa18 l_loa17 l_loa16 l_loa15 l_loa14 l_loa13 l_loa12 l_loa11 l_loa10 l_loa9 l_loa8 l_loa7
+ l_loa6 l_loa5 l_loa4 l_loa3 l_loa2 l_loa1 l_loa0 l_hia18 l_hia17 l_hia16 l_hia15 l_hia14
+ l_hia13 l_hia12 l_hia11 l_hia10 l_hia9 l_hia8 l_hia7 l_hia6 l_hia5 l_hia4 l_hia3 l_hia2
+ l_hia1 l_hia0 l_cmp_en l_track]
+ [cb15 cb14 cb13 cb12 cb11 cb10 cb9 cb8 cb7 cb6 cb5 cb4
+ cb3 cb2 cb1 cb0 ca15 ca14 ca13 ca12 ca11 ca10 ca9 ca8
+ ca7 ca6 ca5 ca4 ca3 ca2 ca1 ca0 dout_valid dout_ovr dout11 dout10
+ dout9 dout8 dout7 dout6 dout5 dout4 dout3 dout2 dout1 dout0 lob18 lob17
+ lob16 lob15 lob14 lob13 lob12 lob11 lob10 lob9 lob8 lob7 lob6 lob5
+ lob4 lob3 lob2 lob1 lob0 hib18 hib17 hib16 hib15 hib14 hib13 hib12
+ hib11 hib10 hib9 hib8 hib7 hib6 hib5 hib4 hib3 hib2 hib1 hib0
+ loa18 loa17 loa16 loa15 loa14 loa13 loa12 loa11 loa10 loa9 loa8 loa7
+ loa6 loa5 loa4 loa3 loa2 loa1 loa0 hia18 hia17 hia16 hia15 hia14
+ hia13 hia12 hia11 hia10 hia9 hia8 hia7 hia6 hia5 hia4 hia3 hia2
+ hia1 hia0 cmp_en track] tb_out

* analog core
xdut vinp vinn vref vdd 0 clk track cmp_en hia0 hia1 hia2 hia3
+ hia4 hia5 hia6 hia7 hia8 hia9 hia10 hia11 hia12 hia13 hia14 hia15
+ hia16 hia17 hia18 loa0 loa1 loa2 loa3 loa4 loa5 loa6 loa7 loa8
+ loa9 loa10 loa11 loa12 loa13 loa14 loa15 loa16 loa17 loa18 hib0 hib1
+ hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 hib10 hib11 hib12 hib13
+ hib14 hib15 hib16 hib17 hib18 lob0 lob1 lob2 lob3 lob4 lob5 lob6
+ lob7 lob8 lob9 lob10 lob11 lob12 lob13 lob14 lob15 lob16 lob17 lob18
+ dpa dna dpb dnb chusplit
