# Routed logic: antennas, cell area, parasitics and the netlist for timing and power

proc fail {message} {
  puts stderr "extract.tcl: $message"
  exit 1
}

foreach name {FLOW_ODB FLOW_OUT FLOW_RCX_MAX FLOW_RCX_MIN FLOW_RCX_NOM} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set out $::env(FLOW_OUT)

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Antennas
set antenna_nets [check_antennas -report_file $out/antenna.rpt]
if {![string is integer -strict $antenna_nets]} {
  fail "check_antennas returned '$antenna_nets'"
}

# Cell area without fillers, and the masters that carry no signal
set area 0
set physical {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set signal 0
  foreach mterm [$master getMTerms] {
    if {[$mterm getSigType] eq "SIGNAL"} {
      set signal 1
    }
  }
  if {!$signal} {
    lappend physical [$master getName]
  }
  if {[$master getType] ne "CORE_SPACER"} {
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set micron [$block getDbUnitsPerMicron]
set area [expr {double($area) / ($micron * $micron)}]

# Parasitics, one extraction per rule set
foreach {name rules} [list max $::env(FLOW_RCX_MAX) min $::env(FLOW_RCX_MIN) nom $::env(FLOW_RCX_NOM)] {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rules
  write_spef $out/$name.spef
}
file delete -force chusplit_logic.totCap

write_verilog -remove_cells [lsort -unique $physical] $out/netlist.v

# Instance of the logic for the activity testbench: every port that it drives
# or reads by name, other inputs at zero and other outputs open
set known {clk rst_n cal_en dp_a dn_a dp_b dn_b reg_addr track cmp_en hi_a lo_a hi_b lo_b dout dout_valid}
set ports [dict create]
foreach bterm [$block getBTerms] {
  if {[$bterm getSigType] ne "SIGNAL"} {
    continue
  }
  set name [$bterm getName]
  regsub {\[[0-9]+\]$} $name {} base
  dict set ports $base [$bterm getIoType]
}
set connections {}
foreach base [lsort [dict keys $ports]] {
  set direction [dict get $ports $base]
  if {[lsearch -exact $known $base] >= 0} {
    lappend connections "    .$base\($base\)"
  } elseif {$direction eq "INPUT"} {
    lappend connections "    .$base\('0\)"
  } else {
    lappend connections "    .$base\(\)"
  }
}
foreach base $known {
  if {$base ne "reg_addr" && ![dict exists $ports $base]} {
    fail "netlist has no port $base"
  }
}
foreach {base signal} {dp_a dp\[0\] dn_a dn\[0\] dp_b dp\[1\] dn_b dn\[1\]} {
  set index [lsearch -exact $connections "    .$base\($base\)"]
  lset connections $index "    .$base\($signal\)"
}
set file [open $out/instance.svh w]
puts $file "chusplit_logic dut (\n[join $connections ",\n"]\n);"
close $file

set file [open $out/physical.txt w]
puts $file "antenna_nets $antenna_nets"
puts $file "cell_area_um2 [format %.1f $area]"
close $file
