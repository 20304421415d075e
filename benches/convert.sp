chusplit convert: whole circuit on transistors, logic in d_cosim, one settling and one measured conversion
.include ../spice/sar_half.spice
.include ../spice/chusplit.spice
.include chusplit_tb.inc

.param vin=0.47 vamp=0 fin=1k

.options method=trap
.save v(vdd_src) v(track) v(dout_valid)
+ v(hia13) v(hia14) v(hia15) v(hia16) v(hia17) v(hia18)
+ v(ca0) v(ca1) v(ca2) v(ca3) v(ca4) v(ca5) v(ca6) v(ca7) v(ca8) v(ca9) v(ca10) v(ca11) v(ca12) v(ca13) v(ca14) v(ca15)
+ v(cb0) v(cb1) v(cb2) v(cb3) v(cb4) v(cb5) v(cb6) v(cb7) v(cb8) v(cb9) v(cb10) v(cb11) v(cb12) v(cb13) v(cb14) v(cb15)

.control
set num_threads=1
tran 10n 2.5u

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

echo vdd $&supply > codes.txt
echo code_a $&code_a >> codes.txt
echo code_b $&code_b >> codes.txt
echo shift_first $&shift_first >> codes.txt
echo shift_second $&shift_second >> codes.txt
.endc
.end
