# Whole-circuit benches: failures met

## Convert too slow with a 0.2 ns step

The first convert deck ran `tran 0.2n 2.5u` with Gear integration. ngspice takes the printing step as its largest time step, so the hold phases, where nothing moves, still took 0.2 ns steps. One run took 8 min 53 s of CPU at typical.

Fix: `tran 10n` with trapezoidal integration. The same level gave the same codes in 4 min 23 s. Most of what is left is device evaluation (about 170 s of matrix loading for 12 000 time points) and 30 s of subcircuit expansion of the kit's devices.

Run: `signoff sim signoff/chusplit.toml convert --corner typical --at vin=0.47`, then copies of its deck with `rusage all` (tran 2n Gear 5 min 31 s, tran 2n trapezoidal 4 min 41 s, tran 10n trapezoidal 4 min 23 s).

## Relaxed tolerance moved a code by 24 LSB

A copy of the convert deck with `reltol=2e-3` ran in 3 min 18 s, but half B's code came out at 224.6 LSB against 200.3 LSB at the default tolerance, for an input of 200.5 LSB. The top plates float for the whole conversion, and the looser tolerance lets their charge drift.

Fix: the benches keep ngspice's default tolerance.

Run: the copies of the convert deck above, `codes.txt` of each.

## Noise deck errors

The first noise deck measured `v(xh.tp,xh.tn)`, which ngspice's measure does not read for nodes inside a subcircuit, and its `.save` lines left the noise analysis with nothing to save.

Fix: the difference is formed with `let` first, and `save all` comes before the noise analyses.

Run: `signoff sim signoff/chusplit.toml noise --corner typical`.

## A logic event lost in d_cosim

