# chusplit_logic at 16 MHz, a macro beside the analog core

set period 62.5

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Sign-off derates, applied here too so that the flow repairs against them
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port groups. Ports that the list below does not name (such as test ports)
# are ordinary synchronous inputs and outputs.
set comparator [get_ports {dp_a dn_a dp_b dn_b}]
set drives [get_ports {track cmp_en hi_a[*] lo_a[*] hi_b[*] lo_b[*]}]
set named_inputs [concat [get_ports clk] [get_ports rst_n] $comparator]

set synchronous_inputs {}
foreach port [all_inputs] {
  if {[lsearch -exact $named_inputs $port] < 0} {
    lappend synchronous_inputs $port
  }
}
set synchronous_outputs {}
foreach port [all_outputs] {
  if {[lsearch -exact $drives $port] < 0} {
    lappend synchronous_outputs $port
  }
}

# Drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [get_ports rst_n] $comparator $synchronous_inputs]
set_load 0.020 $drives
set_load 0.010 $synchronous_outputs

# The chip's digital side and the test port: a third of the period outside
set_input_delay -clock clk -max 20.0 $synchronous_inputs
set_input_delay -clock clk -min 0.5 $synchronous_inputs
set_output_delay -clock clk -max 20.0 $synchronous_outputs
set_output_delay -clock clk -min 0.0 $synchronous_outputs

# rst_n is asserted at any time and released through the two-stage
# synchroniser, so its own path is bounded but has no hold check
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 10.0 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# The DAC drivers and switches take track, cmp_en, hi and lo as levels, with
# no register behind them. We bound each path to a tenth of the period from
# the clock edge that launches it, at the macro's clk pin, which leaves each
# step about 55 ns to settle. For a step latch that edge is its opening (clk
# falling). Its own dp or dn comes in through the enable, so that path is not
# timed here.
set_output_delay -clock clk 0.0 $drives
set_max_delay [expr {$period / 10.0}] -from [get_clocks clk] -to $drives

# Step latches. dp and dn rise at any time while clk is low and fall at its
# rising edge. They only open the latches and no register samples them, so
# their window below serves the input checks and times no path.
set_input_delay -clock clk -clock_fall -max [expr {$period / 2.0 - 2.0}] $comparator
set_input_delay -clock clk -clock_fall -min 0.0 $comparator

# A step's two latches hold each other off through their enables. We cut that
# loop at the input of the enable gate where the other latch's output comes in,
# through any buffers, so that the timer does not pick an arc of its own.
proc step_latch_driver {pin} {
  set net [get_nets -quiet -of_objects $pin]
  if {$net eq ""} {
    return ""
  }
  set driver [get_pins -quiet -of_objects $net -filter "direction == output"]
  if {[llength $driver] != 1} {
    return ""
  }
  return [get_cells -of_objects $driver]
}

proc step_latch_inputs {cell} {
  return [get_pins -of_objects $cell -filter "direction == input"]
}

proc step_latch_loop_pins {} {
  set pins {}
  foreach latch [get_cells -quiet {*held_hi*}] {
    set name [get_full_name $latch]
    set partner [string map {held_hi held_lo} $name]
    foreach {own other} [list $name $partner $partner $name] {
      set other_net [get_full_name [get_nets -of_objects [get_pins $other/Q]]]
      set enable [get_pins -quiet $own/GATE]
      if {$enable eq ""} {
        set enable [get_pins $own/CLK]
      }

      # Enable gate: the first cell with more than one input behind the enable
      set gate [step_latch_driver $enable]
      for {set depth 0} {$gate ne "" && [llength [step_latch_inputs $gate]] == 1 && $depth < 4} {incr depth} {
        set gate [step_latch_driver [step_latch_inputs $gate]]
      }
      if {$gate eq ""} {
        error "no enable gate in front of $own"
      }

      # Its input that the other latch reaches through buffers alone
      set found 0
      foreach input [step_latch_inputs $gate] {
        set pin $input
        for {set depth 0} {$depth < 4} {incr depth} {
          set net [get_nets -quiet -of_objects $pin]
          if {$net ne "" && [get_full_name $net] eq $other_net} {
            lappend pins $input
            set found 1
            break
          }
          set cell [step_latch_driver $pin]
          if {$cell eq "" || [llength [step_latch_inputs $cell]] != 1} {
            break
          }
          set pin [step_latch_inputs $cell]
        }
      }
      if {!$found} {
        error "no enable input from $other to $own"
      }
    }
  }
  if {[llength $pins] == 0} {
    error "no step latches found"
  }
  return $pins
}
set_disable_timing [step_latch_loop_pins]
