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
