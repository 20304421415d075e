# chusplit

chusplit is a 10-bit, 1 MS/s differential SAR ADC on SKY130 for an industrial data-acquisition chip, built as a split ADC. Two identical half-sized SARs (A and B) sample the same input. The output is their average, and their difference will drive an LMS that calibrates every capacitor weight in the background. Each half resolves 13 sub-binary decisions on a bridge capacitor DAC, with a pseudo-random shift of opposite sign in A and B and a different step order, so the halves take different decision paths even for a DC input.

```
          vinp vinn                                         clk (16 MHz)  rst_n
            |    |                                               |          |
 +----------+----+-------------------------------------+   +-----+----------+-----------+
 | half A (sar_half)                                   |   | chusplit_logic             |
 |  sample_timing -> input gates (in_on, in_off)       |<--| sequencer, 16-cycle frame  |
 |  top_boost ----> top-plate gates (top_gate)         |   | SAR steps A (order A, +s)  |
 |  [dac_core: P and N arrays with their switches]     |   | SAR steps B (order B, -s)  |
 |  dac_driver, dac_driver_ts (vref / vss)             |   | LFSR -> shift code s       |
 |  top plates -> [preamp] -> [strongarm] -------------|-->| codes xA, xB, average      |
 |  vref_decap                                         |   | (LMS: not built yet)       |
 +-----------------------------------------------------+   +----------------------------+
 | half B (sar_half, the same cell)                    |<->|
 +-----------------------------------------------------+
   vref (1.2 V)  vdd (1.62 to 1.98 V)  vss                  dout[11:0], dout_ovr, dout_valid

 [ ] drawn in Magic and simulated from its extracted netlist; the other cells are schematic
```

## Results

Every figure is before calibration (the LMS is not built yet, so the logic uses nominal weights) and comes from CI's `signoff run` on a clean clone of commit a09d7c1. The DAC core and the comparator are simulated from their extracted layouts (capacitance only) in every bench, and the other cells from their schematics. signoff's own tables call such a mixed run "schematic". The corners are the specification's: typical is tt, 1.8 V, 27 C; slow is ss, 1.62 V, -40 C; fast is ff, 1.98 V, 105 C. The rows of the specification that are not met or not built yet are listed in `signoff/pending`, which CI prints.

| row | limit | typical | slow | fast | bench |
| --- | --- | --- | --- | --- | --- |
| convert: worse half against its input, worst of 8 levels (% FS) | at most 1 | 0.058 | 0.046 | 0.076 | convert |
| convert_halves: xB - xA, worst of 8 levels (LSB) | at most 4 | 0.50 | 0.50 | 1.38 | convert |
| decide: 0.512 mV at the top plates after a full-scale residue, strobe to decision (ns) | at most 5 | | 1.494 (-40 C), 1.425 (105 C) | | decide |
| offset: comparator sigma at the top plates, 30 samples (mV) | at most 8 | 3.13 | 3.04 | 3.22 | offset |
| noise: one half, input-referred, estimate from .noise (LSB rms) | at most 0.35 (stretch 0.2) | 0.109 | 0.089 | 0.137 | noise |
| settle: full-scale move, 31 ns after the driver edge, against the settled value (LSB) | at most 0.25 | | 0.006 (-40 C), 0.085 (105 C) | | settle |
| sample: SFDR at -1 dBFS, bin 31 of 64 (dB) | at least 68 | 96.6 | 84.4 | 105.0 | sample |
| power: analog blocks and reference charge, 1 MS/s (uW) | at most 500 | 145.5 | | | power |
| gate_ron_spread (own row): input-gate on-resistance spread times its capacitance (ns) | at most 0.25 | | 0.233 | | ron |
| hold_droop (own row): held charge lost by the last strobe at 1.62 V, 105 C (LSB) | at most 0.25 | 0.037 | 0.096 | 0.052 | hold |
| agree, calibrate, logic, reset, routed, setup_slack, hold_slack | | not built | | | |

The two drawn cells have configurations of their own (kind analog), which CI runs after the whole circuit.

| cell | DRC (Magic, KLayout), LVS (netgen), extraction | row | typical | slow | fast | area (um2) |
| --- | --- | --- | --- | --- | --- | --- |
| dac_core (`signoff/dac_core.toml`) | pass | core_weights: every element's weight on the extracted core against the table (LSB), at most 0.25 | 0.172 | 0.144 | 0.207 | 26737 |
| preamp and strongarm (`signoff/comparator.toml`) | pass | comparator_decide: comparator alone on a MIM load, 0.5 mV (ns), at most 5 | | 1.551 (-40 C), 1.390 (105 C) | | 658.3 and 347.2 |

Both verdicts are SIGNOFF PASS, and the whole circuit's is SIGNOFF OPEN while the rows above stand in `signoff/pending`. The planted faults (a booster pull-down on the wrong phase, and one unit of the DAC core's common centroid wired to its neighbour) are caught by hold_droop and by LVS.

