# ------------------------------------------------------------------
# correlate.tcl : OpenSTA timing of register-to-register paths
# ------------------------------------------------------------------
foreach name {UTCORR_LIBERTY UTCORR_NETLIST UTCORR_TOP UTCORR_CLOCK UTCORR_PERIOD
              UTCORR_CLOCK_SLEW UTCORR_INPUT_DELAY UTCORR_INPUT_SLEW UTCORR_LOADS
              UTCORR_OUT} {
  if { ![info exists ::env($name)] || [string trim $::env($name)] eq "" } {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}
if { ![info exists ::env(UTCORR_SDF)] } {
  puts "Error: environment variable UTCORR_SDF is not set (empty for no SDF)"
  exit 1
}
set out $::env(UTCORR_OUT)

# Views
foreach library $::env(UTCORR_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(UTCORR_NETLIST)
link_design  $::env(UTCORR_TOP)

# Constraints
# Command values are in ps and fF whatever unit the first library declares.
set_cmd_units -time ps -capacitance fF
set period $::env(UTCORR_PERIOD)
set clock_port [get_ports $::env(UTCORR_CLOCK)]
create_clock -name utcorr_clock -period $period -waveform [list 0 [expr {$period / 2.0}]] \
  $clock_port
set_clock_transition $::env(UTCORR_CLOCK_SLEW) [get_clocks utcorr_clock]
set data_inputs [delete_from_list [all_inputs] $clock_port]
set_input_delay $::env(UTCORR_INPUT_DELAY) -clock utcorr_clock $data_inputs
set_input_transition $::env(UTCORR_INPUT_SLEW) $data_inputs
foreach {port load} $::env(UTCORR_LOADS) {
  set_load $load [get_ports $port]
}

# Back annotation
if { [string trim $::env(UTCORR_SDF)] ne "" } {
  read_sdf $::env(UTCORR_SDF)
}

# Paths
# Each data pin is timed for both data edges at max and min. Edges and
# arrivals come from the path objects at full precision, because the JSON
# report of OpenSTA 3.1 prints four digits and no rise or fall.
proc edge_name { mark } {
  if { $mark eq "^" } { return rise }
  if { $mark eq "v" } { return fall }
  error "unknown transition $mark"
}

proc ps { seconds } {
  return [format %.6f [expr {$seconds * 1e12}]]
}

set points_file [open [file join $out points.txt] w]
set launch_pins [all_registers -clock_pins]
set number 0
foreach pin [all_registers -data_pins] {
  set pin_name [get_full_name $pin]
  foreach delay {max min} {
    foreach edge {rise fall} {
      set ends [find_timing_paths -path_delay $delay -from $launch_pins \
                  -${edge}_to $pin -group_path_count 1]
      if { [llength $ends] == 0 } {
        puts $points_file "none $pin_name $delay $edge"
        continue
      }
      incr number
      set name "path$number"
      set end [lindex $ends 0]
      set target [$end target_clk_edge]
      puts $points_file [list path $name $pin_name $delay $edge \
        [$end check_role] [edge_name [$end end_transition]] \
        [edge_name [$target transition]] [ps [$end data_arrival_time]] \
        [ps [$end data_required_time]] [ps [$end slack]] [ps [$end margin]] \
        [ps [$end target_clk_delay]] [ps [$end source_clk_latency]]]
      foreach point [get_property $end points] {
        set point_pin [$point pin]
        set point_edge [edge_name [$point edge]]
        set slew [get_property $point_pin slew_${delay}_$point_edge]
        puts $points_file [list point [get_full_name $point_pin] $point_edge \
          [ps [$point arrival]] $slew]
      }
      puts $points_file "end $name"

      # A new search frees the path objects above, so the report comes last.
      report_checks -path_delay $delay -from $launch_pins -${edge}_to $pin \
        -group_path_count 1 -format json -fields {slew cap input_pins} \
        > [file join $out $name.json]
    }
  }
}
puts $points_file "done $number"
close $points_file
