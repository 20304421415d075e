# Layout failures

Each entry gives what went wrong in a drawn block, why, how it was fixed, and the run that showed it.

## Comparator

### Extracted latch decided dn for both polarities

The first layout to pass DRC and LVS failed comparator_decide at slow: delay_ns read 31.15 ns (the whole window) at -40 and 105 C, because the positive 0.5 mV step gave dn instead of dp. The extracted strongarm had 0.85 fF from strobe to outp and 0.51 fF to outn. In the channel between the cross-coupled NMOS and the PMOS rows, the outp track ran next to the strobe track and the outn track did not, and the left reset-gate stubs crossed the outp track on their way down.

The latch is far more sensitive to this than the schematic suggests. Adding 0.5 fF from outn to vss in the extracted netlist moved the decision by the whole 0.5 mV, and 1.0 fF flipped the other polarity. With the strobe track between the two output tracks, 0.1 fF of difference was left and 105 C still failed. A vss shield between the strobe track and both output tracks evened the strobe coupling but left outp 0.5 fF heavier (8.19 against 7.69 fF), which failed as well.

Fix: every outp wire of the strongarm has a mirror image on outn. The two cross tracks lie between two vss shields, with the strobe track above them, and the strobe chain is centred between the output drivers. Outp and outn now carry 8.81 and 8.82 fF of wiring.

Run: `signoff run signoff/comparator.toml --only spec`, then copies of its slow-corner deck with the schematic preamplifier, the extracted strongarm, and extra capacitors on outn.

### Preamplifier bottom plate shifted the decision

With the latch balanced, the extracted preamplifier still added about 0.2 mV of offset. A 0.2 mV step at 105 C was decided wrong with the extracted preamplifier and right with the schematic one. The MIM bottom plate (outn) sits over the tail and bias devices and gave outn 1.3 fF more wiring capacitance than outp. During the decision, the latch kicks both preamplifier outputs, and unequal loads turn part of that kick into a differential error.

Fix: an outp metal2 plate under the left half of the capacitor. Adding 1.28 fF from outp to vss in the netlist gave the same delays as the schematic preamplifier, and the plate brings the drawn loads to 9.52 and 9.50 fF. Delay at the slow corner is now 1.55 ns at -40 C and 1.39 ns at 105 C.

Run: copies of the slow-corner comparator_decide deck at 0.1, 0.2 and 0.3 mV, on each mix of extracted and schematic cells.

### Stale GDS after a script error

A Tcl error in the layout script left the last GDS files in place, and the match ran on them. Magic prints the error and still exits 0 in batch.

Fix: the make rule removes both GDS files before Magic runs and fails unless both are written again.

Run: `magic -dnull -noconsole ... layout/comparator.tcl`, exit status 0 after "missing value to go with key".

### Generator wells and repeated generator calls

Magic's full rules found nwell.2a spacing errors below the PMOS cross pair and reset row. Each generated PMOS draws its own well around its gate contact, which reaches 0.5 um below the diffusion, so the small wells stood closer than 1.27 um to each other under the drawn well. Separately, a second `magic::gencell` call with the same parameters as an earlier one placed no instance.

Fix: the drawn well starts 0.59 um below the row and covers every generated well. The script generates each parameter set once and places further copies with `getcell`.

Run: Magic DRC in `drc(full)` on the GDS of both cells.

## DAC core

### Input pfets drawn four times too wide

The first match of the drawn core reported the input pfets of elements 0 to 2 at 89.6, 25.6 and 16 um against 22.4, 12.8 and 8 um in the schematic. The kit's MOS generators take w per finger, and the script passed the whole width with nf = 4 or 2.

Fix: the script divides the input pfet's width by its finger count before calling the generator.

Run: `signoff extract signoff/dac_core.toml dac_core`.

### Ports without labels

The match before that found no label for any port. Magic writes a label into the GDS only onto paint of the cell that holds it, and the top cell held nothing but the two side instances.

Fix: every label in the top cell sits on a small patch of its own metal, inside the shape it names.

Run: `signoff extract signoff/dac_core.toml dac_core`.

### Rule errors of the first drawing

