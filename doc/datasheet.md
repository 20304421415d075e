# chusplit datasheet

chusplit is a 10-bit, 1 MS/s differential SAR ADC made of two identical half-sized SARs, A and B, that sample the same input. The output is the average of their codes. Their difference is meant to drive a background LMS that estimates every capacitor weight. The LMS is not built yet, so every figure here is before calibration and the logic uses nominal weights.

Each figure names the run that made it and its netlists. The DAC core (one half's unit arrays of both sides with their switches) and the comparator (preamplifier and StrongARM) are drawn, and every bench simulates their extracted netlists (capacitance only). The other cells (sampling-switch timing, top-plate gate booster, DAC drivers, reference decoupling) are schematic, with junction areas and no wire loads.

## Pins

| pin | direction | description |
| --- | --- | --- |
| vinp, vinn | analog input | 2.4 Vpp differential full scale, each pin 0 to 1.2 V, common mode 0.6 V |
| vref | reference | 1.2 V, decoupled in each half (20 pF of MOS capacitance) |
| vdd, vss | supply | 1.62 to 1.98 V |
| clk | input | 16 MHz, 50% duty |
| rst_n | input | asynchronous reset, synchronous release |
| cal_en | input | no effect until the LMS is built |
| dout[11:0] | output | average of the halves' codes, two's complement, 10 integer and 2 fractional bits |
| dout_ovr | output | dout is saturated at -512 or +511.75 LSB |
| dout_valid | output | high for one clock cycle per conversion |
| code_a[15:0], code_b[15:0] | test output | each half's code with the shift removed, 4 fractional bits |

## Operation

A conversion takes 16 cycles of clk (1 us). The halves track for three cycles. During track the bottom plates follow the input through CMOS input gates and the top plates sit on vref through nfets whose gates a bootstrap booster (`top_boost`) lifts above vref by most of vdd (2.46 to 2.66 V over the corners). The sampling instant is the fall of those gates at the end of the third cycle (bottom-plate sampling), and the input gates open 1.8 to 2.9 ns later. Thirteen decisions follow, one per cycle, each strobed while clk is low. In the transistor benches a decision reaches its element's driver 0.2 ns after the comparator's output rises, but that is the delay and edge of the d_cosim bridges, not a circuit, until the routed logic gives a real delay. A step that has not resolved by the next rising edge takes +1. The codes appear one cycle after the frame ends, with dout_valid.

In hold a top plate can rise to vref plus the attenuated half swing, about 1.7 V, above a 1.62 V supply. The top-plate switches are therefore nfets, whose gates sit at 0 V in hold, and their junctions stay reverse-biased at every corner.

The DAC of each side has a sampling array of 128 units, range elements on the MSB node and a bridge to an LSB array. Every element is split into two equal halves, one on vref and one on vss at mid scale, so a decision moves one half on each side and the top-plate common mode stays at 1.2 V. Half B decides steps 1 and 2, and 3 and 4, in swapped order. Six shift elements add a pseudo-random offset of up to 22.5 LSB, opposite in A and B, taken from a 16-bit LFSR each conversion and removed in the code. Every capacitor but one unit of the bridge and the smallest shift element is made of 2 x 2 um cap_mim_m3_1 units (H, 9.2 fF), so the kit's edge term scales the weights alike at both cap corners. Those two take a T unit (2 x 3.075 um).

| weights (LSB) | value at 3% LSB-node load |
| --- | --- |
| MSB-node steps 0 to 7 | 224, 128, 80, 48, 32, 24, 16, 8 |
| LSB-array steps 8 to 12 | 4.62, 2.31, 1.39, 0.92, 0.46 |
| shift elements | 8, 5.54, 3.70, 2.77, 1.39, 0.69 |
| sum of steps | 569.7 (568.1 at 25% LSB-node load) |
| code step | 0.92 LSB |

`python3 scripts/weights.py check spice/weights.toml` prints the table at 0% and 25% LSB-node load and at both cap corners, and checks the plan's conditions. In the extracted core of the CI run of commit a09d7c1, each side's LSB node carries 28.0 fF to every net but the LSB array's bottom plates and the MSB node, against the 27.9 fF that the table's 3% leaves for wiring beside the LSB-node gate.

## Performance

Every figure in this section is before calibration and comes from the clean-clone CI run of commit a09d7c1 (`signoff run signoff/chusplit.toml`), with the DAC core and the comparator extracted and the other cells schematic. The corners are the specification's (typical: tt, 1.8 V, 27 C; slow: ss, 1.62 V, -40 C; fast: ff, 1.98 V, 105 C). The README gives the rows and their limits. The table below adds what a designer needs beside them, with the bench that printed each figure.

| quantity | typical | slow | fast | bench |
| --- | --- | --- | --- | --- |
| worse half against its input, 8 levels (% FS) | 0.058 | 0.046 | 0.076 | convert |
| xB - xA, 8 levels (LSB) | 0.50 | 0.50 | 1.38 | convert |
| top-plate attenuation, input to top plates | 0.822 | 0.829 | 0.813 | noise |
| top-plate gate in track, from the booster (V) | 2.57 | 2.46 | 2.66 | noise |
| sampled kT/C noise, input-referred (uV rms) | 85.8 | 69.0 | 106.3 | noise |
| preamplifier noise at the top plates (uV rms) | 162.0 | 132.7 | 201.1 | noise |
| latch noise at the top plates, through the preamplifier (uV rms) | 115.0 | 95.4 | 141.9 | noise |
| input-referred noise of one half (LSB rms) | 0.109 | 0.089 | 0.137 | noise |
| preamplifier gain at 10 kHz | 8.71 | 9.47 | 7.93 | noise |
| comparator offset sigma, 30 samples (mV) | 3.13 | 3.04 | 3.22 | offset |
| largest offset of the 30 samples (mV) | 7.19 | 7.25 | 8.18 | offset |
| preamplifier current (uA) | 32.0 | 27.3 | 37.8 | offset |
| decision time at 0.51 mV (ns) | | 1.494 (-40 C), 1.425 (105 C) | | decide |
| highest top plate at full scale (V) | | 1.696 (-40 C), 1.696 (105 C) | | decide |
| settling error of a full-scale move, 31 ns after the driver edge (LSB) | | 0.006 (-40 C), 0.085 (105 C) | | settle |
| SFDR at -1 dBFS, 484.4 kHz (dB) | 96.6 | 84.4 | 105.0 | sample |
| SNDR of the held samples, same record (dB) | 93.3 | 82.0 | 96.1 | sample |
| input gate on-resistance, largest and smallest (ohm) | | 651 and 84 | | ron |
| on-resistance spread times its capacitance (ns) | | 0.233 | | ron |
| held charge lost by the last strobe, 1.62 V, 105 C (LSB) | 0.037 | 0.096 | 0.052 | hold |
| power from vdd, both halves, 1 MS/s (uW) | 134.2 | | | power |
| reference power, both halves (uW) | 11.3 | | | power |

The noise figures are estimates from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The sampled noise comes from a copy of the sampling network held in track with its top-plate gates at the booster's level. The preamplifier's noise is taken over its own band, and the latch's input pair over a 50 ps window, which is shorter than any decision that the comparator bench measures, so the latch term is an upper bound. The drivers' thermal noise in hold is left out. The stretch row (0.2 LSB rms) is met at every corner.

The decision times bind at the slow corner only. The offset ramp steps 1.2 mV a strobe, and its rounding (0.35 mV rms) can only raise the sigma.

![convert error of both halves at the three corners](convert_error.png)

![spectrum of the held samples at the three corners](sample_spectrum.png)

Both plots are drawn by `scripts/plots.py` (`make plots`) from the run folders of that CI run.

## Drawn cells

| cell | contents | area (um2) | checks |
| --- | --- | --- | --- |
| dac_core | both sides' unit arrays of one half, common-centroid, with dummies, the bridge, the input gates, the DAC drivers' output stages on vref and vss, the top-plate gates and the LSB-node gates | 26737 | DRC (Magic and KLayout), LVS (netgen), extraction |
| preamp | resistively loaded preamplifier, input pair common-centroid with dummies | 658.3 | DRC, LVS, extraction |
| strongarm | StrongARM latch, pairs interdigitated with dummies | 347.2 | DRC, LVS, extraction |

The areas and checks are from the CI run named above (`signoff run signoff/dac_core.toml` and `signoff run signoff/comparator.toml`). The drivers' gating logic is outside the drawn core, which takes the output stages' gates as pins.

![DAC core of one half](dac_core.png)

![comparator](comparator.png)

## Crossed corners and mismatch

`doc/crossings.md` gives the blocks' short benches and convert at three levels at the crossings that the specification's ranges allow (ss at 1.98 V and -40 C, ff and tt at 1.62 V and 105 C, and the passives against the transistors). Every row is met there. `doc/mismatch.md` gives convert under four fixed-seed mismatch draws at typical. Before calibration a half lands up to 2.6 LSB from its input and the halves differ by up to 3.25 LSB, which is what the LMS starts from.

## Not yet measured

The calibrated SNDR (the calibrate row), the model's agreement with the transistors, the logic's flow, slack and power, and the reset test. They stand in `signoff/pending`.
