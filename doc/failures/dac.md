# DAC path failures

Each entry gives what went wrong in the DAC path of a half (sampling switch, DAC, drivers, reference decoupling), why, how it was fixed, and the run that showed it.

## Sample readout bent by the preamplifier input

The first sample bench put the preamplifier on the top plates, as in the half, and read the held differential top-plate voltage with the sampling array at mid. It gave 58.1 dB SFDR at typical, with odd harmonics falling slowly (3rd at -58 dBc, 5th at -59 dBc, 7th at -64 dBc).

Cause: the preamplifier's input pair (12/0.5 um) moves between saturation and cut-off over the held swing of about 0.45 V a plate, so its gate capacitance changes by tens of fF against about 1.5 pF on each top plate. That bends the held voltage, but not the conversion. During track the top plates sit on vcmt, so the sampled charge does not see it, and at every balance point both plates carry the same capacitance, so no decision moves.

Fix: the sample bench leaves the preamplifier off and loads the top plates with the DAC, the switch and the wire estimates. The same 32-conversion deck (input in bin 15) gave 58.0 dB with the preamplifier and 91.2 dB without it. The convert rows still run the whole half with the comparator.

Run: `signoff sim signoff/chusplit.toml sample --corner typical` on the first version of `benches/sample.sp`, then private 32-conversion decks with and without `xpre`.

## Sample bench too slow on the whole half

The first sample bench instantiated `sar_half`. Nine conversions took 110 s of CPU at typical, so 128 would have taken about 26 minutes.

Cause: every time point evaluates the 19 drivers and the comparator (about 850 MOS devices), and every track edge excites the 2 nH bond wire against the decoupling, which rings for tens of ns and holds the time step down.

Fix: the bench holds only the sampling network (switch, both DAC sides, the five sampling-element drivers, decoupling). The bottom plates of the other elements are wired to mid, where their drivers hold them during the whole record. With reltol at 1e-3 the held samples agree within 40 uV with a run at 1e-4. A 128-conversion run now takes about 170 s of CPU.

Run: private 8-conversion copies of `benches/sample.sp` at typical, with `rusage all`.

## Held charge leaking through the top-plate pfet above the supply

The first top-plate switch was a transmission gate with a 16 um lvt pfet, its gate and well on vdd in hold. A full-scale sample lifts one top plate to about 1.75 V, and at 1.62 V that is above the pfet's gate and well, so the pfet conducts in its subthreshold region. The hold bench (a full-scale sample each way, plates floating until the last strobe) lost 84 LSB at ff, 1.62 V, 105 C and 61 LSB at tt, 1.62 V, 105 C, and whole-circuit runs at ff, 1.62 V, 105 C missed the convert row by up to 3.3% FS. No bench of the first circuit ran at 1.62 V and 105 C, so every row passed.

Lowering vcmt alone did not cure it: the same lvt pfet still lost 27 LSB with vcmt at 1.0 V and 4.2 LSB at 0.9 V, because an lvt device at ff, 105 C leaks even with its gate 0.2 V above the plate. A standard-threshold pfet of the same size lost only 0.06 LSB, but passed vcmt through 9.2 kohm at ss, -40 C (0.48 kohm for the lvt one). That resistance carries the tracking current, so its nonlinearity took the sample row's SFDR at slow from 85 to 45.5 dB. A standard pfet wide enough to pass vcmt (96 um) leaked 0.43 LSB again.

Fix: the top-plate and LSB-node gates are standard nfets on a bootstrapped gate (top_boost). Their gate sits at vcmt plus about 0.85 vdd in track (2.47 to 2.86 V over the corners and crossings) and at 0 V in hold, so a plate anywhere from 0.7 to 1.8 V keeps them off. The hold bench now reads 0.005 LSB at ff, 1.62 V, 105 C, and the sample row 85.5 dB at slow.

Run: `signoff sim` of benches/hold.sp on copies of the switch (lvt and standard pfets of 4 to 96 um, vcmt from 0.9 to 1.2 V) at fast with vdd at 1.62 V, then the sample bench at the three corners.

## Weights off by 2% between the cap corners

The first weight table built the sampling array from 4.15 x 2 um units and everything smaller from 2 x 2 um halves. The kit's MIM capacitance is ca (w + dw)(l + dw), and dw moves by 0.19 um between the cap corners, so a unit against a half ran from 1.958 to 2.046. Every weight in half units moved about 2% against the sampling array, 0.92 LSB in all at the low cap corner, while the logic used the nominal weights. At 25% bridge parasitic and the low cap corner, order b also lost its 8 LSB of early redundancy (7.93 LSB).

Fix: every element but the T capacitors is now made of 2 x 2 um units, so the edge term scales them all alike. Only the bridge's and s5's T capacitors still move (0.08 LSB in all), and `scripts/weights.py check` now checks every condition at both cap corners and bounds that drift at 0.25 LSB. The earlier table is kept as tests/cases/weights_mixed_units.toml, which fails.

Run: `python3 scripts/weights.py check` on both tables.

## A lost track phase in the top-plate booster

The first CI run on the drawn DAC core gave 36.05 dB of SFDR at the slow corner (18.1 dB SNDR). One of the 128 held samples was 0.88 V off. In that frame the booster's gate rose only to 1.73 V in track, so the top plates kept the last conversion's residue. At the start of track, kick (the pass pfet's gate) must follow the bottom plate up to vcmt. It is held there by one nfet gated by trk, whose drive fades as the bottom plate rises, and one gated by the boosted gate, which is not yet high. With both weak at ss, -40 C, the rising gate coupled kick up through the pass pfet, the pfet turned off, and the gate stopped at 1.73 V. The drawn core's gates and wiring had also lowered the boost from 2.54 to 2.34 V at slow, which made the second nfet weaker still.

Fix: both nfets are 1 um wide, a 3 x 3 um MIM capacitor (about 20 fF) ties kick to the bottom plate, and the bootstrap capacitor grew from 10 x 10 to 12 x 12 um. The gate now reaches 2.45 V at slow and 2.37 to 2.76 V over the corners and crossings with the drawn core, and kick never rises above vcmt in track.

Run: the sample bench at slow on the drawn core, with the booster's nodes saved around the bad frame; then a few frames of the booster with the drawn core as load at the three corners and two crossings.

## Input gates too weak for the drawn bottom plates

On the drawn core the row gate_ron_spread read 0.284 ns at slow, against 0.25 ns. Part was the bench: it took the capacitance from vinp's whole AC current, which includes the input bus and the wells that the gate never charges. The ron bench now finds the capacitance at pa0 from two AC runs (the transfer from vinp, and the node's admittance under a test current), so capacitance to nodes that follow the input drops out. That still read 0.266 ns, because the drawn bottom plate carries about 50 fF more than the schematic (27 fF of wiring to vss and 22 fF to the top plate) and the pfet drawn in fingers of 5.6 um has a higher on-resistance (751 against 731 ohm).

Fix: the input gates are 15% wider (0.57 um nfet and 1.83 um pfet for each two H units), in the schematic and in the layout script. The row now reads 0.233 ns on the drawn core.

Run: `signoff sim signoff/chusplit.toml ron --corner slow`, on the drawn core and with `--schematic`.
