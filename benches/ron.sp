* ron: on-resistance of the element 0 input gate over 0 to 1.2 V, loaded by its DAC

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* inputs: vinp swept, vinn at common mode
vinp vinp 0 dc 0.6 ac 1
vinn vinn 0 0.6

* switch held in track
vtrack track 0 {vdd}

* Element 0 half a of the P side is the gate under test. A 0 V source between the
* switch and the DAC carries the test current and the capacitance measurement.
xsw vinp vinn track vref tp tn lp ln pa0_sw pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4
+ na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 en vdd 0 sample_switch
vsense pa0_sw pa0 0
itest 0 pa0 0
xdacp tp lp pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4 vref 0 vref 0 vref 0 vref 0 vref 0
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 0 dac
xdacn tn ln na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 vref 0 vref 0 vref 0 vref 0 vref 0
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 0 dac
xdrv0 0 0 en pa0 pb0 na0 nb0 vref vdd 0 dac_driver_ts strength=4

.control
set num_threads=1

* sampled capacitance of the gate at 1 MHz
ac lin 1 1meg 1meg
let cap_f = abs(imag(i(vsense)) / (2 * pi * 1meg * real(v(pa0) - v(tp))))
print cap_f

* on-resistance from +-1 uA into the bottom plate, which cancels any leakage
alter itest dc = 1u
dc vinp 0 1.2 0.01
alter itest dc = -1u
dc vinp 0 1.2 0.01
let ron = (dc1.v(pa0) - dc2.v(pa0)) / 2u
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)
let tau_spread_ns = (ron_max_ohm - ron_min_ohm) * ac1.cap_f * 1e9
print ron_max_ohm ron_min_ohm tau_spread_ns
.endc
.end
