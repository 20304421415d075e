# chusplit logic

The logic (`rtl/`) runs both halves from one sequencer. It counts the 16-cycle frame, raises track for cycles 0 to 2 and cmp_en for cycles 3 to 15, and gives each of the 13 time slots one cycle. Half A decides physical step ORDER_A[i] in slot i and half B step ORDER_B[i]; both orders come from `spice/weights.toml` through the generated `rtl/chusplit_weights_pkg.sv`.

## Step latches

Each physical step has two set-only latches, one set by dp (driving hi) and one by dn (driving lo). A latch is open only while clk is low, its slot is active and a copy of the slot taken on the falling edge (armed) agrees, and both are cleared while track is high. A latch adds no delay of its own in the RTL. In the transistor benches a decision reaches its element's driver logic 0.2 ns after dp or dn rises, but that is the d_cosim bridges' 200 ps of delay and edge, not a circuit, until the routed logic gives a real delay. Neither a stale dp at the pointer advance nor a falling output at comparator reset can touch it, whichever comes first. The two latches of a step hold each other off, so a step never drives hi and lo together. A step with neither latch set at the end of its slot drives hi from that edge on. The last slot ends the frame, so its default only enters the code.

## Shift and codes

A 16-bit LFSR (x^16 + x^14 + x^13 + x^11 + 1, seed 0xACE1) advances once per conversion during track. Shift bit i is LFSR bit 3i. From the sampling edge to the end of the frame, half A drives each shift element hi for a 1 and lo for a 0, and half B the opposite.

At the end of the frame the decisions are registered, and one cycle later the codes are formed with the nominal weights W and shift weights S:

    x = sum over steps of d_k W_k + sum over shift elements of t_i S_i

with d_k = -1 where lo was set and +1 otherwise, and t_i = +1 for hi. dout is (xA + xB)/2 rounded to 2 fractional bits and saturated at -512 and +511.75 LSB, with dout_ovr high when it saturates. code_a and code_b give xA and xB with 4 fractional bits.

| output | width | meaning |
| --- | --- | --- |
| track | 1 | high in cycles 0 to 2 |
| cmp_en | 1 | high in cycles 3 to 15 |
| hi_a, lo_a, hi_b, lo_b | 19 each | element drive, bits 0 to 12 the steps, 13 to 18 the shift |
| dout, dout_ovr, dout_valid | 12, 1, 1 | average code, saturation, one cycle per conversion |
| code_a, code_b | 16 each | each half's code, test outputs |

## d_cosim

The transistor benches run the logic in ngspice's d_cosim under Verilator through `rtl/chusplit_cosim.v`, which has one 7-bit input and one 124-bit output vector, and the project's shim `rtl/cosim_shim.cpp`. d_cosim takes each vector most significant bit first. The d_cosim delay is 1 ps, because an output that appears within that delay of the end of an analog step can be lost (see `doc/failures/benches.md`); the bridges give the logic's pins 200 ps of delay and edge.

d_cosim prints two kinds of warning in every convert log. "output scheduled with impossible delay" comes once, because the logic's reset outputs can only reach XSPICE after its first analog step. "XSPICE time is behind vtime" comes 15 to 25 times, when an analog step ends before the time that the co-simulator has already reached, which d_cosim cannot take back. Both are read from d_cosim's source. To show that neither changes a decision, every convert run replays its logic inputs (clk, rst_n, cal_en and both halves' dp and dn, through the bridges' thresholds and delays) into the RTL alone under Icarus (`scripts/replay.py`, `benches/logic_replay.sv`), and fails if any step's drive, the shift or a code differs from what the transistor run saw. d_cosim's own Icarus route was tried first and stalls (`doc/failures/benches.md`).

## Calibration (not built yet)

cal_en has no effect yet. The LMS that will estimate every weight of both halves and the offset between them must keep these rules, which come from the review of the plan (`doc/design_review.rst`):

- It adapts only when neither half is saturated. Saturation is found in each half before the shift is removed, as all 13 decisions equal, because the shift-removed codes of a half that clips can still lie inside the range.
- It adapts only when the shift-removed code has moved by more than a set amount since the last adapting conversion, and the code range is divided into segments: a segment that has adapted is blocked until a set number of other segments have adapted, so an input alternating between a few levels (or a sine locked to the clock) cannot fit their quantization pattern into the weights.
- The sum of all weights of both halves is held constant, because a common gain is not observable from the difference.
