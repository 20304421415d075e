# Comparator layout, preamp and strongarm from the kit's device generators, in um

units microns
snap internal
set out build/layout
file mkdir $out

proc grid {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Generated cells

# Equal parameters give one cell, so each set is generated once and then placed with getcell,
# whose origin lands on the point asked for.
array set generated {}
proc place {name device x y args} {
    global generated
    set key "$device $args"
    if {![info exists generated($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$device $name {*}$args
        set generated($key) [instance list celldef $name]
        select cell $name
        delete
    }
    box values 0 0 0 0
    getcell $generated($key) child 0 0 parent [grid $x] [grid $y]
    identify $name
    select clear
}

# The generator centres its bounding box on the origin, so a device with a gate contact on one
# side only has its channel off the origin by half the difference.
proc mos {name type x y w l side} {
    set reach [expr {$type eq "n" ? 0.44 : 0.485}]
    set top [expr {$side eq "top"}]
    set bottom [expr {$side eq "bottom"}]
    set up [expr {$w / 2.0 + ($top ? $reach : 0.13)}]
    set down [expr {$w / 2.0 + ($bottom ? $reach : 0.13)}]
    place $name sky130_fd_pr__${type}fet_01v8 $x [expr {$y - ($down - $up) / 2.0}] \
        w $w l $l nf 1 guard 0 topc $top botc $bottom
}

proc column {x l side} {
    return [expr {$x + ($side eq "left" ? -1 : 1) * ($l / 2.0 + 0.145)}]
}

proc pad {type y w side} {
    set reach [expr {$w / 2.0 + ($type eq "n" ? 0.275 : 0.32)}]
    return [expr {$side eq "top" ? $y + $reach : $y - $reach}]
}

# Wires

proc stub {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.19}] [expr {$y - 0.16}] [expr {$x + 0.19}] [expr {$y + 0.16}]
    rect metal4 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc mcon {x y} {
    rect metal1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# metal2 track through the via centres at x1 and x2
proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.16}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.16}]
}

# metal3 link through the via centres at y1 and y2
proc link {x y1 y2} {
    rect metal3 [expr {$x - 0.17}] [expr {min($y1, $y2) - 0.17}] [expr {$x + 0.17}] [expr {max($y1, $y2) + 0.17}]
}

# device terminal at (x, from) wired to the track at y
proc drop {x from y} {
    stub $x $from $y
    via1 $x $y
}

# Tap strip along its longer side, local interconnect only unless metal is asked for. Metal1
# wires may cross a bare strip.
proc tap {kind x1 y1 x2 y2 {metal 0}} {
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "p" ? "psc" : "nsc"}]
    rect $diffusion $x1 $y1 $x2 $y2
    if {$x2 - $x1 >= $y2 - $y1} {
        set middle [expr {($y1 + $y2) / 2.0}]
        rect $contact [expr {$x1 + 0.12}] [expr {$middle - 0.085}] [expr {$x2 - 0.12}] [expr {$middle + 0.085}]
        rect locali [expr {$x1 + 0.04}] [expr {$middle - 0.085}] [expr {$x2 - 0.04}] [expr {$middle + 0.085}]
        if {$metal} {
            rect metal1 [expr {$x1 + 0.14}] [expr {$middle - 0.145}] [expr {$x2 - 0.14}] [expr {$middle + 0.145}]
            rect mcon [expr {$x1 + 0.2}] [expr {$middle - 0.085}] [expr {$x2 - 0.2}] [expr {$middle + 0.085}]
        }
    } else {
        set middle [expr {($x1 + $x2) / 2.0}]
        rect $contact [expr {$middle - 0.085}] [expr {$y1 + 0.12}] [expr {$middle + 0.085}] [expr {$y2 - 0.12}]
        rect locali [expr {$middle - 0.085}] [expr {$y1 + 0.04}] [expr {$middle + 0.085}] [expr {$y2 - 0.04}]
        if {$metal} {
            rect metal1 [expr {$middle - 0.145}] [expr {$y1 + 0.14}] [expr {$middle + 0.145}] [expr {$y2 - 0.14}]
            rect mcon [expr {$middle - 0.085}] [expr {$y1 + 0.2}] [expr {$middle + 0.085}] [expr {$y2 - 0.2}]
        }
    }
}

