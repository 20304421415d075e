# chusplit DAC core: both sides' capacitor arrays with their switches, drawn from the kit's generators

drc off
snap internal
file mkdir build/layout

# um to Magic's internal units of 5 nm
proc i {um} { return [expr {round($um * 200.0)}] }
proc microns {values} { lmap value $values { expr {$value / 200.0} } }

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# A via and its metal pads. Each pad reaches 0.085 um past the cut in one direction, along y
# for the lower metal of via1 and x for its upper metal, the other way round for via2, and
# swapped when turned.
proc via {type x y {turned 0}} {
    lassign [dict get {via1 {0.13 metal1 0.13 0.16 metal2 0.16 0.13} via2 {0.14 metal2 0.185 0.14 metal3 0.165 0.185}
                       via3 {0.16 metal3 0.16 0.19 metal4 0.165 0.165}} $type] half lower lx ly upper ux uy
    if {$turned} { lassign [list $ly $lx $uy $ux] lx ly ux uy }
    rect $lower [expr {$x - $lx}] [expr {$y - $ly}] [expr {$x + $lx}] [expr {$y + $ly}]
    rect $upper [expr {$x - $ux}] [expr {$y - $uy}] [expr {$x + $ux}] [expr {$y + $uy}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc place {cell x y args} {
    box values [i $x] [i $y] [i $x] [i $y]
    getcell $cell child 0 0 {*}$args
}

# labels, placed in the top cell for both sides
set labels {}
proc tag {name layer x y {other ""}} {
    global labels
    lappend labels [list $name $other $layer $x $y]
}

# MOS devices
#
# Every device keeps the generator's guard ring. With "up" the gate contact is on top and
# the ring's metal1 on the bottom side, otherwise both are turned over. The wiring reads its
# geometry back from the generated cell: diffusion, ring contacts, gate contacts and stripes.
proc device {model w l nf up} {
    global devices
    set key [list $model $w $l $nf $up]
    if {[info exists devices($key)]} { return $devices($key) }
    set pars [list w $w l $l nf $nf {*}[expr {$up ? {topc 1 botc 0 viagb 100} : {topc 0 botc 1 viagt 100}}]]
    set cell [magic::gencell_makecell sky130::$model {*}$pars]
    set p [string match *pfet* $model]
    load $cell
    select top cell
    set found [dict create cell $cell nf $nf up $up bbox [microns [box values]]]
    foreach {name type} [list diff [expr {$p ? "pdiff" : "ndiff"}] ring [expr {$p ? "nsc" : "psc"}] gate pc] {
        select clear
        select area $type
        dict set found $name [microns [select bbox]]
    }
    select clear
    lassign [dict get $found diff] x1 y1 x2 y2
    set pitch [expr {($x2 - $x1 - 0.29) / $nf}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} { lappend stripes [expr {$x1 + 0.145 + $k * $pitch}] }
    dict set found stripes $stripes
    lassign [dict get $found ring] x1 y1 x2 y2
    dict set found side [expr {$up ? $y1 + 0.085 : $y2 - 0.085}]
    set devices($key) $found
    return $found
}

proc get {dev name index} { lindex [dict get $dev $name] $index }
proc stripe {dev k} { lindex [dict get $dev stripes] $k }

# bbox edges relative to stripe 1, the drain of every switch
proc reach {dev} {
    list [expr {[get $dev bbox 0] - [stripe $dev 1]}] [expr {[get $dev bbox 2] - [stripe $dev 1]}]
}

# distance from the ring's metal side to the far edge of the device
proc depth {dev} {
    expr {[dict get $dev up] ? [get $dev bbox 3] - [dict get $dev side] : [dict get $dev side] - [get $dev bbox 1]}
}

# Place a device with stripe "anchor" at x and its ring's metal side at y, and return its
# geometry as placed.
proc put {dev anchor x y} {
    set dx [expr {$x - [stripe $dev $anchor]}]
    set dy [expr {$y - [dict get $dev side]}]
    place [dict get $dev cell] $dx $dy
    foreach name {bbox diff ring gate} {
        lassign [dict get $dev $name] x1 y1 x2 y2
        dict set dev $name [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
    }
    dict set dev stripes [lmap s [dict get $dev stripes] { expr {$s + $dx} }]
    dict set dev side $y
    return $dev
}

# The ring's metal side is widened to the vias' pads, so that no notch is left beside them.
proc ring_vias {dev} {
    set y [dict get $dev side]
    rect metal1 [expr {[get $dev ring 0] + 0.11}] [expr {$y - 0.16}] [expr {[get $dev ring 2] - 0.11}] [expr {$y + 0.16}]
    for {set x [expr {[get $dev ring 0] + 0.35}]} {$x < [get $dev ring 2] - 0.3} {set x [expr {$x + 0.6}]} {
        via via1 $x $y
    }
}

# source stripe joined to the ring, for a source on the body's net
proc source_to_ring {dev} {
    set x [stripe $dev 0]
    set edge [expr {[dict get $dev up] ? [get $dev diff 1] : [get $dev diff 3]}]
    rect metal1 [expr {$x - 0.115}] $edge [expr {$x + 0.115}] [dict get $dev side]
}

proc drain_stack {dev y} {
    for {set k 1} {$k < [llength [dict get $dev stripes]]} {incr k 2} { via via1 [stripe $dev $k] $y }
    if {[dict get $dev nf] > 2} { rect metal2 [stripe $dev 1] [expr {$y - 0.14}] [stripe $dev 3] [expr {$y + 0.14}] }
    via via2 [stripe $dev 1] $y
}

proc source_vias {dev y} {
    for {set k 0} {$k < [llength [dict get $dev stripes]]} {incr k 2} { via via1 [stripe $dev $k] $y }
}

# shared gate of a driver pair
proc gate_wire {pfet nfet} {
    rect metal1 [expr {min([get $pfet gate 0], [get $nfet gate 0]) - 0.06}] [get $nfet gate 1] \
        [expr {max([get $pfet gate 2], [get $nfet gate 2]) + 0.06}] [get $pfet gate 3]
}

# A lone gate pad is under metal1's minimum area (m1.6) and is grown away from the gap.
proc gate_pad {dev} {
    lassign [dict get $dev gate] x1 y1 x2 y2
    if {[dict get $dev up]} { set y2 [expr {$y2 + 0.2}] } else { set y1 [expr {$y1 - 0.2}] }
    rect metal1 [expr {$x1 - 0.06}] [expr {$y1 - 0.03}] [expr {$x2 + 0.06}] [expr {$y2 + 0.03}]
}

proc centre {dev name axis} {
    expr {([get $dev $name $axis] + [get $dev $name [expr {$axis + 2}]]) / 2.0}
}

# Unit capacitors
#
# The generator draws the capm (c0) at x -1.73 to 0.27 around the cell origin with its met4
# pad over it, and the met3 plate (c1) brought up to a met4 strip at x 1.43 to 1.91. With
# columns 5.1 um apart no met3 comes within 1.34 um of another unit's capm (capm.11).
set H [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.0 l 2.0]
set T [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 2.0 l 3.075]
set pitch_x 5.1
set pitch_y 3.6
set plate_via 1.04

# Rows -1 to 11 hold the MSB array and its lower dummy row, 12 the shared dummy row, 13 to
# 20 the LSB array and 21 its upper dummy row. The MSB array has 1.5 um more room at both
# ends, where the bars that join its straps run: a bar in a normal gap adds 0.13 fF to the
# end units, one in the wider gap 0.06 fF.
set end_gap 1.5
proc row_y {r} {
    global pitch_y end_gap
    expr {$r < 0 ? $r * $pitch_y - $end_gap : ($r > 11 ? $r * $pitch_y + $end_gap : $r * $pitch_y)}
}

# Magic counts every metal within 8 um, and a unit beside top-node met3 picks up about
# 0.12 fF (1.3%) more parasitic to top. The MSB array's columns therefore stand 3 um further
# from the bridge column, whose met3 is on top.
set bridge_gap 3.0
proc column_x {c {array msb}} {
    global pitch_x bridge_gap
    set x [expr {$c * $pitch_x}]
    if {$array eq "msb" && $c != 0} { set x [expr {$x + ($c > 0 ? $bridge_gap : -$bridge_gap)}] }
    return $x
}

# Bottom-plate tracks keep 0.5 um clear of the plate strap over each column's pads.
set strap {-1.135 -0.335}
set tracks {0.2 0.62 1.04 1.46 1.88 2.3 -2.3 -1.88}

# Common centroid
#
# Each left-half column is filled with slot pairs, a unit at (c, r) and its twin at
# (-c, last - r), so every element's centroid is the array's centre. An element's halves a
# and b alternate, and a half with an odd count leaves one unit, which pairs with the other
# half's. The units next to the bars at the array's ends take about 0.13 fF more parasitic,
# so each half gets a share of those end slots in proportion to its size. The halves a and
# b are weighed apart (a decision moves one half from mid), so the shares are per half.
proc pairs {element units} {
    set out {}
    for {set k 0} {$k < $units / 2} {incr k} { lappend out [list a$element a$element] [list b$element b$element] }
    if {$units % 2} { lappend out [list a$element b$element] }
    return $out
}

# A unit is {x y size array plate bottom column}, and one with plate equal to bottom is a
# shorted dummy.
proc deal {columns halves rows y0 array plate} {
    global units pitch_y
    set queue [dict create spare {{vss vss}}]
    foreach {element count} $halves { dict set queue $element [pairs $element $count] }
    foreach {c shares} $columns {
        set r 0
        foreach {element n} $shares {
            foreach pair [lrange [dict get $queue $element] 0 [expr {$n - 1}]] {
                lassign $pair first second
                set on [expr {$element eq "spare" ? "vss" : $plate}]
                lappend units [list [column_x $c $array] [expr {$y0 + $r * $pitch_y}] H $array $on $first $c]
                lappend units [list [column_x [expr {-$c}] $array] [expr {$y0 + ($rows - 1 - $r) * $pitch_y}] H $array $on $second [expr {-$c}]]
                incr r
            }
            dict set queue $element [lrange [dict get $queue $element] $n end]
        }
    }
}
set units {}

# MSB-node array of 12 columns by 12 rows beside the bridge column. The slot pair left over
# holds vss dummies in two corners.
deal {-6 {0 11 spare 1} -5 {0 12} -4 {0 5 1 7} -3 {1 9 2 3} -2 {2 7 13 1 7 1 3 3} -1 {3 3 4 4 6 2 5 3}} \
    {0 28 1 16 2 10 3 6 4 4 5 3 6 2 7 1 13 1} 12 0 msb top

# The bridge column holds the bridge's T unit on the array's centre row with its H units
# around it, dummies shorted to top below, where the bridge's met3 line runs down to the top
# bar, and dummies shorted to lsb above, where the lsb strap leaves the array.
foreach y {0 3.6 7.2} { lappend units [list 0 $y H msb top top 0] }
foreach y {10.8 14.4 25.2 28.8 32.4} { lappend units [list 0 $y H msb lsb top 0] }
lappend units {0 19.8 T msb lsb top 0}
foreach y {36.0 39.6} { lappend units [list 0 $y H msb lsb lsb 0] }

# LSB-node array of 12 columns by 8 rows, and a centre column with both T units, two slot
# pairs and a dummy on the centre
set lsb_y [row_y 13]
deal {-6 {14 8} -5 {14 4 9 4} -4 {8 8} -3 {15 8} -2 {16 6 11 2} -1 {8 2 10 3 17 3} 0 {9 1 12 1}} \
    {8 10 9 5 10 3 11 2 12 1 14 12 15 8 16 6 17 3} 8 $lsb_y lsb lsb
lappend units [list 0 [expr {$lsb_y + 7.74}] T lsb lsb a18 0]
lappend units [list 0 [expr {$lsb_y + 17.46}] T lsb lsb b18 0]
lappend units [list 0 [expr {$lsb_y + 12.6}] H lsb lsb lsb 0]

# Dummy ring around both arrays, with one row shared between them. The right column stands
# 1.5 um further out to leave room for a guard strap, because every unit takes about
# 0.09 fF of its parasitic from the strap of the column to its right.
set ring_shift 1.5
set ring_x [expr {[column_x 7] + $ring_shift}]
set ring {}
for {set r -1} {$r <= 21} {incr r} { lappend ring [list [column_x -7] $r] [list $ring_x $r] }
for {set c -6} {$c <= 6} {incr c} {
    foreach r {-1 12} { lappend ring [list [column_x $c] $r] }
    lappend ring [list [column_x $c lsb] 21]
}
foreach slot $ring {
    lassign $slot x r
    set net [expr {$x == 0 && $r == 12 ? "lsb" : "vss"}]
    lappend units [list $x [row_y $r] H ring $net $net {}]
}

# Switch columns
#
# Each bottom-plate net has a column of switches below (MSB node) or above (LSB node) its
# array: the driver's pfet over its nfet, gates facing, and on a sampling element the input
# nfet and pfet below them. Stripe 1 of every device is the drain, under the net's met3 drop.
set msb_nets {a0 b0 a1 b1 a2 b2 a3 b3 a4 b4 a5 b5 a6 b6 a7 b7 a13 b13}
set lsb_nets {a8 b8 a9 b9 a10 b10 a11 b11 a12 b12 a14 b14 a15 b15 a16 b16 a17 b17 a18 b18}
set strength {0 4 1 2 2 2 3 1 4 1 5 1 6 1 7 1 13 1 8 2 14 2 9 1 10 1 11 1 12 1 15 1 16 1 17 1 18 1}
set driver_w {1 {0.42 1} 2 {0.84 2} 4 {1.68 4}}

# input gates: nfet w, pfet w and fingers (the generator takes w per finger)
set input_w {0 {8.0 25.6 4} 1 {4.6 14.6 2} 2 {2.9 9.2 2} 3 {1.7 5.5 1} 4 {1.15 3.7 1}}

proc column {net} {
    global strength driver_w input_w
    set element [string range $net 1 end]
    lassign [dict get $driver_w [dict get $strength $element]] wn wp
    set devs [list [device sky130_fd_pr__pfet_01v8_lvt $wp 0.35 1 0] [device sky130_fd_pr__nfet_01v8 $wn 0.15 1 1]]
    if {[dict exists $input_w $element]} {
        lassign [dict get $input_w $element] wn wp nf
        lappend devs [device sky130_fd_pr__nfet_01v8_lvt $wn 0.15 1 0] [device sky130_fd_pr__pfet_01v8_lvt [expr {$wp / $nf}] 0.35 $nf 1]
    }
    return $devs
}

# drop x of each column, left to right with 1 um between devices
proc spread {nets start} {
    set x $start
    set drops {}
    foreach net $nets {
        set left 0
        set right 0
        foreach dev [column $net] {
            lassign [reach $dev] l r
            set left [expr {min($left, $l)}]
            set right [expr {max($right, $r)}]
        }
        lappend drops [expr {$x - $left}]
        set x [expr {$x - $left + $right + 1.0}]
    }
    return $drops
}

set msb_drops [spread $msb_nets -32.3]
set lsb_drops [spread $lsb_nets -31.6]
set bus {}
foreach net $msb_nets drop $msb_drops k [lsearch -all $msb_nets *] {
    dict set bus msb $net [list [expr {[row_y -1] - 2.6 - 0.6 * $k}] $drop]
}
foreach net $lsb_nets drop $lsb_drops k [lsearch -all $lsb_nets *] {
    dict set bus lsb $net [list [expr {[row_y 21] + 2.6 + 0.6 * $k}] $drop]
}
dict set bus msb vss [list [row_y -1] {}]

# channel between the sides
set x_route [expr {$ring_x + 3.0}]
set x_tp [expr {$x_route + 0.7}]
set x_vcmt [expr {$x_route + 2.8}]
set x_gate [expr {$x_route + 3.8}]
set x_vref [expr {$x_route + 4.8}]
set axis [expr {$x_route + 5.8}]
set y_lsb_gate [expr {$lsb_y + 9.2}]
device sky130_fd_pr__nfet_01v8 4 0.15 1 1

# One side, drawn once
load dac_core_side

# capacitors and their plate vias
set taps {}
foreach unit $units {
    lassign $unit x y size array plate bottom c
    place [expr {$size eq "T" ? $T : $H}] $x $y
    if {$plate eq $bottom} {
        rect metal4 [expr {$x - 0.5}] [expr {$y - 0.3}] [expr {$x + 1.6}] [expr {$y + 0.3}]
    }
    if {$bottom in {top lsb}} continue
    via via2 [expr {$x + $plate_via}] $y
    if {$array ne "ring"} { dict lappend taps [list $array $c] $bottom $y }
}

# Each bottom plate has a met2 jog from its via to its net's met1 track under the column,
# and the track runs on to the net's bus line beyond the ring.
set ends {}
dict for {key list} $taps {
    lassign $key array c
    set nets {}
    foreach {net y} $list { if {$net ni $nets} { lappend nets $net } }
    foreach net $nets track [lrange $tracks 0 [expr {[llength $nets] - 1}]] {
        set x [expr {[column_x $c $array] + $track}]
        set ys {}
        foreach {name y} $list {
            if {$name ne $net} continue
            lappend ys $y
            rect metal2 [expr {[column_x $c $array] + $plate_via}] [expr {$y - 0.14}] $x [expr {$y + 0.14}]
            via via1 $x $y
        }
        set end [lindex [dict get $bus $array $net] 0]
        set far [expr {$array eq "msb" ? [tcl::mathfunc::max {*}$ys] : [tcl::mathfunc::min {*}$ys]}]
        rect metal1 [expr {$x - 0.1}] $far [expr {$x + 0.1}] $end
        via via1 $x $end
        dict lappend ends [list $array $net] $x
    }
}

# bus lines
foreach array {msb lsb} {
    dict for {net line} [dict get $bus $array] {
        lassign $line y drop
        if {$net eq "vss"} continue
        set xs [concat [dict get $ends [list $array $net]] $drop]
        rect metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}] [expr {$y - 0.14}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.14}]
        via via2 $drop $y
        tag p$net metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.1}] $y n$net
    }
}

