# Worst setup and hold slack of the routed logic at one corner, with its own
# Liberty and extracted parasitics and nothing else loaded

proc fail {message} {
  puts stderr "timing.tcl: $message"
  exit 1
}

foreach name {FLOW_CORNER FLOW_LIB FLOW_NETLIST FLOW_SPEF FLOW_SDC FLOW_OUT} {
  if {![info exists ::env($name)]} {
    fail "$name is not set"
  }
}
set corner $::env(FLOW_CORNER)
set out $::env(FLOW_OUT)

read_liberty $::env(FLOW_LIB)
read_verilog $::env(FLOW_NETLIST)
link_design chusplit_logic
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Every net with a load must have its parasitics. Drivers left out of the
# extraction are outputs that nothing reads (adder carries, unused inputs).
report_parasitic_annotation -report_unannotated > $out/annotation_$corner.rpt
set file [open $out/annotation_$corner.rpt]
set missing 0
foreach line [split [read $file] "\n"] {
  set name [string trim $line]
  if {$name eq "" || [string match "Found *" $name]} {
    continue
  }
  set pin [get_pins -quiet $name]
  if {$pin eq ""} {
    set net [get_nets -quiet $name]
  } else {
    set net [get_nets -quiet -of_objects $pin]
  }
  if {$net in {"" NULL}} {
    continue
  }
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] > 0} {
    incr missing
    puts stderr "timing.tcl: $name drives a load without parasitics"
  }
}
close $file
if {$missing > 0} {
  fail "$missing loaded nets without parasitics at $corner"
}

# Unconstrained endpoints, unclocked registers, loops and missing delays
check_setup -verbose > $out/check_setup_$corner.rpt
if {[file size $out/check_setup_$corner.rpt] > 0} {
  fail "check_setup reports problems at $corner (check_setup_$corner.rpt)"
}

report_checks -path_delay max -group_path_count 5 -sort_by_slack -format full_clock_expanded > $out/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -sort_by_slack -format full_clock_expanded > $out/hold_$corner.rpt

# Slack in ns, from the timer's own figures in seconds
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach value [list $setup $hold] {
  if {![string is double -strict $value] || abs($value) > 1.0e-3} {
    fail "no finite slack at $corner ($value)"
  }
}
puts [format "setup_slack_ns %s %.4f" $corner [expr {$setup * 1.0e9}]]
puts [format "hold_slack_ns %s %.4f" $corner [expr {$hold * 1.0e9}]]