proc pin {name layer x y} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
}

proc finish {cell} {
    global out
    select top cell
    gds write $out/$cell.gds
}

# ---------------------------------------------------------------------------------------------
# preamp
# ---------------------------------------------------------------------------------------------

cellname create preamp
load preamp

# input pair
# Each side is four 3 um fingers on one diffusion, A A B B B B A A, so both centroids sit on
# the middle and every drain contact is shared by two fingers of one side. Dummies at both ends
# have gate, source and drain on tail.
set pair_y 10.0
set pitch 0.79
set roles {dummy inp inp inn inn inn inn inp inp dummy}
for {set k 0} {$k < 10} {incr k} {
    set side [expr {[lindex $roles $k] eq "inn" ? "bottom" : "top"}]
    mos pair$k n [expr {1.0 + $pitch * $k}] $pair_y 3 0.5 $side
}
proc contact {j} { return [expr {0.605 + 0.79 * $j}] }

set tail_track 9.1
set outp_track 10.0
set outn_track 10.9
foreach j {0 1 3 5 7 9 10} { via1 [contact $j] $tail_track }
foreach j {4 6} { via1 [contact $j] $outp_track }
foreach j {2 8} { via1 [contact $j] $outn_track }
track $tail_track [contact 0] [contact 10]
track $outp_track -1.0 [contact 6]
track $outn_track [contact 2] [contact 8]

# gate strips, inp on the top contacts and inn on the bottom ones
set top_pad [pad n $pair_y 3 top]
set bottom_pad [pad n $pair_y 3 bottom]
rect metal1 [expr {1.0 + $pitch - 0.23}] [expr {$top_pad - 0.115}] [expr {1.0 + 8 * $pitch + 0.23}] [expr {$top_pad + 0.115}]
rect metal1 [expr {1.0 + 3 * $pitch - 0.23}] [expr {$bottom_pad - 0.115}] [expr {1.0 + 6 * $pitch + 0.23}] [expr {$bottom_pad + 0.115}]
foreach {finger end} {0 0 9 10} {
    set x [expr {1.0 + $pitch * $finger}]
    stub [contact $end] [expr {$pair_y + 1.4}] [expr {$top_pad + 0.115}]
    rect metal1 [contact $end] [expr {$top_pad - 0.115}] $x [expr {$top_pad + 0.115}]
    rect metal1 [expr {[contact $end] - 0.115}] [expr {$top_pad - 0.115}] [expr {[contact $end] + 0.115}] [expr {$top_pad + 0.115}]
    rect metal1 [expr {$x - 0.23}] [expr {$top_pad - 0.115}] [expr {$x + 0.23}] [expr {$top_pad + 0.115}]
}

# tail and bias
# Both have their gates on top, joined by one strip that the bias diode's drain reaches.
set tail_y 4.4
mos mtail n 4.555 $tail_y 5 1 top
mos mbias n 6.8 [expr {$tail_y + 2.0}] 1 1 top
set bias_pad [pad n $tail_y 5 top]
rect metal1 4.075 [expr {$bias_pad - 0.115}] 9.18 [expr {$bias_pad + 0.115}]
stub [column 6.8 1 left] 6.8 $bias_pad
via1 [column 4.555 1 left] 6.5
rect metal2 [expr {[column 4.555 1 left] - 0.16}] 6.34 [expr {[column 4.555 1 left] + 0.16}] $tail_track

