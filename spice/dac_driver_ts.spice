* chusplit DAC driver for a sampling element, high impedance during track
.subckt dac_driver_ts hi lo en pa pb na nb vref vdd vss strength=1

* decision gating
* Each output pfet and nfet gets its own gate so that both can be off at once.
xil lo lo_b vdd vss dac_driver_ts_inv
xih hi hi_b vdd vss dac_driver_ts_inv
xgl1 en lo lo_x vdd vss dac_driver_ts_nand2
xgl0 en lo_b lo_y vdd vss dac_driver_ts_nand2
xgh1 en hi hi_x vdd vss dac_driver_ts_nand2
xgh0 en hi_b hi_y vdd vss dac_driver_ts_nand2
xilx lo_x lo_xi vdd vss dac_driver_ts_inv
xily lo_y lo_yi vdd vss dac_driver_ts_inv
xihx hi_x hi_xi vdd vss dac_driver_ts_inv
xihy hi_y hi_yi vdd vss dac_driver_ts_inv

* output stages on vref, pfet gate first
xopa lo_y lo_xi pa vref vss dac_driver_ts_out strength={strength}
xonb lo_x lo_yi nb vref vss dac_driver_ts_out strength={strength}
xopb hi_x hi_yi pb vref vss dac_driver_ts_out strength={strength}
xona hi_y hi_xi na vref vss dac_driver_ts_out strength={strength}
.ends dac_driver_ts

.subckt dac_driver_ts_nand2 a b out vdd vss
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_ts_nand2

.subckt dac_driver_ts_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_ts_inv

* Same output devices as dac_driver. The pfet well is on vref, which the bottom
* plate never exceeds while it tracks an input of 0 to 1.2 V.
.subckt dac_driver_ts_out pgate ngate out vref vss strength=1
xmn out ngate vss vss sky130_fd_pr__nfet_01v8 w={0.42*strength} l=0.15 nf=1 ad={0.1218*strength} as={0.1218*strength} pd={0.84*strength+0.58} ps={0.84*strength+0.58}
xmp out pgate vref vref sky130_fd_pr__pfet_01v8_lvt w={1.0*strength} l=0.35 nf=1 ad={0.29*strength} as={0.29*strength} pd={2*strength+0.58} ps={2*strength+0.58}
.ends dac_driver_ts_out
