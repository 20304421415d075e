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

PERFORMANCE_TABLE

## Not yet measured

The calibrated SNDR (the calibrate row), the model's agreement with the transistors, the logic's flow and power, and every figure on an extracted layout. They stand in `signoff/pending`.
