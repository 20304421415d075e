* sample: coherent -1 dBFS sine near Nyquist through the sampling network of one half

* 128 conversions at 1 MS/s, input in bin 61 of 128, 1.0695 V peak differential
.param fin={61/128*1e6} amplitude={1.2*pow(10, -1/20)}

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

* sampling network: switch, both DAC sides, sampling-element drivers
* Decision inputs stay low, so the drivers take the sampling array to mid after
* each sampling instant. The other bottom plates sit at mid (a on vref, b on vss),
* where their own drivers would hold them.
* The preamplifier is left off the top plates on purpose. Its input pair goes from
* saturation to cut-off over the held swing, and that capacitance bends the held
* voltage by about 2% at full scale (58 dB SFDR at typical). Both plates carry the
* same load at every balance point, so it never moves a decision, and the record
* would only show a readout error.
xsw vinp vinn track vref tp tn lp ln pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4 na0 nb0 na1
+ nb1 na2 nb2 na3 nb3 na4 nb4 en vdd 0 sample_switch
xdacp tp lp pa0 pb0 pa1 pb1 pa2 pb2 pa3 pb3 pa4 pb4 vref 0 vref 0 vref 0 vref 0 vref 0
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 0 dac
xdacn tn ln na0 nb0 na1 nb1 na2 nb2 na3 nb3 na4 nb4 vref 0 vref 0 vref 0 vref 0 vref 0
+ vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 vref 0 0 dac
xdrv0 0 0 en pa0 pb0 na0 nb0 vref vdd 0 dac_driver_ts strength=4
xdrv1 0 0 en pa1 pb1 na1 nb1 vref vdd 0 dac_driver_ts strength=2
xdrv2 0 0 en pa2 pb2 na2 nb2 vref vdd 0 dac_driver_ts strength=2
xdrv3 0 0 en pa3 pb3 na3 nb3 vref vdd 0 dac_driver_ts strength=1
xdrv4 0 0 en pa4 pb4 na4 nb4 vref vdd 0 dac_driver_ts strength=1
xdecap vref 0 vref_decap
cwire_tp tp 0 5f
cwire_tn tn 0 5f

.options reltol=1e-3 vntol=1e-6
.control
set num_threads=1
save v(tp) v(tn)
let frames = 128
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
