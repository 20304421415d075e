* chusplit reference decoupling of one half
.subckt vref_decap vref vss

* thin-oxide nfet capacitors, 0.31 pF each at 1.2 V, 20 pF in all
* Settle at slow came out the same with 10 and 40 pF, because the bond wire's
* ringing dies with 2L/R = 4 ns whatever the capacitance. 20 pF keeps the dip at
* the sampling instant, when the whole sampling array moves to mid, to tens of mV.
* 4 um channels keep the channel resistance well below the bond wire's 1 ohm.
xmc vss vref vss vss sky130_fd_pr__nfet_01v8 w=10 l=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=64
.ends vref_decap