# ring lines under the dummies
set ring_left [expr {[column_x -7] + $plate_via}]
set ring_right [expr {$ring_x + $plate_via}]
foreach r {-1 12 21} {
    set y [row_y $r]
    rect metal2 [expr {$ring_left - 0.14}] [expr {$y - 0.14}] [expr {$ring_right + 0.14}] [expr {$y + 0.14}]
}

# Plate straps in met4 run over each column's pads, joined by a thin bar in the gap at each
# end of either array, so that the end rows of every column see the same metal. Tracks
# leave the MSB array downwards and the LSB array upwards, and so cross one bar each. The
# bridge column's lsb strap runs up through the shared dummy row into the LSB array, and the
# top bar above the MSB array stops short of it. A guard strap right of the last column
# gives that column the neighbour strap that every other column has.
set bar_low [expr {([row_y -1] + [row_y 0]) / 2 - 0.15}]
set bar_high [expr {([row_y 11] + [row_y 12]) / 2 - 0.15}]
set bar_lsb_low [expr {([row_y 12] + [row_y 13]) / 2 - 0.15}]
set bar_lsb_high [expr {([row_y 20] + [row_y 21]) / 2 - 0.15}]
set strap_width [expr {[lindex $strap 1] - [lindex $strap 0]}]
foreach array {msb lsb} {
    set guard [expr {[column_x 7 $array] + [lindex $strap 0]}]
    set left [expr {[column_x -6 $array] + [lindex $strap 0]}]
    if {$array eq "msb"} {
        rect metal4 $left $bar_low [expr {$x_route + 0.4}] [expr {$bar_low + 0.3}]
        rect metal4 $left $bar_high -2.2 [expr {$bar_high + 0.3}]
        rect metal4 2.2 $bar_high [expr {$guard + $strap_width}] [expr {$bar_high + 0.3}]
        set span [list $bar_low [expr {$bar_high + 0.3}]]
    } else {
        rect metal4 $left $bar_lsb_low [expr {$guard + $strap_width}] [expr {$bar_lsb_low + 0.3}]
        rect metal4 $left $bar_lsb_high [expr {$x_route + 0.4}] [expr {$bar_lsb_high + 0.3}]
        set span [list $bar_lsb_low [expr {$bar_lsb_high + 0.3}]]
    }
    for {set c -6} {$c <= 7} {incr c} {
        if {$c == 0} continue
        lassign $span low high
        # a vss dummy at a column's end keeps the strap off its pad
        foreach unit $units {
            lassign $unit x y size where plate
            if {$where ne $array || $plate ne "vss" || $x != [column_x $c $array]} continue
            if {$y < ($low + $high) / 2} { set low [expr {$y + $pitch_y - 0.805}] } else { set high [expr {$y - $pitch_y + 0.805}] }
        }
        set x [expr {[column_x $c $array] + [lindex $strap 0]}]
        rect metal4 $x $low [expr {$x + $strap_width}] $high
    }
}
rect metal4 [lindex $strap 0] 10.8 [lindex $strap 1] [expr {$bar_lsb_high + 0.3}]

