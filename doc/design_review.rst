Design review of the plan
=========================

The plan was reviewed before any circuit existed, by reviewers who had only the requirements and the plan and who worked concrete cases through it. A second review of the plan added cases 10 to 12. Each row gives the failing case, its severity, what the design does about it, and the test or run that covers it now. A row whose part is not built yet says so, and the same case stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Decisions are +1 or -1, so flipping a 1 LSB last step moves the code by 2 LSB. A half's quantization noise is then 0.58 LSB rms, the average misses 58 dB before any thermal noise, and a 0.03 LSB threshold difference between model and transistors flips a last decision.
     - serious
     - The last weight is at most 0.5 LSB over the whole bridge range (code step 0.95 LSB at 0% parasitic, 0.77 LSB at 25%). The shift step is 1.5 code steps, so the LSB-array shift elements put the halves' code grids half a code step apart.
     - ``scripts/weights.py check`` and ``tests/test_weights.py``, including a failing table (``tests/cases/weights_fail.toml``); convert rows. The agree row and a model test of quantization noise wait for the model.
   * - 2
     - Step k's latch was transparent from an SR latch that still held d(k-1), so its capacitor moved on the previous decision.
     - serious
     - Each step has two set-only latches (one set by dp, one by dn), open only while its slot is active and clk is low, cleared in track. An unresolved step takes +1 at the next rising edge.
     - ``tests/rtl/tb_chusplit_logic.sv`` (adjacent slots deciding opposite signs 22 to 29 ns after the strobe, checked on every change of hi and lo), run by ``make rtl-test`` under Icarus and Verilator; ``tests/test_rtl.py`` plants a step that shows the previous decision and a latch left open, and both fail the testbench; convert rows, where ``scripts/codes.py`` also fails any step that ends the frame with neither or both decisions.
   * - 3
     - A standard-threshold transmission gate has a dead band at the slow corner (1.81 V of thresholds against 1.62 V of gate drive), giving about 37 dB SFDR.
     - serious
     - Low-threshold transmission gates, sized in proportion to their capacitors.
     - sample row at every corner; on-resistance sweep ``ron`` at slow, held by the project's row gate_ron_spread.
   * - 4
     - Capacitors that do not sample kept the previous conversion's state and moved at the sampling instant, so a changing shift put the halves 48 LSB apart.
     - serious
     - Every capacitor that does not sample returns to mid in track, and shift elements move only once the top plates are open (their drivers are gated by the sampling switch's enable).
     - convert and convert_halves at every level; ``scripts/codes.py`` fails a run whose shift code did not change between the settling and the measured conversion.
   * - 5
     - Under a long DC input the LMS fits each shift level's quantization pattern into the weights, and the SNDR falls by several dB.
     - serious
     - At least 64 shift levels, and the LMS adapts only after the shift-removed code has moved by more than a set amount.
     - Not built yet (LMS and model). A model test whose training ends on 200 000 DC conversions stands in ``signoff/pending``.
   * - 6
     - An input beyond full scale saturates one half, and its equal decisions still enter the update.
     - serious
     - The LMS skips any conversion in which either half is saturated.
     - Not built yet. A model test ending on 50 000 conversions at 1.3 V stands in ``signoff/pending``.
   * - 7
     - dout with 2 fractional bits spans -512 to +511.75 LSB, so +515.7 LSB wrapped to about -496.
     - moderate
     - dout saturates at its limits and dout_ovr flags it.
     - ``tests/rtl/tb_chusplit_logic.sv`` saturation phases above +512 and below -512 LSB, and in range near both limits; ``tests/test_rtl.py`` plants a wrapping dout, which fails.
   * - 8
     - The old example table broke the plan's own conditions (last step 1.14 LSB, too little redundancy at 25% parasitic).
     - moderate
     - A new table, checked at 0% and 25% bridge parasitic.
     - ``scripts/weights.py check`` in ``tests/test_weights.py``.
   * - 9
     - The CI estimate left out the planted faults.
     - moderate
     - Faults are aimed at short benches (decide now, agree once the model exists).
     - CI's own time, recorded in the README with the run that measured it.
   * - 10
     - The rising edge both moves the step pointer and resets the comparator. If the pointer moves first, the next step's latch sees the old dp; if dp falls first, the old latch can lose its 1. Zero-delay RTL in d_cosim sees only one order.
     - serious
     - Two set-only latches per step, enabled only while clk is low, so a stale or falling output changes nothing whichever comes first.
     - ``tests/rtl/tb_chusplit_logic.sv`` race phases, with the testbench comparator's reset skewed to come before the logic's edge and 3 ps and 3.5 ns after it.
   * - 11
     - An input that alternates between a few fixed levels (or a sine locked to the clock) passes the movement condition every time, so the LMS trains on a few points and fits their quantization pattern.
     - serious
     - To be built with the LMS: the code range is divided into segments, and a segment that has adapted is blocked until a set number of other segments have adapted.
     - Not built yet. Model test endings on two alternating levels and on a clock-locked sine stand in ``signoff/pending``.
   * - 12
     - The saturation check on the shift-removed codes misses a conversion in which only one half clips (peak 550 LSB with s = +24 gives codes inside the range but a false difference of 15 LSB).
     - serious
     - To be built with the LMS: saturation is detected in each half before the shift is removed, as all 13 decisions equal, and blocks adaptation.
     - Not built yet. A model over-range test with a sine peaking between the two halves' clipping levels stands in ``signoff/pending``.