# substrate ties
set rail_y 1.3
tap p -0.5 [expr {$rail_y - 0.145}] 9.4 [expr {$rail_y + 0.145}] 1
tap p -0.445 [expr {$rail_y - 0.145}] -0.155 12.0
tap p 9.055 [expr {$rail_y - 0.145}] 9.345 12.0
stub [column 4.555 1 right] $rail_y 1.9
stub [column 6.8 1 right] $rail_y 5.9

# loads and bias resistor
# One row at a 1 um pitch, bottoms aligned. The loads sit between shorted dummies, and the
# 200 um bias resistor is five 40 um segments in series, the last segment ending next to the
# tail. Dummies are shorted by metal1 along their length and tied to vdd.
set resistor_bottom 13.5
set head_y 14.0
set rail_top 58.4
foreach {name x length} {
    dummy0 0.6 35  rloadp 1.6 35  rloadn 2.6 35  dummy1 3.6 35
    rbias1 4.6 40  rbias2 5.6 40  rbias3 6.6 40  rbias4 7.6 40  rbias5 8.6 40  dummy2 9.6 40
} {
    place $name sky130_fd_pr__res_high_po_0p35 $x [expr {$resistor_bottom + $length / 2.0 + 2.08}] \
        l $length guard 0
    set top($name) [expr {$resistor_bottom + $length + 4.16}]
    if {[string match dummy* $name]} {
        rect metal1 [expr {$x - 0.125}] [expr {$resistor_bottom + 0.03}] [expr {$x + 0.125}] [expr {$rail_top + 0.2}]
    }
}
foreach x {1.6 2.6} { rect metal1 [expr {$x - 0.125}] [expr {$top(rloadp) - 0.2}] [expr {$x + 0.125}] [expr {$rail_top + 0.2}] }
rect metal1 4.475 [expr {$top(rbias1) - 0.2}] 4.725 [expr {$rail_top + 0.2}]
rect metal1 0.3 [expr {$rail_top - 0.2}] 9.9 [expr {$rail_top + 0.2}]
foreach {left right} {4.6 5.6 6.6 7.6} { rect metal1 [expr {$left - 0.125}] 13.6 [expr {$right + 0.125}] 13.9 }
foreach {left right} {5.6 6.6 7.6 8.6} { rect metal1 [expr {$left - 0.125}] [expr {$top(rbias1) - 0.46}] [expr {$right + 0.125}] [expr {$top(rbias1) - 0.16}] }

# outputs from the loads down to the pair
via1 1.6 $head_y
rect metal2 1.44 [expr {$outp_track - 0.16}] 1.76 [expr {$head_y + 0.16}]
via1 2.6 $head_y
rect metal2 2.44 [expr {$outn_track - 0.16}] 2.76 [expr {$head_y + 0.16}]

# bias from the last segment down to the gate strip
rect metal1 8.475 [expr {$head_y - 0.15}] 9.18 [expr {$head_y + 0.15}]
via1 9.05 $head_y
via1 9.05 $bias_pad
rect metal2 8.89 $bias_pad 9.21 $head_y

# band-limit capacitor over the tail and bias devices
# The top plate is outp and goes out on metal4 to the left; the bottom plate is outn on metal3.
place xcband sky130_fd_pr__cap_mim_m3_1 3.3 4.2 w 4 l 4
rect metal4 -1.17 4.03 1.0 4.37
via3 -1.0 4.2
link -1.0 4.2 4.9
via2 -1.0 4.9
rect metal2 -1.16 4.76 -0.84 $outp_track

# The bottom plate gives outn about 1.3 fF more to the substrate than outp has. This outp plate
# under its left half evens the two out, because unequal loads turn the latch's kickback into
# an offset of about 0.2 mV.
rect metal2 -1.16 2.0 3.0 6.0
link 2.6 6.42 12.5
via2 2.6 12.5

pin inp metal1 4.5 $top_pad
pin inn metal1 4.5 $bottom_pad
pin outp metal2 0.0 $outp_track
pin outn metal2 4.5 $outn_track
pin vdd metal1 5.0 $rail_top
pin vss metal1 4.0 [expr {$rail_y + 0.12}]
finish preamp

