* chusplit DAC core of one half: both capacitor arrays with their switches and driver output stages
.subckt dac_core tp tn vinp vinn vcmt vref vss top_gate in_on in_off wellp welln gp_pa0
+ gn_pa0 gp_pb0 gn_pb0 gp_na0 gn_na0 gp_nb0 gn_nb0 gp_pa1 gn_pa1 gp_pb1 gn_pb1 gp_na1
+ gn_na1 gp_nb1 gn_nb1 gp_pa2 gn_pa2 gp_pb2 gn_pb2 gp_na2 gn_na2 gp_nb2 gn_nb2 gp_pa3
+ gn_pa3 gp_pb3 gn_pb3 gp_na3 gn_na3 gp_nb3 gn_nb3 gp_pa4 gn_pa4 gp_pb4 gn_pb4 gp_na4
+ gn_na4 gp_nb4 gn_nb4 g_pa5 g_pb5 g_na5 g_nb5 g_pa6 g_pb6 g_na6 g_nb6 g_pa7 g_pb7 g_na7
+ g_nb7 g_pa8 g_pb8 g_na8 g_nb8 g_pa9 g_pb9 g_na9 g_nb9 g_pa10 g_pb10 g_na10 g_nb10 g_pa11
+ g_pb11 g_na11 g_nb11 g_pa12 g_pb12 g_na12 g_nb12 g_pa13 g_pb13 g_na13 g_nb13 g_pa14
+ g_pb14 g_na14 g_nb14 g_pa15 g_pb15 g_na15 g_nb15 g_pa16 g_pb16 g_na16 g_nb16 g_pa17
+ g_pb17 g_na17 g_nb17 g_pa18 g_pb18 g_na18 g_nb18

* capacitor arrays, P and N sides
xdacp tp lp pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4 pa5 pb5 pa6 pb6 pa7 pb7 pa8 pb8 pa9 pb9
+ pa10 pb10 pa11 pb11 pa12 pb12 pa13 pb13 pa14 pb14 pa15 pb15 pa16 pb16 pa17 pb17 pa18 pb18 vss dac
xdacn tn ln na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 na5 nb5 na6 nb6 na7 nb7 na8 nb8 na9 nb9
+ na10 nb10 na11 nb11 na12 nb12 na13 nb13 na14 nb14 na15 nb15 na16 nb16 na17 nb17 na18 nb18 vss dac

* top-plate and LSB-node gates
* nfets on the boosted gate (top_boost), so they pass vcmt at every corner and stay
* off in hold with a plate at 1.75 V, above a 1.62 V supply. A pfet with its gate
* on vdd conducts there: the first circuit's lvt pfet leaked 84 LSB of held charge
* by the last strobe at ff, 1.62 V, 105 C, and a standard one small enough to
* leak 0.4 LSB (96 um) was too weak to pass vcmt at ss, -40 C.
* 4 um top-plate gates: about 0.3 kohm at ss, -40 C, 1.62 V. The LSB-node gates
* carry no current in track, and their junctions count towards the LSB-node load.
xmtop_p vcmt top_gate tp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtop_n vcmt top_gate tn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmlsb_p vcmt top_gate lp vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlsb_n vcmt top_gate ln vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input gates, 0.57 um nfet and 1.83 um pfet per two H units of sampled capacitance
* Sized for an on-resistance spread times capacitance below 0.25 ns at ss, -40 C,
* 1.62 V, where the lvt pair still overlaps by only 0.3 V around 0.85 V. The drawn
* core's bottom-plate wiring adds about 15% to the plate, and 15% less width than
* this read 0.266 ns on it.
* The pfet wells (wellp, welln) follow the input during track, to cut the
* pfet threshold where the nfet fades out.
xmn_pa0 vinp in_on pa0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pa0 vinp in_off pa0 wellp sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
xmn_pb0 vinp in_on pb0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_pb0 vinp in_off pb0 wellp sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
xmn_pa1 vinp in_on pa1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmp_pa1 vinp in_off pa1 wellp sky130_fd_pr__pfet_01v8_lvt w=14.6 l=0.35 nf=1 ad=4.234 as=4.234 pd=29.78 ps=29.78
xmn_pb1 vinp in_on pb1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmp_pb1 vinp in_off pb1 wellp sky130_fd_pr__pfet_01v8_lvt w=14.6 l=0.35 nf=1 ad=4.234 as=4.234 pd=29.78 ps=29.78
xmn_pa2 vinp in_on pa2 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmp_pa2 vinp in_off pa2 wellp sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xmn_pb2 vinp in_on pb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmp_pb2 vinp in_off pb2 wellp sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xmn_pa3 vinp in_on pa3 vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmp_pa3 vinp in_off pa3 wellp sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmn_pb3 vinp in_on pb3 vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmp_pb3 vinp in_off pb3 wellp sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmn_pa4 vinp in_on pa4 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xmp_pa4 vinp in_off pa4 wellp sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.35 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmn_pb4 vinp in_on pb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xmp_pb4 vinp in_off pb4 wellp sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.35 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98

