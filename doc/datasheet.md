# chusplit datasheet

chusplit is a 10-bit, 1 MS/s differential SAR ADC made of two identical half-sized SARs, A and B, that sample the same input. The output is the average of their codes. Their difference is meant to drive a background LMS that estimates every capacitor weight (not built yet, so every figure here is before calibration and the logic uses nominal weights).

Each figure names the run that made it. All come from the schematic, with junction areas and estimated wire loads, because no block is drawn yet.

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

A conversion takes 16 cycles of clk (1 us). The halves track for three cycles with their top plates on vref, and the sampling instant is the opening of the top-plate switches at the third rising edge (bottom-plate sampling). Thirteen decisions follow, one per cycle, each strobed while clk is low. A decision moves its own capacitor within about 0.5 ns through a set-only latch, and a step that has not resolved by the next rising edge takes +1. The codes appear one cycle after the frame ends, with dout_valid.

The DAC of each side has a 64-unit sampling array, range units and a bridge to an LSB array. Every element is split into two equal halves, one on vref and one on vss at mid, so a decision moves one half on each side and the top-plate common mode stays at 1.2 V. Half B decides steps 1 and 2, and 3 and 4, in swapped order. Six shift elements add a pseudo-random offset of up to 22.5 LSB, opposite in A and B, taken from a 16-bit LFSR each conversion and removed in the code.

| weights (LSB) | value at typical, 3% LSB-node load |
| --- | --- |
| MSB-node steps 0 to 7 | 224, 128, 80, 48, 32, 24, 16, 8 |
| LSB-array steps 8 to 12 | 4.62, 2.31, 1.39, 0.92, 0.46 |
| shift elements | 8, 5.54, 3.70, 2.77, 1.39, 0.69 |
| sum of steps | 569.7 (568.1 at 25% LSB-node load) |
| code step | 0.92 LSB |

`python3 scripts/weights.py check spice/weights.toml` prints the table at 0% and 25% LSB-node load and checks the plan's conditions.

## Performance

Before calibration, schematic, at the corners of the locked limits (typical: tt, 1.8 V, 27 C; slow: ss, 1.62 V, -40 C; fast: ff, 1.98 V, 105 C).

The rows of the specification are summarised in the README. The figures below add what a designer needs beside them. Each comes from `signoff sim signoff/chusplit.toml BENCH --corner CORNER` on the schematic, and the bench that printed it is named.

| quantity | typical | slow | fast | bench |
| --- | --- | --- | --- | --- |
| convert: worse half against its input (% FS) | 0.046 | 0.089 | 0.094 | convert |
| convert: xB - xA (LSB) | 0.50 | 1.38 | 1.44 | convert |
| top-plate attenuation, input to top plates | 0.825 | 0.830 | 0.818 | noise |
| sampled kT/C noise, input-referred (uV rms) | 86.9 | 69.9 | 108.3 | noise |
| comparator noise at the top plates (uV rms) | 165.3 | 133.5 | 208.7 | noise |
| input-referred noise of one half (LSB rms) | 0.093 | 0.075 | 0.118 | noise |
| comparator offset sigma, 30 samples (mV) | 2.17 | 2.12 | 2.33 | offset |
| decision time at 0.5 mV (ns) | 0.640 | 1.041 (-40 C), 0.940 (105 C) | 0.460 | decide |
| preamplifier gain | 8.87 | 9.66 (-40 C), 6.94 (105 C) | 8.02 | decide |
| preamplifier input capacitance (fF) | 59.8 | 51.9 to 62.2 over the corners | | decide |
| settling error 31 ns after the driver edge (LSB) | | 0.0006 (-40 C), 0.0029 (105 C) | | settle |
| SFDR at -1 dBFS, 476.6 kHz (dB) | 92.9 | 85.4 | 81.4 | sample |
| SNDR of the held samples, same record (dB) | 90.6 | 80.5 | 80.4 | sample |
| input gate on-resistance, largest (ohm) | | 731 | | ron |
| on-resistance spread times its capacitance (ns) | | 0.203 | | ron |
| power from vdd, both halves, 1 MS/s (uW) | 131.3 | | | power |
| reference power, both halves (uW) | 7.1 | | | power |

The decide figures at typical and fast are printed by the same bench outside its row, which binds only the slow corner. The noise figures are estimates from .noise, because ngspice has no periodic noise analysis. They hold the sampled kT/C noise of the sampling network and the preamplifier's noise over its own band, which is narrower than the latch's integration window allows. The latch's own noise and the drivers' thermal noise in hold are left out.

![convert error of both halves at the three corners](convert_error.png)

![spectrum of the held samples at the three corners](sample_spectrum.png)

Both plots are drawn by `scripts/plots.py` (`make plots`) from the run folders of the whole `signoff run` that CI made on this commit.

## Not yet measured

The calibrated SNDR (the calibrate row), the model's agreement with the transistors, the logic's flow and power, and every figure on an extracted layout. They stand in `signoff/pending`.