Outside CI, every block's shortest bench and convert at three levels meet every row at the crossings of the specification's ranges (`doc/crossings.md`, commit 51e1986). Under four fixed-seed mismatch draws at typical, a half lands up to 2.6 LSB from its input and the halves differ by up to 3.25 LSB (`doc/mismatch.md`, commit ea89c3b), which is what calibration starts from.

## Using it

The project needs these tools on the PATH: `signoff` (the project's sign-off command), ngspice 45 with XSPICE and d_cosim, Verilator 5, Icarus Verilog 13, Yosys with its built-in `read_slang`, Magic and netgen, GNU make, a C++ compiler and Python 3. The kit is sky130A under `$PDK_ROOT`. The Python packages of `requirements.txt` (numpy, pytest, matplotlib) are installed by make into a venv under `build/`, so an empty HOME serves. signoff's last line is its verdict, and only `SIGNOFF PASS` is signed off. While rows stand in `signoff/pending` the verdict of a whole run is `SIGNOFF OPEN`.

| command | what it does |
| --- | --- |
| `make convert` | builds the logic's d_cosim library and the two drawn cells, then runs the whole circuit at the typical corner (both halves on transistors, the DAC core and the comparator extracted, the logic in d_cosim under Verilator) at the eight levels of the convert rows, and prints both halves' codes (`code_a_lsb`, `code_b_lsb`) against the input (`input_lsb`) |
| `make test` | builds everything, makes the venv and runs the tests: the weight-table checker, the measurement scripts, the logic's testbenches under Icarus and Verilator, synthesis in Yosys, the d_cosim smoke deck and the replay of the logic |

`make convert` ends in an error (signoff sim exits 1, so make exits 2), because the agree row finds no model figure in the convert runs until the real-number model is built. The codes are printed all the same. Both commands were run as a new user would, in a fresh clone of commit a09d7c1 with an empty HOME: `make test` gave 99 passed, and `make convert` met the convert rows at all eight levels. `make convert CORNER=slow` runs another corner. CI (`.ci/run`) installs what it uses, runs `make test`, then `signoff run` whole on each configuration in `signoff/` and prints `signoff/pending` and its own time.

A clean-clone CI run of commit a09d7c1 took 38 minutes on this machine's 8 cores and 245 CPU-minutes in all (user 243.7, system 1.7, from `times` and `/usr/bin/time`). The 24 whole-circuit convert runs take 130 of those CPU-minutes, about 325 s each with eight side by side. Two convert runs side by side, as a 2-core machine runs them, took 287 s each, so a 2-core machine of this speed needs about 100 minutes. CI prints its own time and CPU total at the end.

Two sweeps run outside CI and write their tables into `doc/`: `make crossings` (the crossed corners) and `make mismatch` (convert under mismatch draws). `make plots` redraws the datasheet's plots from the last whole signoff run, and `make layout-plots` the pictures of the drawn cells.

## Status

The whole circuit converts on transistors at every corner, with the DAC core and the comparator drawn and extracted. Calibration is not built: `cal_en` has no effect, and the rows calibrate and agree, the logic's bench around the model, the reset test and the flow rows stand in `signoff/pending`, with the model and the planted faults that need them. `doc/design_review.rst` gives the review findings and what covers each, and `doc/failures/` the design failures met on the way.

## Repository

| folder | contents |
| --- | --- |
| `spice/` | one block a file: `sample_timing`, `top_boost`, `dac_core` (the drawn arrays and switches), `dac`, `dac_driver`, `dac_driver_ts`, `vref_decap`, `preamp`, `strongarm`, the half `sar_half` and the core `chusplit`; `weights.toml`, the DAC's weight table |
| `layout/` | Magic Tcl scripts of the drawn cells (`dac_core.tcl`, `comparator.tcl`), their make fragments and picture scripts |
| `rtl/` | the logic (`chusplit_logic` and its modules), the d_cosim wrapper, `chusplit_weights_pkg.sv` (generated by `scripts/weights.py` from `spice/weights.toml`) and `rtl.mk` |
| `benches/` | ngspice decks of the rows; `chusplit_tb.inc` is the whole-circuit testbench, `sweeps/` the configurations of the sweeps outside CI |
| `scripts/` | `weights.py` (weight-table conditions and the package), `codes.py` (codes from the logic's pins), `replay.py` (the logic's codes replayed under Icarus), `core_weights.py`, `spectrum.py` (SFDR), `sweeps.py`, `plots.py` |
| `signoff/` | `chusplit.toml` (the whole circuit), `dac_core.toml` and `comparator.toml` (the drawn cells), the locked `chusplit.limits.toml`, `pending` |
| `tests/` | pytest tests, `rtl/` testbench, `cases/` (inputs written here), `faults/` (planted faults) |
| `doc/` | `datasheet.md`, `logic.md`, `design_review.rst`, `crossings.md`, `mismatch.md`, `failures/` (design failures with cause and fix), plots |
