* chusplit DAC driver, the four half-capacitor drivers of one element
.subckt dac_driver hi lo en pa pb na nb vref vdd vss strength=1

* decision gating, standard-cell input load
xgl lo en lo_n vdd vss dac_driver_nand2
xgh hi en hi_n vdd vss dac_driver_nand2
xil lo_n lo_g vdd vss dac_driver_inv
xih hi_n hi_g vdd vss dac_driver_inv

* output stages on vref
* The pfet gates swing to vdd, above vref, so every output pfet is fully off.
xopa lo_g pa vref vss dac_driver_out strength={strength}
xonb lo_n nb vref vss dac_driver_out strength={strength}
xopb hi_n pb vref vss dac_driver_out strength={strength}
xona hi_g na vref vss dac_driver_out strength={strength}
.ends dac_driver

* sky130_fd_sc_hd nand2_1 sizes
.subckt dac_driver_nand2 a b out vdd vss
xmna out a mid vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmnb mid b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmpa out a vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpb out b vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_nand2

.subckt dac_driver_inv in out vdd vss
xmn out in vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends dac_driver_inv

* Output stage, per unit of strength: a 1 um lvt pfet (about 7 kohm at 1.2 V of
* gate drive, ss, -40 C) and a 0.42 um nfet, for about 0.5 ns on a 14-unit half
* at strength 4. The pfet well is on vref.
.subckt dac_driver_out in out vref vss strength=1
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={0.42*strength} l=0.15 nf=1 ad={0.1218*strength} as={0.1218*strength} pd={0.84*strength+0.58} ps={0.84*strength+0.58}
xmp out in vref vref sky130_fd_pr__pfet_01v8_lvt w={1.0*strength} l=0.35 nf=1 ad={0.29*strength} as={0.29*strength} pd={2*strength+0.58} ps={2*strength+0.58}
.ends dac_driver_out
