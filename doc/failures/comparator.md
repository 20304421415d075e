# Comparator: failures met

## Preamplifier gain below 6 at ss, 105 C

The first input pair was 8/0.5 um with 31 um load resistors. At ss, 1.62 V, 105 C the pair ran at a gm/Id of about 15 with 0.38 V across each load, and the gain fell to 5.6 against the 6 to 10 of the block budget.

Fix: the pair went to 12/0.5 um and the loads to 37 um. That overshot at the other end (10.1 at ss, -40 C), so the loads came back to 35 um. The gain is now 6.9 to 9.7 over the corners.

Run: an operating-point sweep of the preamplifier alone on the kit's tt, ss and ff models at both temperature ends, then `signoff sim signoff/chusplit.toml decide --corner slow --at temp=-40` (preamp_gain = 10.14 before the last change).

## Preamplifier noise over its budget

Without a band limit the preamplifier output pole sat at 440 MHz, set by the load resistors and about 10 fF of latch gates and wiring. Its input-referred noise in that bandwidth was about 0.4 mV rms against the 0.25 mV budget. The white floor (15 nV/rtHz) comes mostly from the input pair, and the noise in the pole's own bandwidth only depends on kT, the gain and the output capacitance, so more current would not have helped.

Fix: a 4 x 4 um MIM capacitor (34 fF) across the outputs. The differential pole drops to 58 MHz at typical and the estimate to 0.16 mV. The input is static for tens of ns before each strobe, so the slower pole costs no decision time.

Run: `.noise` of the preamplifier with a latch in reset as its load, tt, 27 C, before the change (scratch deck on the kit's models).

## Top-plate leakage in the decide testbench at 105 C

The first decide deck put the large opposite input at full scale, 0.69 V and 1.71 V on the top plates. At ss, 105 C the top plate above the 1.62 V supply forward-biases the drain of the reset switch's PMOS, and its leakage moved the differential input by about 0.2 mV before the small step, so only 0.47 mV arrived at the measured strobe.

Fix: the large input is now 0.4 V on each bottom plate (0.77 V at the top plates), which keeps both top plates under the supply. overdrive_mv reads 0.508 and 0.511 mV at slow. The sampling switch sees the same forward bias whenever a top plate rises above vdd.

Run: `signoff sim signoff/chusplit.toml decide --corner slow --at temp=-40,105` (overdrive_mv = 0.47072 at 105 C).

## decide measures lost to a second transient

With a `.tran` line in the deck and a `run` in its control block, ngspice in batch mode ran the transient twice. The second pass printed every `.meas ... param=` as failed ("insertnumber: fails"), so delay_ns had no value.

Fix: both benches do all analyses and measures in the control block. The ac and noise runs of the decide deck also need `save all` first, because the deck's `.save` lines otherwise leave the noise analysis with nothing to save ("no data saved for Noise analysis").

Run: `signoff sim signoff/chusplit.toml decide --corner slow --at temp=-40`.

## Offset ramp read at the decision instead of the strobe

The offset deck first read the top plates at the moment dp rose. The latch's kickback is still on the top plates then, and at the fast corner the step between two strobes read anywhere from 0.12 to 0.19 mV instead of 0.15 mV.

Fix: the top plates are read at the clock edge of the strobe that first gave dp and one period before it. The step now reads 0.149 to 0.152 mV at every corner.

Run: `signoff sim signoff/chusplit.toml offset --corner slow,fast --samples 2` (step_mv = 0.123 to 0.188 at fast).
