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

Review of the first circuit
---------------------------

The first circuit was then read as netlists and benches, and a few blocks were rerun at crossings of the ranges that no bench reached. Each row gives what was found, what the design does now, and the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - At full scale a top plate rises to about 1.75 V, above a 1.62 V supply, and the top-plate pfet (gate and well on vdd in hold) conducts. The converter missed convert by up to 3.3% FS at ff, 1.62 V, 105 C, and a hold bench lost 84 LSB there.
     - serious
     - The top-plate and LSB-node gates are standard nfets on a bootstrapped gate (``top_boost``), at vcmt plus about 0.85 vdd in track and 0 V in hold. A standard pfet was tried first and was too weak at slow (45.5 dB SFDR). The booster has neither feedback nor a self-biased node, so it adds no stability or start-up row.
     - The project's row ``hold_droop`` (``benches/hold.sp``, at 1.62 V and 105 C at every corner); convert at the crossings in ``doc/crossings.md``; decide, whose first strobe now sees the full-scale swing.
   * - C2
     - No bench reached 1.62 V at 105 C on the sampling path, so every row passed with C1 in the circuit.
     - serious
     - The crossings of the ranges (ss at 1.98 V and -40 C, ff and tt at 1.62 V and 105 C, ss with passives low, ff with passives high) run every block's shortest bench and convert at three levels.
     - ``make crossings``, whose table is ``doc/crossings.md``; the row ``hold_droop`` in CI.
   * - C3
     - A clean-clone CI took 77 minutes on 8 cores here, and a power run alone took 28 of signoff's 30 minutes.
     - serious
     - The convert and power decks take the solver settings that the README names, checked level by level against the plain deck. The power bench measures two frames instead of four. On a slower machine CI then took 317 CPU-minutes, so the offset ramp takes 20 strobes with 5 ns steps, the sample record 64 points, and decide's trim run 1 ns steps, each checked against the longer run.
     - CI's time and CPU total in the README; ``doc/failures/benches.md`` for the comparison.
   * - C4
     - decide and offset loaded the comparator with a lumped MIM capacitor, reset by small standard switches and driven from PWL sources.
     - moderate
     - decide runs one whole half (the drawn DAC core and comparator), samples an input just inside full scale and moves the sampling array by full scale, trimmed so that 0.5 to 0.525 mV arrives at the top plates; the bench fails outside that window. offset ramps the input through the drawn core's input gates and arrays into the drawn comparator.
     - decide and offset. The comparator alone keeps its lumped bench as the row ``comparator_decide`` of ``signoff/comparator.toml``.
   * - C5
     - settle held the input at mid scale and compared each step with itself 60 ns later.
     - moderate
     - settle samples -1.2 V, so the whole sampling array makes its full-scale move, and compares every state 31 ns after its edge with a second run whose steps are 300 ns apart.
     - settle, on the drawn DAC core.
   * - C6
     - The units (4.15 x 2 um) and half units (2 x 2 um) drift 2% apart over the cap corners, 0.92 LSB in all.
     - moderate
     - Every element but the two T capacitors is made of 2 x 2 um units. The weight checker runs every condition at both cap corners and bounds the drift at 0.25 LSB (0.08 LSB now).
     - ``scripts/weights.py check`` and ``tests/test_weights.py``, with the earlier table as a failing case; the row ``core_weights`` on the drawn core.
   * - C7
     - The noise estimate left out the latch.
     - moderate
     - The noise bench adds a copy of the latch's input pair at the start of its evaluation, integrated over a 50 ps window (shorter than any the comparator bench measures, so an upper bound) and referred through the preamplifier's gain.
     - noise and noise_stretch.
   * - C8
     - ``make test`` failed on a fresh machine, because only CI made the venv.
     - moderate
     - The Makefile makes the venv in ``build/venv`` for ``make test`` and ``make plots``, and CI calls the same target.
     - ``.ci/run`` on a clean clone with an empty HOME.
   * - C9
     - The datasheet gave 0.5 ns from a decision to its capacitor, which is the bench bridges' own delay.
     - minor
     - The datasheet says so until the routed logic gives a delay.
     - the datasheet's operation section.
   * - C10
     - Every convert log carried d_cosim warnings ("XSPICE time is behind vtime", "output scheduled with impossible delay").
     - moderate
     - Read from d_cosim's source: the first warning comes from the logic's reset outputs, which XSPICE can only take after its first analog step, and the other from an analog step that ends before the time the co-simulator has already reached, which d_cosim cannot take back. Neither is in the shim's control, and the Icarus route stalls in d_cosim. Every convert run instead replays its logic inputs into the RTL alone under Icarus and fails if any step's drive, the shift or the codes differ.
     - ``scripts/replay.py`` after every convert run, with ``tests/test_replay.py``; ``doc/failures/benches.md``.
