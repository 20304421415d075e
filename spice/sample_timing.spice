* chusplit sampling-switch timing: break-before-make drivers of the input and top-plate gates, and the input-gate wells
.subckt sample_timing vinp vinn track in_on in_off wellp welln top_on top_off en vdd vss

* input-gate well switches: the wells take the input during track and vdd in hold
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

* top-plate gate control for top_boost: track falling opens the top plates first (sampling instant)
xsw_t1 track t1 vdd vss sample_timing_inv wn=0.42 wp=0.84
xsw_t2 t1 t2 vdd vss sample_timing_inv wn=1 wp=2
xsw_t3 t2 top_off vdd vss sample_timing_inv wn=3 wp=6
xsw_t4 top_off top_on vdd vss sample_timing_inv wn=1 wp=2

* input-gate drivers, after a delay line of long-channel inverters
* The input gates open 1.8 ns (fast) to 2.9 ns (slow) after the top plates.
* in_off carries about 0.4 pF of input pfet gates in dac_core.
xsw_d1 track d1 vdd vss sample_timing_slow
xsw_d2 d1 d2 vdd vss sample_timing_slow
xsw_d3 d2 d3 vdd vss sample_timing_slow
xsw_d4 d3 d4 vdd vss sample_timing_slow
xsw_i1 d4 i1 vdd vss sample_timing_inv wn=0.42 wp=0.84
xsw_i2 i1 i2 vdd vss sample_timing_inv wn=1.5 wp=3
xsw_i3 i2 in_off vdd vss sample_timing_inv wn=5 wp=10
xsw_i4 in_off in_on vdd vss sample_timing_inv wn=2 wp=4

* driver enable: rises only after the input gates are off, falls first
* en rises 0.9 to 1.6 ns after the input gates open. At track rising it falls
* within 0.3 ns, and the input gates close 1.4 to 2.3 ns after that.
xsw_e1 in_on e1 vdd vss sample_timing_slow
xsw_e2 e1 e2 vdd vss sample_timing_slow
xsw_enor track e2 en_pre vdd vss sample_timing_nor2
xsw_e3 en_pre en_n vdd vss sample_timing_inv wn=0.42 wp=0.84
xsw_en en_n en vdd vss sample_timing_inv wn=1 wp=2

* estimated wire loads, no layout yet
cwire_in_on in_on vss 15f
cwire_in_off in_off vss 20f
cwire_top_on top_on vss 8f
cwire_top_off top_off vss 10f
cwire_wellp wellp vss 10f
cwire_welln welln vss 10f
cwire_en en vss 10f
.ends sample_timing

* inverter, sized at each instance, pfet twice the nfet
.subckt sample_timing_inv in out vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sample_timing_inv

* delay stage: 1 um channels
.subckt sample_timing_slow in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends sample_timing_slow

* nor2, minimum nfets, stacked pfets three times as wide
.subckt sample_timing_nor2 a b out vdd vss
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends sample_timing_nor2
