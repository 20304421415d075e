* chusplit top-plate gate booster: the top-plate gates see vcmt plus about 0.85 vdd in track, 0 in hold
.subckt top_boost trk hold vcmt gate vdd vss

* bootstrap capacitor, 12 x 12 um (about 300 fF)
* Its top plate (c0) is on the boosted node, where a parasitic costs boost. The gate node
* carries about 60 fF with the drawn core's gates and wiring, so the boost is 0.8 vdd.
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* hold: bottom plate to vss, top plate to vdd
xmbottom bottom hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Its gate is the boosted gate, so it turns itself off in track, and its well is the top plate.
xmcharge vdd gate top top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* track: bottom plate to vcmt, top plate to the gates
xmlift vcmt gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpass top kick gate top sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pass-gate control
* kick starts at the bottom plate (0 V) when track rises, and then follows it up to vcmt,
* so the pass pfet never sees more than the boost across its oxide.
* While the bottom plate rises, kick is held by two nfets that are both weak at ss, cold:
* one gated by trk loses its drive, the other gated by the boosted gate has not yet got
* it. The rising gate then coupled kick up through the pass pfet, the pfet turned off with
* the gate at 1.7 V, and a whole track phase was lost (sample bench, slow, one frame in 128).
* 1 um nfets and 20 fF from kick to the bottom plate keep kick on the bottom plate.
xmkick kick trk bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmfollow kick gate bottom vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xckick kick bottom sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xmrelease kick trk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* gate pull-down, the sampling instant
* The cascode, its gate on vdd, keeps the switching nfet under vdd while the gate is boosted.
xmcascode gate vdd down vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdown down hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* estimated wire loads
cwgate gate vss 10f
cwtop top vss 3f
.ends top_boost
