* chusplit DAC driver logic of one element: gates of its four output stages in dac_core
.subckt dac_driver hi lo en g_pa g_pb g_na g_nb vdd vss

* decision gating, standard-cell sizes
* Each output stage inverts: lo takes pa to vss and nb to vref, hi takes pb to vss
* and na to vref, and neither leaves the element at mid (a halves on vref).
xgl lo en g_nb vdd vss dac_driver_nand2
xgh hi en g_pb vdd vss dac_driver_nand2
xil g_nb g_pa vdd vss dac_driver_inv
xih g_pb g_na vdd vss dac_driver_inv
.ends dac_driver

* sky130_fd_sc_hd nand2_1 sizes
.subckt dac_driver_nand2 a b out vdd vss
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_nand2

* sky130_fd_sc_hd inv_1 sizes
.subckt dac_driver_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_inv
