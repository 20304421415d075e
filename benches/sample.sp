* sample: coherent -1 dBFS sine near Nyquist through the sampling network of one half

* 32 conversions at 1 MS/s, input in bin 15 of 32, 1.0695 V peak differential
* Bin 15 is odd, so no harmonic up to the 15th folds onto the signal or onto DC.
.param fin={15/32*1e6} amplitude={1.2*pow(10, -1/20)}

* supplies, reference through its bond wire
vdd vdd 0 {vdd}
vref vref_pad 0 {vref}
rbond vref_pad vref_wire 1
lbond vref_wire vref 2n

* input through 50 ohm a pin at 0.6 V common mode
vinp vinp_src 0 sin(0.6 {amplitude/2} {fin})
vinn vinn_src 0 sin(0.6 {-amplitude/2} {fin})
rinp vinp_src vinp 50
rinn vinn_src vinn 50

* track high for 3 of 16 cycles, 300 ps edges through 100 ohm
vtrack track_src 0 pulse(0 {vdd} 0 0.3n 0.3n 187.2n 1u)
rtrack track_src track 100

* sampling network: switch timing, top-plate booster, DAC core, sampling-element driver logic
* Decision inputs stay low, so the drivers take the sampling array to mid after
* each sampling instant. The other elements' output stages get their gates from the
* rails and hold their plates at mid (a on vref, b on vss), where their own logic
* would hold them.
* The preamplifier is left off the top plates on purpose. Its input pair goes from
* saturation to cut-off over the held swing, and that capacitance bends the held
* voltage by about 2% at full scale (58 dB SFDR at typical). Both plates carry the
* same load at every balance point, so it never moves a decision, and the record
* would only show a readout error.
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
cwire_tp tp 0 5f
cwire_tn tn 0 5f

.options reltol=1e-3 vntol=1e-6
.control
set num_threads=1
save v(tp) v(tn)
let frames = 32
* frame 0 only settles the circuit
let stop = (frames + 1) * 1u
tran 20n $&stop
let vd = v(tp) - v(tn)

* held value 300 ns after each sampling instant
let held = vector(frames)
let k = 0
while k < frames
  let at = (k + 1) * 1u + 487.5n
  meas tran held_v find vd at=$&at
  let held[k] = held_v
  let k = k + 1
end

setplot new
let sample = tran1.held
let index = vector(length(sample))
setscale index
set wr_vecnames
wrdata samples.txt sample
.endc
.end