# bridge plates to the top bar, over their strips
rect metal4 1.43 $bar_low 1.91 32.4

# MSB switches
set msb_columns {}
foreach net $msb_nets drop $msb_drops { lappend msb_columns $net $drop [column $net] }

set y_vref [expr {[row_y -1] - 2.6 - 0.6 * [llength $msb_nets] - 0.7}]
set stack 0
foreach {net drop devs} $msb_columns {
    set stack [expr {max($stack, [depth [lindex $devs 0]] + 0.6 + [depth [lindex $devs 1]])}]
}
set y_vss [expr {$y_vref - $stack}]
set y_vss_input [expr {$y_vss - 1.0}]
set low 0
set high 0
foreach {net drop devs} $msb_columns {
    if {[llength $devs] < 4} continue
    set low [expr {max($low, [depth [lindex $devs 2]])}]
    set high [expr {max($high, [depth [lindex $devs 3]])}]
}
set y_on [expr {$y_vss_input - $low - 0.45}]
set y_off [expr {$y_on - 0.7}]
set y_wellp [expr {$y_off - 0.45 - $high}]

set wells {}
set input_wells {}
set first_input {}
foreach {net drop devs} $msb_columns {
    set element [string range $net 1 end]
    set pfet [put [lindex $devs 0] 1 $drop $y_vref]
    set nfet [put [lindex $devs 1] 1 $drop $y_vss]
    foreach dev [list $pfet $nfet] {
        ring_vias $dev
        source_to_ring $dev
        drain_stack $dev [centre $dev diff 1]
    }
    lappend wells [dict get $pfet bbox]
    if {$element <= 4} {
        gate_pad $pfet
        gate_pad $nfet
        tag gp_p$net metal1 [centre $pfet gate 0] [centre $pfet gate 1] gp_n$net
        tag gn_p$net metal1 [centre $nfet gate 0] [centre $nfet gate 1] gn_n$net
    } else {
        gate_wire $pfet $nfet
        tag g_p$net metal1 [centre $nfet gate 0] [centre $nfet gate 1] g_n$net
    }
    set bottom [centre $nfet diff 1]
    if {[llength $devs] == 4} {
        set nin [put [lindex $devs 2] 1 $drop $y_vss_input]
        set pin [put [lindex $devs 3] 1 $drop $y_wellp]
        if {$first_input eq ""} { set first_input [list $nin $pin] }
        ring_vias $nin
        ring_vias $pin
        set y_a [expr {[get $nin diff 3] - 0.16}]
        set y_b [expr {[get $pin diff 1] + 0.16}]
        source_vias $nin $y_a
        source_vias $pin $y_b
        drain_stack $nin [expr {[get $nin diff 1] + 0.16}]
        drain_stack $pin [expr {[get $pin diff 3] - 0.16}]
        rect metal1 [expr {[centre $nin gate 0] - 0.145}] $y_on [expr {[centre $nin gate 0] + 0.145}] [get $nin gate 3]
        rect metal1 {*}[dict get $pin gate]
        rect metal1 [expr {[get $pin gate 0] - 0.06}] [get $pin gate 1] [expr {[get $pin gate 0] + 0.23}] $y_off
        lappend input_wells [dict get $pin bbox]
        set bottom [expr {[get $pin diff 3] - 0.16}]
        set last_input [list $nin $pin]
    }
    rect metal3 [expr {$drop - 0.15}] $bottom [expr {$drop + 0.15}] [lindex [dict get $bus msb $net] 0]
}

