# chusplit

chusplit is a 10-bit, 1 MS/s differential SAR ADC on SKY130 for an industrial data-acquisition chip, built as a split ADC. Two identical half-sized SARs (A and B) sample the same input. The output is their average, and their difference will drive an LMS that calibrates every capacitor weight in the background. Each half resolves 13 sub-binary decisions on a bridge capacitor DAC, with a pseudo-random shift of opposite sign in A and B and a different step order, so the halves take different decision paths even for a DC input.

```
            vinp vinn                               clk (16 MHz)  rst_n
              |    |                                    |           |
   +----------+----+--------------------------+   +-----+-----------+-------------+
   | half A (sar_half)                        |   | chusplit_logic                |
   |  sample_switch -> dac (P and N arrays)   |<--| sequencer, 16-cycle frame     |
   |       ^ top plates -> preamp -> strongarm|-->| SAR steps A (order A, +s)     |
   |  dac_driver per element (vref / vss)     |   | SAR steps B (order B, -s)     |
   |  vref_decap                              |   | LFSR -> shift code s          |
   +------------------------------------------+   | codes xA, xB, average, dout   |
   | half B (sar_half, same cell)             |<->| (LMS: not built yet)          |
   +------------------------------------------+   +-------------------------------+
        vref (1.2 V)  vdd (1.62-1.98 V)  vss                 dout[11:0], dout_ovr, dout_valid
```

## Results

Every figure below is from the schematic (no block is drawn yet) and before calibration (the LMS is not built yet, so the logic uses nominal weights). Each names the `signoff sim` run that made it, on this commit's netlists. The locked rows of the specification that are not met or not built yet are listed in `signoff/pending`.

| row | limit | typical | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| convert: worse half against its input, 8 levels (% FS) | at most 1 | 0.046 | 0.089 | 0.094 | convert |
| convert_halves: xB - xA, 8 levels (LSB) | at most 4 | 0.50 | 1.38 | 1.44 | convert |
| decide: 0.5 mV at the top plates, strobe to decision (ns) | at most 5 | | 1.041 (-40 C), 0.940 (105 C) | | decide |
| offset: comparator sigma at the top plates, 30 samples (mV) | at most 8 | 2.17 | 2.12 | 2.33 | offset |
| noise: one half, input-referred, estimate from .noise (LSB rms) | at most 0.35 | 0.093 | 0.075 | 0.118 | noise |
| settle: worst step, 31 ns after the driver edge (LSB) | at most 0.25 | | 0.0006 (-40 C), 0.0029 (105 C) | | settle |
| sample: SFDR at -1 dBFS, bin 61 of 128 (dB) | at least 68 | 92.9 | 85.4 | 81.4 | sample |
| power: analog blocks and reference charge, 1 MS/s (uW) | at most 500 | 138.4 | | | power |
| gate_ron_spread (own row): on-resistance spread times Cs (ns) | at most 0.25 | | 0.203 | | ron |
| agree, calibrate, logic, reset, routed, setup_slack, hold_slack | | not built | | | |

Every figure is from `signoff sim signoff/chusplit.toml BENCH --corner CORNER` on the schematic, before calibration. The stretch row for noise (0.2 LSB rms) is met at every corner.

## Using it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog 13, Yosys with its built-in `read_slang`, GNU make, a C++ compiler and Python 3 with numpy, pytest and matplotlib (`requirements.txt`). The kit is sky130A under `$PDK_ROOT`. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict of a whole run is `SIGNOFF OPEN`.

| command | what it does |
| --- | --- |
| `make convert` | builds the logic's d_cosim library and runs the whole circuit (both halves on transistors, logic in d_cosim under Verilator) at the typical corner at the eight levels of the convert rows, printing both halves' codes (`code_a_lsb`, `code_b_lsb`) against the input (`input_lsb`) |
| `make test` | builds everything and runs the tests: the weight-table checker, the measurement scripts, the logic's testbenches under Icarus and Verilator, synthesis in Yosys and the d_cosim smoke deck |

A whole CI run took 28 minutes on 8 cores in a clean clone on this machine (the spec check of `signoff run` 27 minutes, of which the 24 whole-circuit convert runs, about 4.5 minutes of CPU each at typical, are most). `make convert CORNER=slow` runs another corner, and `make plots` redraws the datasheet's plots (`doc/convert_error.png`, `doc/sample_spectrum.png`) from the last whole signoff run. CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole on `signoff/chusplit.toml` and prints `signoff/pending`.

## Status

The whole circuit converts on transistors at every corner. Calibration is not built: `cal_en` has no effect, and the rows calibrate and agree, the logic's bench around the model, the reset test and the flow rows stand in `signoff/pending`, with the model, the drawn core and the planted faults that need them. `doc/design_review.rst` gives the review findings and what covers each.

## Repository

| folder | contents |
| --- | --- |
| `spice/` | one block a file: `sample_switch`, `dac`, `dac_driver`, `dac_driver_ts`, `vref_decap`, `preamp`, `strongarm`, the half `sar_half` and the core `chusplit`; `weights.toml`, the DAC's weight table |
| `rtl/` | the logic (`chusplit_logic` and its modules), the d_cosim wrapper, `chusplit_weights_pkg.sv` (generated by `scripts/weights.py` from `spice/weights.toml`) and `rtl.mk` |
| `benches/` | ngspice decks of the rows; `chusplit_tb.inc` is the whole-circuit testbench |
| `scripts/` | `weights.py` (weight-table conditions and the package), `codes.py` (codes from the logic's pins), `spectrum.py` (SFDR) |
| `signoff/` | `chusplit.toml`, the locked `chusplit.limits.toml`, `pending` |
| `tests/` | pytest tests, `rtl/` testbench, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | `datasheet.md`, `logic.md`, `design_review.rst`, `failures/` (design failures with cause and fix), plots |
