* chusplit comparator latch, StrongARM with strobe buffer and output inverters

.subckt strongarm inp inn clk en dp dn vdd vss

* strobe buffer
* fan-out of about two a stage from a minimum inverter on en
xenable enable_b en vdd vss strongarm_inv wn=0.42 wp=0.84
xgate strobe_raw clk enable_b vdd vss strongarm_nor2
xbuf1 strobe_b strobe_raw vdd vss strongarm_inv wn=0.84 wp=1.68
* drives the tail and four reset gates, about 10 fF
xbuf2 strobe strobe_b vdd vss strongarm_inv wn=1.68 wp=3.36

* tail
* 2/0.15: 0.5 mV decided in 1.04 ns at ss -40 C against the 5 ns budget
xmtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 2/0.3: 6 mV of pair sigma, under 1 mV at the top plates after the preamplifier gain
xminp nodep inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xminn noden inn tail vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled pair
* 1/0.15: small regeneration nodes, and their mismatch is divided by the input pair's gain
xmnp outp outn nodep vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnn outn outp noden vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpp outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpn outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* reset
* The inner nodes are reset too, so no charge of the last decision is left for the next.
* 0.5 um resets every node well within the 31 ns clock-high phase.
xrstop outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrston outn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstnp nodep strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrstnn noden strobe vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverters
* outp falls when inp is higher, so dp is its inverse. The inverters are skewed to a low
* threshold so that neither output moves while outp and outn hang together near metastability.
xdrvp dp outp vdd vss strongarm_inv wn=1 wp=0.42
xdrvn dn outn vdd vss strongarm_inv wn=1 wp=0.42

.ends strongarm

* output inverter, sized at each instance
.subckt strongarm_inv out in vdd vss wn=0.42 wp=0.84
xmn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xmp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends strongarm_inv

* out = a nor b, series PMOS at 4x to balance the edges
.subckt strongarm_nor2 out a b vdd vss
xmna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.487 as=0.487 pd=3.94 ps=3.94
.ends strongarm_nor2
