* hold: droop of the held top plates at full scale, one conversion each way

* A sample at -1.2 V and then one at +1.2 V put each top plate in turn at its
* highest level, above a 1.62 V supply. The sampling array then goes to mid and
* the plates float until the last strobe of the frame. The figure also holds what
* the sampling array's move has left to settle 31 ns after the sampling instant,
* a few hundredths of an LSB, which is most of it when cold.

* supplies, reference through its bond wire
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rbond vref_pad vref_wire 1
lbond vref_wire vref 2n

* input through 50 ohm a pin, -1.2 V for the first frame and +1.2 V for the second
vinp vinp_src 0 pwl(0 0 900n 0 1000n 1.2)
vinn vinn_src 0 pwl(0 1.2 900n 1.2 1000n 0)
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* track high for 3 of 16 cycles, 300 ps edges through 100 ohm
vtrack track_src 0 pulse(0 {vdd} 0 0.3n 0.3n 187.2n 1u)
rtrack track_src track 100

* sampling network with its drivers idle at mid, other elements held at mid from the rails
xtiming vinp vinn track in_on in_off wellp welln top_on top_off en vdd 0 sample_timing
xboost top_on top_off vref top_gate vdd 0 top_boost
xcore tp tn vinp vinn vref vref 0 top_gate in_on in_off wellp welln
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
xdecap vref 0 vref_decap
xpre tn tp outp outn vdd 0 preamp
cwire_tp tp 0 5f
cwire_tn tn 0 5f

.options reltol=1e-4 vntol=1e-7
.control
set num_threads=1
save v(tp) v(tn)
tran 1n 2u
let vd = v(tp) - v(tn)

* from 31 ns after the sampling instant to the last strobe of the frame
meas tran low_start find vd at=218.5n
meas tran low_end find vd at=968.75n
meas tran high_start find vd at=1218.5n
meas tran high_end find vd at=1968.75n
meas tran top_peak max v(tp) from=1000n to=2000n
meas tran bottom_peak max v(tn) from=0 to=1000n
let lsb_v = abs(high_start - low_start)/1024
let droop_low_lsb = abs(low_end - low_start)/lsb_v
let droop_high_lsb = abs(high_end - high_start)/lsb_v
let droop_lsb = max(droop_low_lsb, droop_high_lsb)
print lsb_v top_peak bottom_peak droop_low_lsb droop_high_lsb droop_lsb
.endc
.end
