* ron: on-resistance of the element 0 input gate over 0 to 1.2 V, loaded by its DAC

* supplies and reference
vdd vdd 0 {vdd}
vref vref 0 {vref}

* inputs: vinp swept, vinn at common mode
vinp vinp 0 dc 0.6
vinn vinn 0 0.6

* switch held in track, top plates on vref as the top-plate gates hold them in track
* A DC sweep has no track phase to charge top_boost, so its gate stays low here.
vtrack track 0 {vdd}
xtiming vinp vinn track in_on in_off wellp welln top_on top_off en vdd 0 sample_timing
vtop_p tp vref 0
vtop_n tn vref 0

* DAC core, driver logic of every element at mid
* A test current into pa0 gives the on-resistance of its input gate (DC) and the
* capacitance that the gate charges (AC, the imaginary part of the node's admittance).
xcore tp tn vinp vinn vref vref 0 0 in_on in_off wellp welln
+ gp_pa0 gn_pa0 gp_pb0 gn_pb0 gp_na0 gn_na0 gp_nb0 gn_nb0 gp_pa1 gn_pa1 gp_pb1 gn_pb1
+ gp_na1 gn_na1 gp_nb1 gn_nb1 gp_pa2 gn_pa2 gp_pb2 gn_pb2 gp_na2 gn_na2 gp_nb2 gn_nb2
+ gp_pa3 gn_pa3 gp_pb3 gn_pb3 gp_na3 gn_na3 gp_nb3 gn_nb3 gp_pa4 gn_pa4 gp_pb4 gn_pb4
+ gp_na4 gn_na4 gp_nb4 gn_nb4
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ dac_core
xdrv0 0 0 en gp_pa0 gn_pa0 gp_pb0 gn_pb0 gp_na0 gn_na0 gp_nb0 gn_nb0 vdd 0 dac_driver_ts
xdrv1 0 0 en gp_pa1 gn_pa1 gp_pb1 gn_pb1 gp_na1 gn_na1 gp_nb1 gn_nb1 vdd 0 dac_driver_ts
xdrv2 0 0 en gp_pa2 gn_pa2 gp_pb2 gn_pb2 gp_na2 gn_na2 gp_nb2 gn_nb2 vdd 0 dac_driver_ts
xdrv3 0 0 en gp_pa3 gn_pa3 gp_pb3 gn_pb3 gp_na3 gn_na3 gp_nb3 gn_nb3 vdd 0 dac_driver_ts
xdrv4 0 0 en gp_pa4 gn_pa4 gp_pb4 gn_pb4 gp_na4 gn_na4 gp_nb4 gn_nb4 vdd 0 dac_driver_ts
itest 0 xcore.pa0 dc 0 ac 1

.control
set num_threads=1

* on-resistance from +-1 uA into the bottom plate, which cancels any leakage
alter itest dc = 1u
dc vinp 0 1.2 0.01
alter itest dc = -1u
dc vinp 0 1.2 0.01
let ron = (dc1.v(xcore.pa0) - dc2.v(xcore.pa0)) / 2u
let ron_max_ohm = vecmax(ron)
let ron_min_ohm = vecmin(ron)

* capacitance that the gate charges, at five input levels, 1 MHz
* With vinp at AC, 1 - v(pa0)/v(vinp) is j omega C over the node's admittance, which a
* second run with the test current gives. So C counts only what the gate must charge:
* capacitance from pa0 to the input side, which follows vinp, drops out.
alter itest dc = 0
set cap_list = ( )
foreach level 0 0.3 0.6 0.9 1.2
  alter vinp dc = $level
  alter vinp acmag = 1
  alter itest acmag = 0
  ac lin 1 1meg 1meg
  set transfer_plot = $curplot
  alter vinp acmag = 0
  alter itest acmag = 1
  ac lin 1 1meg 1meg
  let cap_now = imag((1 - {$transfer_plot}.v(xcore.pa0)) / v(xcore.pa0)) / (2 * pi * 1meg)
  set cap_list = ( $cap_list "$&cap_now" )
end
let caps = vector(5)
let index = 0
foreach value $cap_list
  let caps[index] = $value
  let index = index + 1
end
let cap_f = vecmax(caps)
let tau_spread_ns = (dc2.ron_max_ohm - dc2.ron_min_ohm) * cap_f * 1e9
let ron_max_ohm = dc2.ron_max_ohm
let ron_min_ohm = dc2.ron_min_ohm
print cap_f ron_max_ohm ron_min_ohm tau_spread_ns
.endc
.end