# MSB rails, with vref over the driver pfets' rings, vss over both nfet rows, vin across the
# input devices' sources and the input pfets' well rail below them
lassign $first_input nin pin
set x_in [expr {[get $nin bbox 0] - 0.8}]
set x_in_end [get [lindex $last_input 1] bbox 2]
set y_a [expr {[get $nin diff 3] - 0.16}]
set y_b [expr {[get $pin diff 1] + 0.16}]
rect metal2 [expr {[lindex $msb_drops 0] - 2.0}] [expr {$y_vref - 0.2}] $axis [expr {$y_vref + 0.2}]
rect metal2 [expr {$ring_left - 0.14}] [expr {$y_vss_input - 0.2}] $axis [expr {$y_vss + 0.2}]
rect metal2 $x_in [expr {$y_a - 0.13}] $x_in_end [expr {$y_a + 0.13}]
rect metal2 $x_in [expr {$y_b - 0.13}] $x_in_end [expr {$y_b + 0.13}]
rect metal2 [expr {$x_in - 0.13}] [expr {$y_b - 0.13}] [expr {$x_in + 0.13}] [expr {$y_a + 0.13}]
rect metal2 [expr {$x_in + 0.4}] [expr {$y_wellp - 0.2}] $x_in_end [expr {$y_wellp + 0.2}]
rect metal1 [expr {[get $nin gate 0] - 0.2}] [expr {$y_on - 0.15}] $axis [expr {$y_on + 0.15}]
rect metal1 [expr {[get $pin gate 0] - 0.2}] [expr {$y_off - 0.15}] $axis [expr {$y_off + 0.15}]
tag vinp metal2 [expr {$x_in + 0.1}] $y_a vinn
tag wellp metal2 [expr {$x_in + 0.6}] $y_wellp welln
tag in_on metal1 [expr {$axis - 1.0}] $y_on
tag in_off metal1 [expr {$axis - 1.0}] $y_off
tag vss metal2 [expr {$axis - 1.0}] $y_vss

