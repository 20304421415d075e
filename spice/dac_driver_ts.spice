* chusplit DAC driver logic of a sampling element: separate pfet and nfet gates, so its plates can float in track
.subckt dac_driver_ts hi lo en gp_pa gn_pa gp_pb gn_pb gp_na gn_na gp_nb gn_nb vdd vss

* decision gating
* Each output pfet and nfet gets its own gate so that both can be off at once.
* With en low every pfet gate is high and every nfet gate low.
xil lo lo_b vdd vss dac_driver_ts_inv
xih hi hi_b vdd vss dac_driver_ts_inv
xgl1 en lo gp_nb vdd vss dac_driver_ts_nand2
xgl0 en lo_b gp_pa vdd vss dac_driver_ts_nand2
xgh1 en hi gp_pb vdd vss dac_driver_ts_nand2
xgh0 en hi_b gp_na vdd vss dac_driver_ts_nand2
xilx gp_nb gn_pa vdd vss dac_driver_ts_inv
xily gp_pa gn_nb vdd vss dac_driver_ts_inv
xihx gp_pb gn_na vdd vss dac_driver_ts_inv
xihy gp_na gn_pb vdd vss dac_driver_ts_inv
.ends dac_driver_ts

* sky130_fd_sc_hd nand2_1 sizes
.subckt dac_driver_ts_nand2 a b out vdd vss
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_ts_nand2

* sky130_fd_sc_hd inv_1 sizes
.subckt dac_driver_ts_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_ts_inv
