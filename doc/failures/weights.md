# Weight table: failures met

## Half units below the generator's minimum

The first table used a 2.5 x 2.5 um unit with a 2.5 x 1.18 um half unit and special shift capacitors down to 1 x 1 um. The kit's Magic generator for cap_mim_m3_1 takes 2 um at least in both directions (`lmin` and `wmin` in the kit's Magic Tcl), so those capacitors could not be drawn.

Fix: the unit became 4.15 x 2.0 um (18.5 fF) and the half unit 2 x 2 um, which is exactly half of it at typical, since the kit adds 0.15 um to each side. The smallest MSB-node element is then one H pair (8 LSB), so every finer shift element moved into the LSB array, and `scripts/weights.py` now refuses any capacitor under 2 um.

Run: `python3 scripts/weights.py check spice/weights.toml` on both tables; the kit's limits read from `sky130::sky130_fd_pr__cap_mim_m3_1_defaults`.

## Shift step equal to the code step

With the last step and the smallest shift element both one H pair, the shift step (two smallest shift weights) equalled the code step (two last weights). Then 2s is a whole number of code steps, both halves quantize on the same grid, and averaging gains nothing.

Fix: the smallest shift element is a T pair (1.5 H a half), so the shift step is 1.5 code steps. The LSB-array shift elements then put the halves' grids half a code step apart. The checker fails any table whose shift step is a whole number of code steps.

Run: `tests/test_weights.py::test_shift_step_multiple_of_code_step` (the same table with an H pair fails).
