chusplit power: whole circuit on transistors at 1 MS/s, supply and reference power over two conversions
.include ../spice/sar_half.spice
.include ../spice/chusplit.spice
.include chusplit_tb.inc

* near full-scale sine, so every step of both halves moves
.param vin=0 vamp=2.0 fin=97.65625k

.options method=trap
* A looser truncation-error tolerance than the convert bench's: a decision that it moves
* changes the charge drawn by one small step at most, and the power read 145.35 uW
* against 145.5 uW at xtrtol=7.
.options xtrtol=25 klu
.save v(track) i(vsupply) i(vreference) v(vdd_src) v(vref_src)

.control
set num_threads=1
tran 10n 3.5u

* two whole frames after the first conversion
meas tran supply find v(vdd_src) at=1u
let level = supply/2
meas tran start when v(track)=$&level rise=2
meas tran stop when v(track)=$&level rise=4
meas tran vdd_charge integ i(vsupply) from=$&start to=$&stop
meas tran vref_charge integ i(vreference) from=$&start to=$&stop
meas tran reference find v(vref_src) at=1u
let vdd_uw = -vdd_charge * supply / (stop - start) * 1e6
let vref_uw = -vref_charge * reference / (stop - start) * 1e6
let analog_uw = vdd_uw + vref_uw
echo vdd_uw = $&vdd_uw
echo vref_uw = $&vref_uw
echo analog_uw = $&analog_uw
.endc
.end
