# ------------------------------------------------------------------
# xor_states.tcl : XOR2 arcs of each side state read by OpenSTA
# ------------------------------------------------------------------
read_liberty $::env(UTCORR_LIBERTY)
read_verilog $::env(UTCORR_NETLIST)
link_design  xor_states

# Arcs as the library holds them
puts "utcorr section cell"
report_lib_cell utcorr_comb_tt/XOR2xp5_ASAP7_75t_R
puts "utcorr section edges"
report_edges -from u_xor/A -to u_xor/Y

# Each state of B on a grid point of the tables
set_input_transition 20 [get_ports a]
set_load 1.0 [get_ports y]
foreach level {0 1} {
  set_case_analysis $level [get_ports b]
  foreach edge {rise fall} {
    puts "utcorr section b$level $edge"
    report_checks -from [get_ports a] -${edge}_to [get_ports y] -unconstrained -digits 3
  }
  unset_case_analysis [get_ports b]
}

# Each COND against the sdf_cond of its arc
read_sdf $::env(UTCORR_SDF)
puts "utcorr section annotated"
report_annotated_delay -cell -report_annotated -report_unannotated
puts "utcorr section end"