The first GDS failed 18 rule groups in the kit's KLayout deck and Magic's full rules. Most were via enclosures (via.5a, m2.5, via2.5, m3.4), because the vias were drawn as minimum squares. The others were notches in metal1 beside the vias on the guard rings' metal sides (m1.2), lone gate pads under the metal1 minimum area (m1.6), bare met3 in the via stacks of the top-plate and LSB-node gates (m3.6), and a gate's ring stub 0.06 um from a via pad on the ring line (met2.2).

Fix: each via carries metal pads that reach 0.085 um past the cut in one direction, the rings' metal sides are widened to the pads, lone gate pads are grown away from the devices, the stacks sit on a 0.5 um met3 pad, and the gates' rings sit midway between the ring's vias.

Run: `signoff run signoff/dac_core.toml --only drc`.

### Stale GDS after a script error

A variable renamed in one place stopped the script, Magic still exited 0, and the next match ran on the GDS of the run before. This is the same trap as in the comparator's script.

Fix: the make rule removes the GDS before Magic runs and fails unless it is written again.

Run: `magic -dnull -noconsole ... layout/dac_core.tcl`, exit status 0 after "can't read "bar_msb": no such variable".

### Estimated wire loads refused by LVS

With the layout in place, LVS refused the DAC schematic's ideal wire capacitors (cwire_lsb, cwire_top and the bottom-plate loads).

Fix: the estimated wire loads are deleted from spice/dac.spice, as for every drawn block.

Run: `signoff run signoff/dac_core.toml --only drc,lvs,pex`.

### Weights moved by the position of each unit

The first core that passed LVS gave element weights up to 0.44 LSB away from the weight table, estimated from the extracted netlist with a 9.2 fF unit. Magic extracts coupling up to 8 um away, so each unit's parasitic to its plate node (about 0.77 fF, 8% of the unit) depends on what is around it. A Magic extraction of a copy of the layout with the bottom-plate tracks left out, so that every plate is its own node, gave this map of the extra parasitic per unit:

| position | extra parasitic to the plate node |
| --- | --- |
| next to a bar that joins the straps, 0.24 um away | +0.195 fF |
| right column of the array, with no strap to its right | -0.09 fF |
| under the bridge's jogs to the next column's strap | +0.18 fF |
| beside a met3 plate on top (bridge or dummy shorted to top) | +0.12 fF |
| next to a bar 1.35 um away | +0.06 fF |

The column-by-column common centroid put element 0 in the outer columns and the small elements beside the bridge column, so these offsets did not average out.

Fix: the straps are joined by 0.3 um bars in the middle of 1.5 um wider gaps at both ends of the MSB array, a guard strap stands right of the last column, the bridge's met3 plates reach the top bar through a met4 line over their strips, the columns beside the bridge column stand 3 um further out, and the slot pair left over holds vss dummies in two corners. The end slots are shared out per half in proportion to its size, because the halves alternate from a in each block and the first shares gave both of element 2's end pairs to b2. The estimate from the final extraction, with b halves alone as core_weights weighs them, is within 0.17 LSB for every element (element 3 is the worst, at +0.17 LSB).

Run: `signoff extract signoff/dac_core.toml dac_core` after each change, and the per-unit map from the extraction without tracks. On the final core, `signoff sim signoff/dac_core.toml core_weights --corner typical` gave error_lsb = 0.172, worst at element 3.

### LSB-node load off the table's 3%

Without a deliberate run the LSB node carried 20.8 fF of wiring, against the 27.9 fF that the weight table assumes besides the gate. A run from the LSB array down to its gate over a vss shield in met3 adds about 0.21 fF per um. The bars added at the LSB array's lower end then raised the load to 37 fF with the gate low in the channel, so the gate moved up to shorten the run, and the final extraction gives 28.0 fF.

Fix: the LSB-node gate sits 9.2 um above the LSB array's lowest row, which sets the length of the shielded run.

Run: `signoff extract signoff/dac_core.toml dac_core`, summing the extracted capacitors on lp and ln to every net but the LSB array's bottom plates and the bridge's plate.

### First layout fault stopped the build

The first planted slip dealt the b18 T unit to b17. That left b18 with no plate, and the script stopped on a bus line with no track ("key "lsb b18" not known in dictionary"), so the fault would have shown as a failed build, not as a failed match.

Fix: the planted slip gives the dummy on the centre of each LSB array the net a12, which keeps every net drawn, and LVS reports a12 at twice its size on both sides.

Run: `patch -p1 < tests/faults/dac_core_swapped_unit.patch`, then `make layouts`.