# n-wells of the driver pfets (vref) and the input pfets (wellp)
foreach group [list $wells $input_wells] {
    set x1 [tcl::mathfunc::min {*}[lmap b $group {lindex $b 0}]]
    set y1 [tcl::mathfunc::min {*}[lmap b $group {lindex $b 1}]]
    set x2 [tcl::mathfunc::max {*}[lmap b $group {lindex $b 2}]]
    set y2 [tcl::mathfunc::max {*}[lmap b $group {lindex $b 3}]]
    rect nwell $x1 $y1 $x2 $y2
}

# LSB switches
set lsb_columns {}
foreach net $lsb_nets drop $lsb_drops { lappend lsb_columns $net $drop [column $net] }
set y_vss_lsb [expr {[row_y 21] + 2.6 + 0.6 * [llength $lsb_nets] + 0.8}]
set stack 0
foreach {net drop devs} $lsb_columns {
    set stack [expr {max($stack, [depth [lindex $devs 0]] + 0.6 + [depth [lindex $devs 1]])}]
}
set y_vref_lsb [expr {$y_vss_lsb + $stack}]
set wells {}
foreach {net drop devs} $lsb_columns {
    set pfet [put [lindex $devs 0] 1 $drop $y_vref_lsb]
    set nfet [put [lindex $devs 1] 1 $drop $y_vss_lsb]
    foreach dev [list $pfet $nfet] {
        ring_vias $dev
        source_to_ring $dev
        drain_stack $dev [centre $dev diff 1]
    }
    gate_wire $pfet $nfet
    tag g_p$net metal1 [centre $nfet gate 0] [centre $nfet gate 1] g_n$net
    lappend wells [dict get $pfet bbox]
    rect metal3 [expr {$drop - 0.15}] [lindex [dict get $bus lsb $net] 0] [expr {$drop + 0.15}] [centre $pfet diff 1]
}
set x1 [tcl::mathfunc::min {*}[lmap b $wells {lindex $b 0}]]
set y1 [tcl::mathfunc::min {*}[lmap b $wells {lindex $b 1}]]
set x2 [tcl::mathfunc::max {*}[lmap b $wells {lindex $b 2}]]
set y2 [tcl::mathfunc::max {*}[lmap b $wells {lindex $b 3}]]
rect nwell $x1 $y1 $x2 $y2
rect metal2 [expr {[lindex $lsb_drops 0] - 2.0}] [expr {$y_vref_lsb - 0.2}] $axis [expr {$y_vref_lsb + 0.2}]
rect metal2 [expr {$ring_left - 0.14}] [expr {$y_vss_lsb - 0.2}] $axis [expr {$y_vss_lsb + 0.2}]