# ---------------------------------------------------------------------------------------------
# strongarm
# ---------------------------------------------------------------------------------------------

# Each row sends its gates to one side and its sources and drains to the other. Metal1 stubs
# run into channels of metal2 tracks, and metal3 links join a net's tracks across rows.
cellname create strongarm
load strongarm

# rows, bottom to top, with the channel tracks between them at a 0.46 um pitch
# The latch decides 0.5 mV only while outp and outn carry the same capacitance to within a few
# hundredths of a fF, so every track of theirs has a mirror image. The two cross tracks between B
# and C lie between vss shields, with the strobe track above them.
set row_a 3.0
set t_tail 4.45
set t_node 4.91
set t_vss 5.37
set t_out 5.83
set row_b 6.7
set x_shield_low 7.7
set x_outn 8.16
set x_outp 8.62
set x_shield_high 9.08
set x_strobe 9.54
set row_c 10.36
set c_out [expr {$row_c + 1.31}]
set c_node [expr {$c_out + 0.46}]
set c_vdd [expr {$c_node + 0.46}]
set h_link [expr {$c_vdd + 0.46}]
set h_strobe [expr {$h_link + 0.46}]
set h_mid [expr {$h_strobe + 0.46}]
set row_d [expr {$h_mid + 0.41}]
set l_first [expr {$row_d + 4.2}]
set l_second [expr {$l_first + 0.46}]
set row_e [expr {$row_d + 5.5}]
set e_link [expr {$row_e + 2.0}]
set bottom_rail 0.5
set top_rail [expr {$row_e + 2.7}]

# link columns
set x_outp_link -6.6
set x_node_link 3.03
set x_spine 7.4

# Row A: input pair either side of the tail, gates down, sources and drains up. Each entry is
# name, x, length, left net, gate net, right net.
foreach {name x l left gate right} {
    dummya0 -2.6 0.3 vss vss vss
    xminp -1.3 0.3 nodep inp tail
    xmtail 0 0.15 tail strobe vss
    xminn 1.3 0.3 tail inn noden
    dummya1 2.6 0.3 vss vss vss
} {
    mos $name n $x $row_a 2 $l bottom
    set gate_y [pad n $row_a 2 bottom]
    foreach side {left right} {
        set net [set $side]
        set track [dict get [dict create vss $t_vss tail $t_tail nodep $t_node noden $t_node] $net]
        drop [column $x $l $side] [expr {$row_a + 1.0}] $track
    }
    if {$gate eq "vss"} {
        set outer [column $x $l [expr {$x < 0 ? "left" : "right"}]]
        stub $outer [expr {$gate_y - 0.115}] [expr {$row_a - 0.9}]
        rect metal1 $outer [expr {$gate_y - 0.115}] [expr {$x - ($x < 0 ? -0.145 : 0.145)}] [expr {$gate_y + 0.115}]
    } elseif {$gate eq "strobe"} {
        stub $x [expr {$gate_y + 0.1}] 1.2
        via1 $x 1.2
        via2 $x 1.2
    } else {
        stub $x [expr {$gate_y + 0.1}] 1.15
        pin $gate metal1 $x 1.3
    }
}

# Row B: cross-coupled NMOS, sources and drains down, gates up to the PMOS above
foreach {name x left gate right} {
    dummyb0 -1.95 vss vss vss
    xmnp -0.65 nodep outn outp
    xmnn 0.65 outn outp noden
    dummyb1 1.95 vss vss vss
} {
    mos $name n $x $row_b 1 0.15 top
    foreach side {left right} {
        set net [set $side]
        set track [dict get [dict create vss $t_vss nodep $t_node noden $t_node outp $t_out outn $t_out] $net]
        drop [column $x 0.15 $side] [expr {$row_b - 0.5}] $track
    }
    set gate_y [pad n $row_b 1 top]
    if {$gate eq "vss"} {
        stub [column $x 0.15 [expr {$x < 0 ? "left" : "right"}]] $row_b [expr {$gate_y + 0.115}]
    } else {
        # straight up to the PMOS gate of the same side
        stub $x [expr {$gate_y - 0.1}] [expr {[pad p [expr {$row_c + 0.5}] 1 bottom] + 0.1}]
    }
}
via1 -0.65 $x_outn
via1 0.65 $x_outp
track $x_outn -0.65 [expr {-$x_outp_link}]
track $x_outp 0.65 $x_outp_link

