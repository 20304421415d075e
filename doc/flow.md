# chusplit logic flow

The logic (`chusplit_logic`) goes from RTL to a routed block through the stock OpenROAD flow (OpenROAD-flow-scripts in `$FLOW_HOME`, platform sky130hd, cells sky130_fd_sc_hd). One script, `flow/run.sh` (`make flow`), runs the flow in `build/flow`, then times, simulates and measures the routed block and prints five figures:

```
violations = N
setup_slack_ns = X
hold_slack_ns = Y
logic_power_uw = Z
logic_area_um2 = A
```

| figure | what it is |
| --- | --- |
| violations | detailed-route DRC violations (the router's final report, checked against the count of its last pass) plus nets that break the antenna rule (`check_antennas` on the routed block) |
| setup_slack_ns, hold_slack_ns | worst slack of OpenSTA over the slow and fast corners, each corner loaded alone with its own Liberty and extracted parasitics, derated by 0.95 early and 1.05 late |
| logic_power_uw | total power at the typical corner (tt, 1.8 V, 25 C) at 16 MHz, with the switching activity of a gate-level simulation of the routed netlist |
| logic_area_um2 | area of every standard cell in the core but the fillers (taps, clock tree and repair buffers included) |

The script takes its file list from `RTL_SOURCES` in `rtl/rtl.mk` (package first) and the ports from the netlist, so new RTL files and ports need no edit here. It exits non-zero if a step fails, a report is missing or a figure cannot be read. It also exits non-zero, after printing the figures, when the routed netlist does not convert in its simulation, because the power figure then means nothing. `make flow-test` checks the report readers against known answers.

## Flow

The stock flow runs from synthesis to detailed routing (`make route`), with Yosys reading the SystemVerilog through its built-in slang front end. After routing, `flow/extract.tcl` checks antennas, sums the cell area, extracts parasitics three times with OpenRCX and the PDK's rule files (max, min and nominal) and writes the netlist without physical-only cells. `flow/timing.tcl` then times the slow corner (ss, 1.60 V, -40 C Liberty with max RC) and the fast corner (ff, 1.95 V, 100 C Liberty with min RC), each in its own OpenSTA session. It fails if a net with a load has no parasitics.

The corners are the specification's (slow: ss, 1.62 V, -40 C; fast: ff, 1.98 V, 105 C) on the kit's nearest Liberty files. At 1.60 V the ss library is slower at -40 C than at 100 C, so the slow corner is also the slowest one in the range.

For the power figure, `flow/activity_tb.sv` runs the routed netlist under Icarus with the kit's cell models (functional, 1 ns on every register and latch and none on gates, so glitches are not counted). Each half sees an ideal DAC driven by the netlist's own hi and lo outputs and a comparator that decides later the smaller its residue. The input is a 0.9 FS sine at 155.3 kHz with a small random walk, held from each sampling instant, and cal_en is high. The testbench runs 164 conversions and counts every step that drives hi and lo at once and every code of the last 160 that lies more than 4 LSB from its input. A netlist that gives no codes stops it after a set number of cycles. OpenSTA reads the VCD (`read_vcd -scope activity_tb/dut`, every pin annotated) and `flow/power.tcl` reports the total with the nominal parasitics.

## Settings that differ from the stock flow

| setting | value | reason |
| --- | --- | --- |
| SYNTH_HDL_FRONTEND | slang | the RTL is SystemVerilog with a package |
| SYNTH_OPERATIONS_ARGS | -booth | drops the default Kogge-Stone adder map, with which ABC took 81 s of the 90 CPU-seconds of synthesis for no gain at 16 MHz |
| ABC_AREA | 1 | area mapping, because a 62.5 ns period leaves no path near its limit |
| CORE_UTILIZATION, PLACE_DENSITY | 40, 0.60 | floorplan by utilisation |
| CELL_PAD_IN_SITES_GLOBAL_PLACEMENT, _DETAIL_PLACEMENT | 1, 1 | a free site beside each cell eases pin access on li1, and the first routing pass started from 562 violations instead of 655 |
| CTS_BUF_LIST | clkbuf_2, clkbuf_4, clkbuf_8 | without a list the tree builder balances the latch enables against the registers with chains of clkbuf_16, and the clock tree took 246 of 400 uW (157 of 309 uW with the list) |
| CORNERS, SLOW_LIB_FILES, FAST_LIB_FILES | slow fast, ss_n40C_1v60, ff_100C_1v95 | the flow repairs both ends of the range, not typical alone |
| HOLD_SLACK_MARGIN | 0.1 ns | room for the difference between the flow's estimate and the extracted parasitics |
| DETAILED_ROUTE_ARGS | -no_pin_access | global routing has already stored every pin's access points, so detailed routing takes them from the database instead of repeating a search that took 2.5 to 5 CPU-minutes here |
| NUM_CORES | 1 (`FLOW_THREADS`, at most 2) | pin access took 4.6 CPU-minutes on one thread and 5.9 on two |

The padding also gives the tie cell (conb_1) a free site on each side, which the kit needs against its npc.2 rule beside some cells. The flow counts no GDS DRC, so that rule is not checked here. Port budgets count from the clk pin, where the analog core sees the same clock, not from the mean arrival at the registers, so the flow needs no second reading of the SDC after clock tree synthesis.

A larger die (30% utilisation, density 0.45), a smaller one (55%, 0.70), two free sites instead of one, and a higher global-routing adjustment on met1 and met2 were tried and did not shorten detailed routing.

## Constraints

`flow/constraint.sdc` serves both the flow and the sign-off timing. The clock is 62.5 ns with 0.25 ns of setup and 0.1 ns of hold uncertainty. The sign-off derates are set in it too, so that the flow repairs against them.

| ports | constraint |
| --- | --- |
| cal_en, reg_addr and any other input | 20 ns max, 0.5 ns min after clk, driven by buf_2 |
| dout, dout_ovr, dout_valid, code_a, code_b, reg_data and any other output | 20 ns max, 0 min before clk, 10 fF |
| track, cmp_en, hi_a, lo_a, hi_b, lo_b | at most 6.25 ns from the launching clock edge at the clk pin, 20 fF |
| rst_n | at most 10 ns to the synchroniser, no hold check |
| dp_a, dn_a, dp_b, dn_b | within the low phase of clk |

The DAC drivers and switches take track, cmp_en, hi and lo as levels with no register behind them, so a bound on the path replaces an output delay. A tenth of the period keeps each step near the 55 ns of settling that the architecture plans. The test port (reg_addr, reg_data) is timed like the chip's digital side, which leaves its combinational read 22.5 ns.

The step latches need these exceptions, each with its reason in the SDC:

- dp and dn only open the latches and no register samples them, so they time no path. Their window is given for the input checks alone.
- A latch output reaches the drive outputs from the latch's opening edge (clk falling), so the bound above counts from that edge. The path from dp or dn comes in through the enable and is not timed by the flow (see the results for a separate run).
- The two latches of a step hold each other off through their enables. The SDC cuts that loop at the input of the enable gate where the other latch's output comes in, through any buffers (`set_disable_timing`). The pins are found by a search from each latch's enable, and the SDC stops the flow if the search finds nothing.

What the timer does not see is a race inside the latch itself, described below.

## Results

From `make flow` on the RTL of commit a89d34e (before the LMS), with the settings above:

| figure | value |
| --- | --- |
| violations | 0 (450, 80 and 62 after the first three routing passes, 0 after the fourth; no antenna violation) |
| setup_slack_ns | 0.493 (slow corner, LFSR register to lo_b[13] within the 6.25 ns drive bound; 4.30 at the fast corner) |
| hold_slack_ns | 0.128 (fast corner; 0.539 at the slow corner) |
| logic_power_uw | 309.4 (clock network with the latch enables 157, registers and latches 113, other logic 39) |
| logic_area_um2 | 24 193 (2 326 cells from synthesis, 3 229 instances with taps and buffers, die 228 x 228 um) |
| CPU time | 11.8 min (707 s, wall 12.6 min, one thread, other jobs running at a load of 6 to 7 on 8 cores) |

The clock reaches the registers 2.6 ns after the clk pin at the slow corner, because the tree builder puts delay buffers on the register branches to match the latch enables behind their gates. That latency is most of the drive outputs' path, and it sets the worst setup slack.

The comparator's own path from dp or dn to the drive outputs is not timed by the flow. An OpenSTA run on the routed block with a clock on dp and dn gives at most 3.9 ns at the slow corner (with the derates), 1.75 ns at typical and 1.1 ns at fast, against the architecture's "about 2 ns".

Of the CPU time, pin access in global routing takes 2.7 minutes and detailed routing about 6 (three full passes of about 1.6 minutes each, for about 3 200 instances with the taps). This is over the 8 CPU-minutes that CI can give the flow, and both parts grow with the cell count, so the logic with the LMS will cost more. Timed on this shared machine, the figure is also higher than it would be on a quiet one.

## Status with the LMS

The results above are from the logic before the LMS, whose step latches raced when track fell: both latches of nearly every step set at the start of each conversion in the routed netlist's simulation (4 264 cases in 164 conversions, every code wrong), a race that static timing cannot show. The RTL now holds each step in a set-only flip-flop clocked by its own set condition and cleared by track (dfrtp cells), and the stock flow's synthesised netlist of the current logic converts every code in `flow/activity_tb.sv` (164 conversions, no step driven hi and lo at once, no code more than 4 LSB off).

The current logic, with the serial LMS, synthesises to 9 331 cells (85 060 um2). Its flow ran out of the CI's CPU budget: global routing took 10.6 CPU-minutes, and the first detailed-routing pass another 10.5 and left 4 959 violations, where the logic before the LMS left 450. The run was stopped there, so the flow rows stand in `signoff/pending`, and `make flow` is not part of CI. After global routing the worst setup slack was -0.06 ns, on the hi and lo drive outputs against their 6.25 ns bound, from the larger clock tree's latency, and the worst hold slack +0.119 ns. The SDC's exceptions were written for the step latches and must be rewritten for the set-only flip-flops, whose set conditions now act as clocks.