At the slow corner, half B of the convert bench came out 44.8, 30.6 and 10 LSB off at three of the eight levels, while half A stayed within 1 LSB. Its decisions, saved from a repeat of the -0.51 V run, showed step 3 (decided in B's slot 4) with neither hi nor lo for the rest of the frame, although dp had risen 0.5 ns after the strobe, exactly as in the frame before, where step 3 took it. Replaying the saved clock and comparator outputs into the logic alone set step 3 every time. So the circuit and the logic were right, and the output event was lost between the co-simulation and the DAC bridge.

Cause: d_cosim sends an output straight away when it appears within its `delay` of the end of an accepted analog step, and otherwise cuts the step and sends it on the next call. The direct path loses events. It was taken rarely at typical, and often at slow, where the comparator's slower edges force short steps right after a decision. The stock shim reports an output only when it changes, so a lost bit is never sent again, and the default that should have followed was hidden behind it too. (Reporting every output on every quiet step made it worse: those reports all took the direct path, and the initial track never reached the circuit.)

Fix: the d_cosim delay is 1 ps, so an output is sent directly only when it appears within 1 ps of a step's end. The bridges still give 200 ps of delay and edge. The convert bench now also saves the drive of every step but the last at the end of the measured frame, and `scripts/codes.py` fails the run when a step holds neither decision or both, so a lost event can no longer pass as a conversion error.

Run: `signoff sim signoff/chusplit.toml convert --corner slow`, then a copy of the -0.51 V deck with every hi, lo, dp and dn saved, and a deck that replays the saved clock and comparator outputs into the logic alone.

## Faster solver settings moved one marginal decision

Two ngspice settings take a whole-circuit convert run from about 260 to about 70 CPU-seconds (eight runs side by side on the schematic): `xtrtol=7`, which undoes the cut of trtol to 1 that ngspice makes when XSPICE devices are present, and KLU in place of the sparse solver. Run on all 24 levels and corners beside the plain deck, they left every code and every step's drive unchanged but one: at typical, -0.51 V, half A's last decision flipped and its code moved by one code step (-218.06 against -217.13 LSB).

That level is not alone. KLU alone and xtrtol=7 alone kept -0.51 V but moved one half's code by one code step at -0.83, 0.79 and 1.13 V at typical, and xtrtol=3 with KLU moved the same three at slow. Runs of those four levels at typical with reltol=1e-4, with and without the two settings, agreed with each other: they decide -0.51 V as the plain deck does and the other three levels the other way. So at ngspice's default tolerance the last decision of four of the 24 levels is not converged, the plain deck's included, and no setting can leave every code unmoved.

Fix: the convert and power decks keep `xtrtol=7` and KLU, because they cost a quarter of the CPU and differ from the plain deck by one code step at one level, against convert limits of 10 LSB and 4 LSB. The one level that moved is written here rather than hidden. The power figure moved by 0.1% (139.49 against 139.32 uW).

Run: `signoff sim` of the convert deck and of copies with the plain options, KLU alone, xtrtol=7 alone and xtrtol=3 with KLU, at the eight levels of the three corners (the plain deck, KLU with xtrtol=7 and xtrtol=3 with KLU in full, the other two at typical), then copies with reltol=1e-4 at the four marginal levels at typical.

## The Icarus route of d_cosim stalls

To check the co-simulation another way, the logic was compiled for Icarus and run through `simulation="ivlng"` in the d_cosim smoke deck. The run stopped advancing at 504 ns, with ngspice at full load and no further message. d_cosim's recovery from a failed time-step truncation steps its breakpoint forward by a thousandth of the time between SPICE and the co-simulator, which is zero when the co-simulator has already reached SPICE's time, so the loop never ends.

Fix: the check is made without d_cosim. Every convert run now replays its logic inputs (clk, rst_n, cal_en and both halves' dp and dn, through the same bridge thresholds and delays) into the RTL alone under Icarus, and fails if the drive of any step, the shift or the codes differ from what the transistor run saw (scripts/replay.py).

Run: `ngspice -b` of the smoke deck with the ivlng model line, stopped after 15 minutes at 5.0377e-07 s.

## Sampled noise lost at the slow corner

With the top-plate gate booster in the half, the first CI run read 20.9 uV of sampled noise at slow, against 69 uV before. The noise bench takes its figure from .noise at the operating point of the half in track, and an operating point cannot hold the booster's level: its capacitor is charged only in a hold phase, so at DC the top-plate gates sat near vdd and the top-plate nfets were all but off at ss, -40 C. The kT/C noise then fell below the analysis' lowest frequency.

Fix: the bench's .noise runs on a copy of the sampling network held in track, whose top-plate gates take a DC level equal to the booster's own, read from the same bench's transient (2.46 to 2.66 V over the corners). The sampled noise reads 85.8, 69.1 and 106.3 uV at typical, slow and fast.

Run: `signoff sim signoff/chusplit.toml noise`.

## CI over its time on a slower machine

A clean-clone CI with both drawn cells extracted took 50 minutes on this machine's 8 cores and 317 CPU-minutes in all, against 26 minutes and 166 CPU-minutes on the previous machine. The same offset run of the earlier commit took 45 s here and 21 s there, so the processor, not the circuit, made the difference. A 2-core machine of this speed would need about 160 minutes.

Fix: the benches that are not whole conversions were cut to what their figures need. The offset ramp takes 20 strobes of 1.2 mV with 5 ns as the largest step (the rounding adds 0.35 mV rms, which can only raise the sigma). The sample record holds 64 points with the input in bin 31. decide's trim run, which reads only held voltages, takes 1 ns steps, and its measured run keeps 0.1 ns. The noise bench's transient takes 5 ns steps, and the convert run stops 30 ns after its codes are read. Each change was run beside the longer deck: the same offsets to 0.001 mV on two samples (the 20-strobe ramp moves a trip point by less than its step), SFDR 96.55 against 96.10 dB at typical, the same decision times at slow (with KLU, which decide now takes too), the same noise, and the same codes at typical, 0.13 V.

Run: `signoff sim` of the offset (two samples), sample, decide, noise and convert decks at one corner each, with copies of each change, and `rusage all` in the convert deck (7935 time points, 72% of the CPU in device loading). `.options bypass=1` and Gear integration made convert slower, and a larger iteration limit did not change its time points.

## A weight test left on the noise bench's old nodes

When the noise bench moved its sampled-noise analysis onto a copy of the sampling network, `tests/test_weights.py` still looked for the weighted sum of the top plates under the old instance (`xh.xcore`), found nothing, and failed `make test` in CI.

Fix: the test reads the weighted sums on the copy (`xtrack_core`), on both the P and the N side, and still requires the weights of the table.

Run: `make test`.

## CI over its CPU with the model's rows added

The calibrate row adds 60 runs, each of which characterises both halves on transistors (a weight transient of both DAC cores, a trip-point search on both comparators, .noise of the sampling network) and trains the model, about one CPU-minute each. Every convert run also characterises its own blocks for the agree row, about 38 s more. With the benches as they were, CI came to about 340 CPU-minutes on this machine, or some 150 minutes on two cores.

Fix: the convert deck takes `xtrtol=12` (7 before), the power deck `xtrtol=25`, the offset ramp 12 strobes of 2 mV, and the sample record 32 points with the input in bin 15. xtrtol=25 was tried first on convert: a run took 190 s instead of 320 s, but 4 of 11 levels moved one half by one code step against xtrtol=7, and with the model beside it the agree figure read 0.88 to 0.94 LSB at 7 of 8 levels at slow, where the noiseless model had matched xtrtol=7 exactly. Such a move comes from a decision within a fraction of an LSB of its threshold that the truncation error flips. At xtrtol=12 the model matched the transistor codes exactly at -0.51, -0.83, -1.15 and 0.13 V at slow, the levels that had moved, and a deck took 277 s against about 330 s at xtrtol=7 under the same load. The power deck read 145.35 uW at xtrtol=25 against 145.5 uW. The 12-strobe ramp adds 0.58 mV rms of rounding to the offsets (against 0.35 mV), which can only raise the sigma; two samples at typical both read -0.89 mV, against -1.65 and -0.55 mV with the 20-strobe ramp, each within one step. The 32-point record read 99.9 dB SFDR at typical, against 96.6 dB with 64 points in bin 31.

Tried and dropped: 0.2 ns steps in decide's measured run (no less CPU, and 0.08 ns slower at slow, -40 C), KLU, bypass and Gear integration in the characterisation's weight transient (each slower), 1 ns edges there (the same time), fewer .noise points in the sampled-noise deck (its time is in the operating point), and `trtol`, which XSPICE overrides.

Run: `signoff sim` of convert (xtrtol=25 at 8 levels each at typical and slow in copies of the deck, xtrtol=12 at 4 levels at slow), offset (two samples at typical), sample and power at typical, decide at slow with 0.2 ns steps, and the characterisation decks at typical and slow with each variant.

## A command bench that converted one level at every level

When the convert bench became a command, it wrote its deck with the run's header ahead of the deck's own lines. The deck still set `.param vin=0.47`, which came later and won over the header's level, so all 24 runs converted 0.47 V and the convert rows read 14 to 68 % FS everywhere but at that level.

Fix: the deck takes vin from the header alone, and the command fails on any deck that sets a parameter that the header sets (`tests/test_characterise.py`).

Run: `signoff sim signoff/chusplit.toml convert` on a copy, three levels at typical.

## d_cosim that loaded nothing and a run that passed

In the same first command bench the whole-circuit testbench named its d_cosim library through `$ROOT`, which only signoff's deck handling expands. ngspice printed "failed to load simulation binary" and still exited 0, with the logic's outputs at the bridges' undefined level, so the codes read at neither rail.

Fix: the command inlines that include with the project's path, and fails on that message. `scripts/codes.py` already rejects a bit at neither rail.

Run: `signoff sim signoff/chusplit.toml convert --corner typical --at vin=0.47`.
