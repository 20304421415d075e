chusplit convert: whole circuit on transistors, logic in d_cosim, one settling and one measured conversion
.include ../spice/sar_half.spice
.include ../spice/chusplit.spice
.include chusplit_tb.inc

* vin comes from the run's header
.param vamp=0 fin=1k

.options method=trap
* ngspice cuts its truncation-error tolerance to 1 when XSPICE devices are present.
* xtrtol=12 and KLU take a run to about a fifth of that CPU. At xtrtol=25 the codes
* moved by one step at 4 of 11 levels and the noiseless model no longer matched them;
* at 12 it matched every level tried (doc/failures/benches.md). KLU breaks .noise, so
* only the transient decks use it.
.options xtrtol=12 klu
.save v(vdd_src) v(track) v(dout_valid)
+ v(clk) v(rst_n) v(cal_en) v(dpa) v(dna) v(dpb) v(dnb)
+ v(hia0) v(hia1) v(hia2) v(hia3) v(hia4) v(hia5) v(hia6) v(hia7) v(hia8) v(hia9) v(hia10) v(hia11)
+ v(loa0) v(loa1) v(loa2) v(loa3) v(loa4) v(loa5) v(loa6) v(loa7) v(loa8) v(loa9) v(loa10) v(loa11)
+ v(hib0) v(hib1) v(hib2) v(hib3) v(hib4) v(hib5) v(hib6) v(hib7) v(hib8) v(hib9) v(hib10) v(hib11)
+ v(lob0) v(lob1) v(lob2) v(lob3) v(lob4) v(lob5) v(lob6) v(lob7) v(lob8) v(lob9) v(lob10) v(lob11)
+ v(hia13) v(hia14) v(hia15) v(hia16) v(hia17) v(hia18)
+ v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(ca6) v(ca7) v(ca8) v(ca9) v(ca10) v(ca11) v(ca12) v(ca13) v(ca14) v(ca15)
+ v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5) v(cb6) v(cb7) v(cb8) v(cb9) v(cb10) v(cb11) v(cb12) v(cb13) v(cb14) v(cb15)

.control
set num_threads=1
* the second codes are read 20 ns after valid2 (2.28 us)
tran 10n 2.33u

* frames: codes of the second conversion, shift states of both
meas tran supply find v(vdd_src) at=1u
let level = supply/2
meas tran sampled1 when v(track)=$&level fall=1
meas tran sampled2 when v(track)=$&level fall=2
meas tran valid2 when v(dout_valid)=$&level rise=2
let tcode = valid2 + 20n
let tshift1 = sampled1 + 100n
let tshift2 = sampled2 + 100n

let code_a = vector(16)
let code_b = vector(16)
let bit = 0
repeat 16
  meas tran cabit find v(ca$&bit) at=$&tcode
  meas tran cbbit find v(cb$&bit) at=$&tcode
  let code_a[bit] = cabit
  let code_b[bit] = cbbit
  let bit = bit + 1
end

let shift_first = vector(6)
let shift_second = vector(6)
let bit = 0
repeat 6
  let element = bit + 13
  meas tran shbit1 find v(hia$&element) at=$&tshift1
  meas tran shbit2 find v(hia$&element) at=$&tshift2
  let shift_first[bit] = shbit1
  let shift_second[bit] = shbit2
  let bit = bit + 1
end

* drive of every step but the last just before the measured frame ends; each must
* hold exactly one decision, or a logic event was lost on its way to the DAC
let tsteps = sampled2 + 810n
let steps_a_hi = vector(12)
let steps_a_lo = vector(12)
let steps_b_hi = vector(12)
let steps_b_lo = vector(12)
let bit = 0
repeat 12
  meas tran step_a_hi find v(hia$&bit) at=$&tsteps
  meas tran step_a_lo find v(loa$&bit) at=$&tsteps
  meas tran step_b_hi find v(hib$&bit) at=$&tsteps
  meas tran step_b_lo find v(lob$&bit) at=$&tsteps
  let steps_a_hi[bit] = step_a_hi
  let steps_a_lo[bit] = step_a_lo
  let steps_b_hi[bit] = step_b_hi
  let steps_b_lo[bit] = step_b_lo
  let bit = bit + 1
end

echo vdd $&supply > codes.txt
echo times $&tcode $&tshift1 $&tshift2 $&tsteps >> codes.txt
echo code_a $&code_a >> codes.txt
echo code_b $&code_b >> codes.txt
echo shift_first $&shift_first >> codes.txt
echo shift_second $&shift_second >> codes.txt
echo steps_a_hi $&steps_a_hi >> codes.txt
echo steps_a_lo $&steps_a_lo >> codes.txt
echo steps_b_hi $&steps_b_hi >> codes.txt
echo steps_b_lo $&steps_b_lo >> codes.txt

* the logic's inputs, which scripts/replay.py plays into the RTL alone
set wr_singlescale
set wr_vecnames
wrdata inputs.txt v(clk) v(rst_n) v(cal_en) v(dpa) v(dna) v(dpb) v(dnb)
.endc
.end