# outer ring line, joining both switch rows' vss
rect metal2 [expr {$ring_left - 0.14}] [expr {$y_vss_input - 0.2}] [expr {$ring_left + 0.14}] [expr {$y_vss_lsb + 0.2}]

# Top-plate and LSB-node gates in the channel, drain (stripe 0) under the plate's met4.
# Their sources and gates run to the axis, where the other side's join them.
set gates {}
foreach {name y_ring y_bar} [list tp -12.0 [expr {$bar_low + 0.3}] lp $y_lsb_gate $bar_lsb_high] {
    set w [expr {$name eq "tp" ? 4 : 0.42}]
    set dev [put [device sky130_fd_pr__nfet_01v8 $w 0.15 1 1] 0 $x_tp $y_ring]
    set y_drain [centre $dev diff 1]
    set y_source [expr {$w > 1 ? $y_drain + 0.8 : $y_drain}]
    via via1 $x_tp $y_drain 1
    rect metal2 [expr {$x_route - 0.2}] [expr {$y_drain - 0.14}] [expr {$x_tp + 0.13}] [expr {$y_drain + 0.14}]
    via via2 $x_route $y_drain
    via via3 $x_route $y_drain
    rect metal3 [expr {$x_route - 0.25}] [expr {$y_drain - 0.25}] [expr {$x_route + 0.25}] [expr {$y_drain + 0.25}]
    rect metal4 [expr {$x_route - 0.4}] [expr {$y_bar > $y_drain ? $y_drain - 0.4 : $y_drain + 0.4}] [expr {$x_route + 0.4}] $y_bar
    via via1 [stripe $dev 1] $y_source
    rect metal2 [stripe $dev 1] [expr {$y_source - 0.14}] $axis [expr {$y_source + 0.14}]
    via via2 $x_vcmt $y_source
    set y_gate [expr {[get $dev gate 3] + 0.1}]
    rect metal1 [expr {[get $dev gate 0] - 0.06}] [get $dev gate 1] [expr {[get $dev gate 2] + 0.06}] [expr {$y_gate + 0.13}]
    via via1 [centre $dev gate 0] $y_gate 1
    rect metal2 [centre $dev gate 0] [expr {$y_gate - 0.14}] $axis [expr {$y_gate + 0.14}]
    via via2 $x_gate $y_gate
    ring_vias $dev
    rect metal2 [expr {$ring_right - 0.14}] [expr {$y_ring - 0.2}] [get $dev ring 2] [expr {$y_ring + 0.2}]
    lappend gates $y_ring $y_source $y_gate $y_drain
}
lassign $gates ring_tp source_tp gate_tp drain_tp ring_lp source_lp gate_lp drain_lp
tag tp metal4 $x_route [expr {$drain_tp + 2.0}] tn
tag lp metal4 $x_route [expr {$drain_lp + 2.0}] ln
rect metal2 [expr {$ring_right - 0.14}] $ring_tp [expr {$ring_right + 0.14}] [row_y 21]
rect metal3 [expr {$x_vcmt - 0.2}] [expr {$source_tp - 0.14}] [expr {$x_vcmt + 0.2}] [expr {$source_lp + 0.14}]
rect metal3 [expr {$x_gate - 0.2}] [expr {$gate_tp - 0.14}] [expr {$x_gate + 0.2}] [expr {$gate_lp + 0.14}]
rect metal3 [expr {$x_vref - 0.2}] [expr {$y_vref - 0.2}] [expr {$x_vref + 0.2}] [expr {$y_vref_lsb + 0.2}]
via via2 $x_vref $y_vref
via via2 $x_vref $y_vref_lsb
tag vcmt metal3 $x_vcmt 10.0
tag top_gate metal3 $x_gate 10.0
tag vref metal3 $x_vref 10.0