# Row C: PMOS cross pair and resets, gates down, sources and drains up. Bottoms are aligned.
foreach {name x w left gate right} {
    dummyc0 -4.55 0.5 vdd vdd vdd
    xrstnp -3.25 0.5 vdd strobe nodep
    xrstop -1.95 0.5 vdd strobe outp
    xmpp -0.65 1 vdd outn outp
    xmpn 0.65 1 outn outp vdd
    xrston 1.95 0.5 outn strobe vdd
    xrstnn 3.25 0.5 noden strobe vdd
    dummyc1 4.55 0.5 vdd vdd vdd
} {
    set y [expr {$row_c + $w / 2.0}]
    mos $name p $x $y $w 0.15 bottom
    foreach side {left right} {
        set net [set $side]
        set column_x [column $x 0.15 $side]
        switch $net {
            vdd { drop $column_x $row_c $c_vdd }
            outp - outn { drop $column_x $row_c $c_out }
            nodep - noden {
                drop $column_x $row_c $c_node
                via2 $column_x $c_node
            }
        }
    }
    set gate_y [pad p $y $w bottom]
    if {$gate eq "vdd"} {
        stub [column $x 0.15 [expr {$x < 0 ? "left" : "right"}]] [expr {$gate_y - 0.115}] $y
    } elseif {$gate eq "strobe"} {
        drop $x [expr {$gate_y + 0.1}] $x_strobe
    }
}
foreach j {0 1} {
    set sign [expr {$j ? 1 : -1}]
    set x [expr {$sign * $x_node_link}]
    via2 $x $t_node
    link $x $t_node $c_node
    track $t_node [expr {$sign * 0.87}] $x
}
track $t_tail -1.005 1.005
track $t_vss [expr {-$x_spine}] $x_spine
track $t_out -0.43 $x_outp_link
track $t_out 0.43 [expr {-$x_outp_link}]
track $x_strobe -3.25 3.25
track $c_out -0.43 $x_outp_link
track $c_out 0.43 [expr {-$x_outp_link}]

# Rows D and E: logic PMOS gates up and NMOS gates down, so each gate pair is one straight
# metal1 line. The output drivers sit at equal distances either side of the strobe chain, which
# is centred on the axis. Each entry is name, x, PMOS width, NMOS width, left net, gate net and
# right net of the PMOS, then left and right nets of the NMOS.
foreach {name x wp wn p_left gate p_right n_left n_right} {
    xdrvp -5.8 0.42 1 vdd outp dp vss dp
    xenable -3.2 0.84 0.42 vdd en enable_b vss enable_b
    xgate_b -1.6 1.68 0.42 strobe_raw enable_b mid strobe_raw vss
    xgate_a 0 1.68 0.42 mid clk vdd strobe_raw vss
    xbuf1 1.6 1.68 0.84 vdd strobe_raw strobe_b vss strobe_b
    xbuf2 3.2 3.36 1.68 strobe strobe_b vdd strobe vss
    xdrvn 5.8 0.42 1 dn outn vdd dn vss
} {
    set y [expr {$row_d + $wp / 2.0}]
    mos ${name}_p p $x $y $wp 0.15 top
    mos ${name}_n n $x [expr {$row_e + $wn / 2.0}] $wn 0.15 bottom
    stub $x [expr {[pad p $y $wp top] - 0.1}] [expr {[pad n [expr {$row_e + $wn / 2.0}] $wn bottom] + 0.1}]
    foreach side {left right} {
        set column_x [column $x 0.15 $side]
        switch [set p_$side] {
            vdd { drop $column_x $row_d $c_vdd }
            mid { drop $column_x $row_d $h_mid }
            strobe { drop $column_x $row_d $h_strobe }
            default { drop $column_x $row_d $h_link }
        }
        if {[set n_$side] eq "vss"} {
            stub $column_x $row_e $top_rail
        } else {
            drop $column_x $row_e $e_link
        }
    }
}