* N side, the same sizes as the P side
xmn_na0 vinn in_on na0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_na0 vinn in_off na0 welln sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
xmn_nb0 vinn in_on nb0 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp_nb0 vinn in_off nb0 welln sky130_fd_pr__pfet_01v8_lvt w=25.6 l=0.35 nf=1 ad=7.424 as=7.424 pd=51.78 ps=51.78
xmn_na1 vinn in_on na1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmp_na1 vinn in_off na1 welln sky130_fd_pr__pfet_01v8_lvt w=14.6 l=0.35 nf=1 ad=4.234 as=4.234 pd=29.78 ps=29.78
xmn_nb1 vinn in_on nb1 vss sky130_fd_pr__nfet_01v8_lvt w=4.6 l=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78
xmp_nb1 vinn in_off nb1 welln sky130_fd_pr__pfet_01v8_lvt w=14.6 l=0.35 nf=1 ad=4.234 as=4.234 pd=29.78 ps=29.78
xmn_na2 vinn in_on na2 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmp_na2 vinn in_off na2 welln sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xmn_nb2 vinn in_on nb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.9 l=0.15 nf=1 ad=0.841 as=0.841 pd=6.38 ps=6.38
xmp_nb2 vinn in_off nb2 welln sky130_fd_pr__pfet_01v8_lvt w=9.2 l=0.35 nf=1 ad=2.668 as=2.668 pd=18.98 ps=18.98
xmn_na3 vinn in_on na3 vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmp_na3 vinn in_off na3 welln sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmn_nb3 vinn in_on nb3 vss sky130_fd_pr__nfet_01v8_lvt w=1.7 l=0.15 nf=1 ad=0.493 as=0.493 pd=3.98 ps=3.98
xmp_nb3 vinn in_off nb3 welln sky130_fd_pr__pfet_01v8_lvt w=5.5 l=0.35 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
xmn_na4 vinn in_on na4 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xmp_na4 vinn in_off na4 welln sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.35 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98
xmn_nb4 vinn in_on nb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.15 l=0.15 nf=1 ad=0.3335 as=0.3335 pd=2.88 ps=2.88
xmp_nb4 vinn in_off nb4 welln sky130_fd_pr__pfet_01v8_lvt w=3.7 l=0.35 nf=1 ad=1.073 as=1.073 pd=7.98 ps=7.98

* driver output stages, strength about one per 4 units of half capacitance
* Sampling elements: each device on its own gate
* so that both are off while the plate tracks the input.
xo_pa0 gp_pa0 gn_pa0 pa0 vref vss dac_core_ts4
xo_pb0 gp_pb0 gn_pb0 pb0 vref vss dac_core_ts4
xo_na0 gp_na0 gn_na0 na0 vref vss dac_core_ts4
xo_nb0 gp_nb0 gn_nb0 nb0 vref vss dac_core_ts4
xo_pa1 gp_pa1 gn_pa1 pa1 vref vss dac_core_ts2
xo_pb1 gp_pb1 gn_pb1 pb1 vref vss dac_core_ts2
xo_na1 gp_na1 gn_na1 na1 vref vss dac_core_ts2
xo_nb1 gp_nb1 gn_nb1 nb1 vref vss dac_core_ts2
xo_pa2 gp_pa2 gn_pa2 pa2 vref vss dac_core_ts2
xo_pb2 gp_pb2 gn_pb2 pb2 vref vss dac_core_ts2
xo_na2 gp_na2 gn_na2 na2 vref vss dac_core_ts2
xo_nb2 gp_nb2 gn_nb2 nb2 vref vss dac_core_ts2
xo_pa3 gp_pa3 gn_pa3 pa3 vref vss dac_core_ts1
xo_pb3 gp_pb3 gn_pb3 pb3 vref vss dac_core_ts1
xo_na3 gp_na3 gn_na3 na3 vref vss dac_core_ts1
xo_nb3 gp_nb3 gn_nb3 nb3 vref vss dac_core_ts1
xo_pa4 gp_pa4 gn_pa4 pa4 vref vss dac_core_ts1
xo_pb4 gp_pb4 gn_pb4 pb4 vref vss dac_core_ts1
xo_na4 gp_na4 gn_na4 na4 vref vss dac_core_ts1
xo_nb4 gp_nb4 gn_nb4 nb4 vref vss dac_core_ts1

