# Total power of the routed logic at the typical corner, with the activity of
# the gate-level simulation (flow/activity_tb.sv on the routed netlist)

proc fail {message} {
  puts stderr "power.tcl: $message"
  exit 1
}

foreach name {FLOW_LIB FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_VCD FLOW_OUT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design chusplit_logic
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
read_vcd -scope activity_tb/dut $::env(FLOW_VCD)

# Nearly every pin must take its activity from the simulation, not from the
# timer's default. Pins left out are constants and pins that never switch.
report_activity_annotation -report_unannotated > $out/activity.rpt
set file [open $out/activity.rpt]
set text [read $file]
close $file
if {![regexp {vcd\s+([0-9]+)} $text -> annotated] || ![regexp {unannotated\s+([0-9]+)} $text -> unannotated]} {
  fail "no activity annotation in activity.rpt"
}
if {$annotated == 0 || $unannotated > 0.01 * ($annotated + $unannotated)} {
  fail "$unannotated pins without simulated activity, $annotated with"
}
report_power > $out/power.rpt

set power [sta::design_power [sta::cmd_scene]]
set total [lindex $power 3]
if {![string is double -strict $total] || $total <= 0.0} {
  fail "no total power ($power)"
}
puts [format "logic_power_uw %.3f" [expr {$total * 1.0e6}]]