# PMOS vdd columns of rows C and D that meet 0.05 um apart share one block
foreach x {-3.445 3.445} {
    rect metal1 [expr {$x - 0.16}] [expr {$c_vdd - 0.16}] [expr {$x + 0.16}] [expr {$c_vdd + 0.16}]
}

# output links from the PMOS drain below D to the NMOS drain above E
foreach {net x} {dp -5.58 enable_b -2.98 strobe_raw -1.82 strobe_b 1.82 dn 5.58} {
    via2 $x $h_link
    via2 $x $e_link
    link $x $h_link $e_link
}
via2 2.98 $h_strobe
via2 2.98 $e_link
link 2.98 $h_strobe $e_link
track $h_mid -1.38 -0.22
track $h_strobe 0 2.98
track $e_link -1.82 -0.22

# gate feeds in the channel between D and E
foreach {net from to level} [list \
    outp -6.6 -5.8 $l_first \
    enable_b -2.98 -1.6 $l_first \
    strobe_raw -1.82 1.6 $l_second \
    strobe_b 1.82 3.2 $l_first \
    outn 6.6 5.8 $l_first \
] {
    via2 $from $level
    via1 $to $level
    track $level $from $to
}

# outp and outn links, each on its own side
foreach sign {-1 1} {
    set x [expr {$sign * -$x_outp_link}]
    foreach level [list $t_out [expr {$sign < 0 ? $x_outp : $x_outn}] $c_out] { via2 $x $level }
    link $x $t_out $l_first
}

# strobe link on the axis, from the tail gate up to the buffer output
via2 0 $x_strobe
via2 0 $h_strobe
link 0 1.2 $h_strobe

# wells and substrate ties
# The NMOS rows get a metal rail below A and above E and a bare strip between A and B. Two
# metal1 spines at the sides join them, because ties that only meet through the substrate
# count as open.
rect nwell -7.0 [expr {$row_c - 0.59}] 7.0 [expr {$row_d + 4.0}]
tap n -6.8 [expr {$c_vdd - 0.145}] 6.8 [expr {$c_vdd + 0.145}]
track $c_vdd -6.75 6.75
foreach x {-6.75 6.75} {
    mcon $x $c_vdd
    via1 $x $c_vdd
}
tap p -7.55 [expr {$bottom_rail - 0.145}] 7.55 [expr {$bottom_rail + 0.145}] 1
tap p -7.55 [expr {$top_rail - 0.145}] 7.55 [expr {$top_rail + 0.145}] 1
tap p -7.55 4.955 7.55 5.245
track $x_shield_low [expr {-$x_spine}] $x_spine
track $x_shield_high [expr {-$x_spine}] $x_spine
foreach x [list [expr {-$x_spine}] $x_spine] {
    via1 $x $x_shield_low
    via1 $x $x_shield_high
    rect metal1 [expr {$x - 0.15}] [expr {$bottom_rail - 0.145}] [expr {$x + 0.15}] [expr {$top_rail + 0.145}]
    via1 $x $t_vss
    mcon $x 5.1
}

pin clk metal1 0 [expr {$l_first - 0.3}]
pin en metal1 -3.2 [expr {$l_first - 0.3}]
pin dp metal3 -5.58 [expr {$l_first - 1.0}]
pin dn metal3 5.58 [expr {$l_first - 1.0}]
pin vdd metal2 5.3 $c_vdd
pin vss metal1 0 [expr {$bottom_rail + 0.12}]
finish strongarm

quit -noprompt