# The LSB-node run goes from the LSB array's bar down to its gate over a vss shield in met3.
# The shield keeps the run off the substrate and the spines, and the run's length sets the
# node's load, which the weight table takes as 3% of the LSB array.
set shield_y [expr {$drain_lp + 1.0}]
rect metal3 [expr {$x_route - 0.7}] $shield_y [expr {$x_route + 0.7}] [expr {$bar_lsb_high - 0.4}]
set y_tie [expr {$y_lsb_gate + $pitch_y}]
rect metal2 [expr {$ring_right - 0.14}] [expr {$y_tie - 0.14}] [expr {$x_route - 0.2}] [expr {$y_tie + 0.14}]
via via2 [expr {$x_route - 0.4}] $y_tie

# Top cell with the P side and the N side mirrored about the axis
load dac_core
place dac_core_side 0 0
place dac_core_side [expr {2 * $axis}] 0 h

# Magic writes a label only onto paint of its own cell. Each label gets a small patch of
# its metal inside the shape that it names.
proc pin {name layer x y} {
    set half [expr {$layer in {metal3 metal4} ? 0.15 : 0.07}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}
foreach entry $labels {
    lassign $entry name other layer x y
    pin $name $layer $x $y
    if {$other ne ""} { pin $other $layer [expr {2 * $axis - $x}] $y }
}
gds write build/layout/dac_core.gds
quit -noprompt
