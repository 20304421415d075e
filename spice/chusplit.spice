* chusplit analog core: halves A and B on shared inputs, reference and clock
.subckt chusplit vinp vinn vref vdd vss clk track cmp_en hia0 hia1 hia2 hia3
+ hia4 hia5 hia6 hia7 hia8 hia9 hia10 hia11 hia12 hia13 hia14 hia15
+ hia16 hia17 hia18 loa0 loa1 loa2 loa3 loa4 loa5 loa6 loa7 loa8
+ loa9 loa10 loa11 loa12 loa13 loa14 loa15 loa16 loa17 loa18 hib0 hib1
+ hib2 hib3 hib4 hib5 hib6 hib7 hib8 hib9 hib10 hib11 hib12 hib13
+ hib14 hib15 hib16 hib17 hib18 lob0 lob1 lob2 lob3 lob4 lob5 lob6
+ lob7 lob8 lob9 lob10 lob11 lob12 lob13 lob14 lob15 lob16 lob17 lob18
+ dpa dna dpb dnb

* halves
xa vinp vinn vref vdd vss clk track cmp_en hia0 hia1 hia2
+ hia3 hia4 hia5 hia6 hia7 hia8 hia9 hia10 hia11 hia12 hia13 hia14
+ hia15 hia16 hia17 hia18 loa0 loa1 loa2 loa3 loa4 loa5 loa6 loa7
+ loa8 loa9 loa10 loa11 loa12 loa13 loa14 loa15 loa16 loa17 loa18 dpa
+ dna sar_half
xb vinp vinn vref vdd vss clk track cmp_en hib0 hib1 hib2
+ hib3 hib4 hib5 hib6 hib7 hib8 hib9 hib10 hib11 hib12 hib13 hib14
+ hib15 hib16 hib17 hib18 lob0 lob1 lob2 lob3 lob4 lob5 lob6 lob7
+ lob8 lob9 lob10 lob11 lob12 lob13 lob14 lob15 lob16 lob17 lob18 dpb
+ dnb sar_half

* estimated wire loads between the halves (no layout yet)
cwire_vinp vinp vss 20f
cwire_vinn vinn vss 20f
cwire_vref vref vss 40f
cwire_clk clk vss 15f
cwire_track track vss 10f
cwire_cmp_en cmp_en vss 10f
.ends chusplit
