# ------------------------------------------------------------------
# read_views.tcl : OpenSTA annotation read of the written views
# ------------------------------------------------------------------
foreach name {UTCORR_LIBERTY UTCORR_NETLIST UTCORR_TOP UTCORR_SDF} {
  if { ![info exists ::env($name)] || [string trim $::env($name)] eq "" } {
    puts "Error: environment variable $name is not set"
    exit 1
  }
}

# Views
foreach library $::env(UTCORR_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(UTCORR_NETLIST)
link_design  $::env(UTCORR_TOP)
read_sdf     $::env(UTCORR_SDF)

# Annotation reports
# The reader in reads.py splits the output at these marker lines.
puts "utcorr section delay"
report_annotated_delay -cell -report_annotated -report_unannotated
puts "utcorr section check"
report_annotated_check -setup -hold -report_annotated -report_unannotated
puts "utcorr section end"