* driver output stages of the other elements
xo_pa5 g_pa5 pa5 vref vss dac_core_out1
xo_pb5 g_pb5 pb5 vref vss dac_core_out1
xo_na5 g_na5 na5 vref vss dac_core_out1
xo_nb5 g_nb5 nb5 vref vss dac_core_out1
xo_pa6 g_pa6 pa6 vref vss dac_core_out1
xo_pb6 g_pb6 pb6 vref vss dac_core_out1
xo_na6 g_na6 na6 vref vss dac_core_out1
xo_nb6 g_nb6 nb6 vref vss dac_core_out1
xo_pa7 g_pa7 pa7 vref vss dac_core_out1
xo_pb7 g_pb7 pb7 vref vss dac_core_out1
xo_na7 g_na7 na7 vref vss dac_core_out1
xo_nb7 g_nb7 nb7 vref vss dac_core_out1
xo_pa8 g_pa8 pa8 vref vss dac_core_out2
xo_pb8 g_pb8 pb8 vref vss dac_core_out2
xo_na8 g_na8 na8 vref vss dac_core_out2
xo_nb8 g_nb8 nb8 vref vss dac_core_out2
xo_pa9 g_pa9 pa9 vref vss dac_core_out1
xo_pb9 g_pb9 pb9 vref vss dac_core_out1
xo_na9 g_na9 na9 vref vss dac_core_out1
xo_nb9 g_nb9 nb9 vref vss dac_core_out1
xo_pa10 g_pa10 pa10 vref vss dac_core_out1
xo_pb10 g_pb10 pb10 vref vss dac_core_out1
xo_na10 g_na10 na10 vref vss dac_core_out1
xo_nb10 g_nb10 nb10 vref vss dac_core_out1
xo_pa11 g_pa11 pa11 vref vss dac_core_out1
xo_pb11 g_pb11 pb11 vref vss dac_core_out1
xo_na11 g_na11 na11 vref vss dac_core_out1
xo_nb11 g_nb11 nb11 vref vss dac_core_out1
xo_pa12 g_pa12 pa12 vref vss dac_core_out1
xo_pb12 g_pb12 pb12 vref vss dac_core_out1
xo_na12 g_na12 na12 vref vss dac_core_out1
xo_nb12 g_nb12 nb12 vref vss dac_core_out1
xo_pa13 g_pa13 pa13 vref vss dac_core_out1
xo_pb13 g_pb13 pb13 vref vss dac_core_out1
xo_na13 g_na13 na13 vref vss dac_core_out1
xo_nb13 g_nb13 nb13 vref vss dac_core_out1
xo_pa14 g_pa14 pa14 vref vss dac_core_out2
xo_pb14 g_pb14 pb14 vref vss dac_core_out2
xo_na14 g_na14 na14 vref vss dac_core_out2
xo_nb14 g_nb14 nb14 vref vss dac_core_out2
xo_pa15 g_pa15 pa15 vref vss dac_core_out1
xo_pb15 g_pb15 pb15 vref vss dac_core_out1
xo_na15 g_na15 na15 vref vss dac_core_out1
xo_nb15 g_nb15 nb15 vref vss dac_core_out1
xo_pa16 g_pa16 pa16 vref vss dac_core_out1
xo_pb16 g_pb16 pb16 vref vss dac_core_out1
xo_na16 g_na16 na16 vref vss dac_core_out1
xo_nb16 g_nb16 nb16 vref vss dac_core_out1
xo_pa17 g_pa17 pa17 vref vss dac_core_out1
xo_pb17 g_pb17 pb17 vref vss dac_core_out1
xo_na17 g_na17 na17 vref vss dac_core_out1
xo_nb17 g_nb17 nb17 vref vss dac_core_out1
xo_pa18 g_pa18 pa18 vref vss dac_core_out1
xo_pb18 g_pb18 pb18 vref vss dac_core_out1
xo_na18 g_na18 na18 vref vss dac_core_out1
xo_nb18 g_nb18 nb18 vref vss dac_core_out1
.ends dac_core

* Output stages, per unit of strength: a 1 um lvt pfet (about 7 kohm at 1.2 V of
* gate drive, ss, -40 C) and a 0.42 um nfet, for about 0.5 ns on a 14-unit half
* at strength 4. The pfet gates swing to vdd, above vref, so every pfet is fully
* off; the pfet wells are on vref, which a sampling plate never exceeds while it
* tracks an input of 0 to 1.2 V.
.subckt dac_core_out1 in out vref vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_core_out1

* strength 2
.subckt dac_core_out2 in out vref vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp out in vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_core_out2

* strength 4
.subckt dac_core_out4 in out vref vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp out in vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_core_out4

* sampling-element stages, strengths 1, 2 and 4, each device on its own gate
.subckt dac_core_ts1 pgate ngate out vref vss
xmn out ngate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out pgate vref vref sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_core_ts1

.subckt dac_core_ts2 pgate ngate out vref vss
xmn out ngate vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp out pgate vref vref sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends dac_core_ts2

.subckt dac_core_ts4 pgate ngate out vref vss
xmn out ngate vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmp out pgate vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends dac_core_ts4
