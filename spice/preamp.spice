* chusplit comparator preamplifier, resistively loaded NMOS pair

.subckt preamp inp inn outp outn vdd vss

* bias reference
* 200 um: 5 uA into the diode at typical, 3.7 to 6.5 uA over the corners
xrbias vdd bias vss sky130_fd_pr__res_high_po_0p35 l=200
* L = 1 um for a ratio that holds at the tail's lower drain voltage
xmbias bias bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
* 5x the diode's width, 5.5x its current (narrow-width threshold): 28 uA at typical,
* 0.27 V above its saturation voltage at ss -40 C
xmtail tail bias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* input pair
* 12/0.5: 6 um2 gives 1.9 mV of pair sigma, gm/Id near 20 for a gain of 8.9 at typical
xminp outn inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xminn outp inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* loads
* 35 um: 36 kohm and 0.5 V of drop at typical. Gain 6.9 to 9.7 over the corners, output
* common mode 1.16 V at ss 1.62 V for the latch pair
xrloadp vdd outp vss sky130_fd_pr__res_high_po_0p35 l=35
xrloadn vdd outn vss sky130_fd_pr__res_high_po_0p35 l=35

* noise bandwidth limit
* 4x4 um, 34 fF across the outputs, puts the differential pole at 58 MHz (typical). The latch
* integrates for only 65 to 150 ps, so this pole sets the comparator's noise bandwidth at
* about pi/2 times the pole, 90 MHz at typical and 67 to 113 MHz over the corners.
xcband outp outn sky130_fd_pr__cap_mim_m3_1 w=4 l=4

.ends preamp
