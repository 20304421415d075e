* chusplit bottom-plate sampling switch with its break-before-make drivers
.subckt sample_switch vinp vinn track vcmt tp tn lp ln pa0 pb0 pa1 pb1 pa2 pb2
+ pa3 pb3 pa4 pb4 na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 en vdd vss

* input gates, 0.5 um nfet and 1.6 um pfet per unit of sampled capacitance
* Sized for an on-resistance spread times capacitance near 0.2 ns at ss, -40 C,
* 1.62 V, where the lvt pair still overlaps by only 0.3 V around 0.85 V.
* The pfet wells (wellp, welln) follow the input during track, to cut the
* pfet threshold where the nfet fades out.
xmn_pa0 vinp in_on pa0 vss sky130_fd_pr__nfet_01v8_lvt w=7.0 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp_pa0 vinp in_off pa0 wellp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=1 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmn_pb0 vinp in_on pb0 vss sky130_fd_pr__nfet_01v8_lvt w=7.0 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp_pb0 vinp in_off pb0 wellp sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=1 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmn_pa1 vinp in_on pa1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pa1 vinp in_off pa1 wellp sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
xmn_pb1 vinp in_on pb1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_pb1 vinp in_off pb1 wellp sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
xmn_pa2 vinp in_on pa2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_pa2 vinp in_off pa2 wellp sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_pb2 vinp in_on pb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_pb2 vinp in_off pb2 wellp sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_pa3 vinp in_on pa3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_pa3 vinp in_off pa3 wellp sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn_pb3 vinp in_on pb3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_pb3 vinp in_off pb3 wellp sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn_pa4 vinp in_on pa4 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pa4 vinp in_off pa4 wellp sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmn_pb4 vinp in_on pb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_pb4 vinp in_off pb4 wellp sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

xmn_na0 vinn in_on na0 vss sky130_fd_pr__nfet_01v8_lvt w=7.0 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp_na0 vinn in_off na0 welln sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=1 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmn_nb0 vinn in_on nb0 vss sky130_fd_pr__nfet_01v8_lvt w=7.0 l=0.15 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xmp_nb0 vinn in_off nb0 welln sky130_fd_pr__pfet_01v8_lvt w=22.4 l=0.35 nf=1 ad=6.496 as=6.496 pd=45.38 ps=45.38
xmn_na1 vinn in_on na1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_na1 vinn in_off na1 welln sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
xmn_nb1 vinn in_on nb1 vss sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmp_nb1 vinn in_off nb1 welln sky130_fd_pr__pfet_01v8_lvt w=12.8 l=0.35 nf=1 ad=3.712 as=3.712 pd=26.18 ps=26.18
xmn_na2 vinn in_on na2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_na2 vinn in_off na2 welln sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_nb2 vinn in_on nb2 vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
xmp_nb2 vinn in_off nb2 welln sky130_fd_pr__pfet_01v8_lvt w=8.0 l=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn_na3 vinn in_on na3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_na3 vinn in_off na3 welln sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn_nb3 vinn in_on nb3 vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp_nb3 vinn in_off nb3 welln sky130_fd_pr__pfet_01v8_lvt w=4.8 l=0.35 nf=1 ad=1.392 as=1.392 pd=10.18 ps=10.18
xmn_na4 vinn in_on na4 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_na4 vinn in_off na4 welln sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98
xmn_nb4 vinn in_on nb4 vss sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp_nb4 vinn in_off nb4 welln sky130_fd_pr__pfet_01v8_lvt w=3.2 l=0.35 nf=1 ad=0.928 as=0.928 pd=6.98 ps=6.98

* well switches: the wells take the input during track and vdd in hold
* A well left on the input in hold would forward-bias the bottom-plate drains
* once a driver pulls them to vref. The vdd pfets sit in their own vdd well.
* Minimum size, since a well only charges its junctions and has the whole track
* phase for it. A run at 0.065 and 1.135 V input showed at most 38 mV of forward
* bias on a bottom-plate drain at the hand-overs.
xmwn_p vinp in_on wellp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp_p vinp in_off wellp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwv_p wellp in_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwn_n vinn in_on welln vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmwp_n vinn in_off welln vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmwv_n welln in_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate gates
* 16 um pfet: 0.5 kohm at 1.2 V and ss, -40 C, so the top plate stays within
* 1 mV of vcmt while tracking. The nfet only helps at the fast corner.
xmtn_p vcmt top_on tp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp_p vcmt top_off tp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmtn_n vcmt top_on tn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmtp_n vcmt top_off tn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LSB-node reset gates
* Minimum size: no current flows through them while tracking, and their
* junctions count towards the LSB-node load of the weight table.
xmln_p vcmt top_on lp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp_p vcmt top_off lp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmln_n vcmt top_on ln vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmlp_n vcmt top_off ln vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* top-plate drivers: track falling opens the top plates first (sampling instant)
* fan-out near 4 into about 0.12 pF of top-plate gates, 0.2 to 0.35 ns from track
xsw_t1 track t1 vdd vss sample_switch_inv wn=0.42 wp=0.84
xsw_t2 t1 t2 vdd vss sample_switch_inv wn=1 wp=2
xsw_t3 t2 top_off vdd vss sample_switch_inv wn=3 wp=6
xsw_t4 top_off top_on vdd vss sample_switch_inv wn=1 wp=2

* input-gate drivers, after a delay line of long-channel inverters
* The input gates open 1.8 ns (fast) to 2.9 ns (slow) after the top plates.
* in_off carries about 0.4 pF of input pfet gates.
xsw_d1 track d1 vdd vss sample_switch_slow
xsw_d2 d1 d2 vdd vss sample_switch_slow
xsw_d3 d2 d3 vdd vss sample_switch_slow
xsw_d4 d3 d4 vdd vss sample_switch_slow
xsw_i1 d4 i1 vdd vss sample_switch_inv wn=0.42 wp=0.84
xsw_i2 i1 i2 vdd vss sample_switch_inv wn=1.5 wp=3
xsw_i3 i2 in_off vdd vss sample_switch_inv wn=5 wp=10
xsw_i4 in_off in_on vdd vss sample_switch_inv wn=2 wp=4

* driver enable: rises only after the input gates are off, falls first
* en rises 0.9 to 1.6 ns after the input gates open. At track rising it falls
* within 0.3 ns, and the input gates close 1.4 to 2.3 ns after that.
xsw_e1 in_on e1 vdd vss sample_switch_slow
xsw_e2 e1 e2 vdd vss sample_switch_slow
xsw_enor track e2 en_pre vdd vss sample_switch_nor2
xsw_e3 en_pre en_n vdd vss sample_switch_inv wn=0.42 wp=0.84
xsw_en en_n en vdd vss sample_switch_inv wn=1 wp=2

* estimated wire loads, no layout yet
cwire_in_on in_on vss 15f
cwire_in_off in_off vss 20f
cwire_top_on top_on vss 8f
cwire_top_off top_off vss 10f
cwire_wellp wellp vss 10f
cwire_welln welln vss 10f
cwire_en en vss 10f
.ends sample_switch

.subckt sample_switch_inv in out vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sample_switch_inv

* delay stage: 1 um channels
.subckt sample_switch_slow in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sample_switch_slow

.subckt sample_switch_nor2 a b out vdd vss
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends sample_switch_nor2
