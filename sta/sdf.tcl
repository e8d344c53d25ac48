# OpenSTA on dewl's Liberty, Verilog and SDF
source [file join [file dirname [info script]] views_setup.tcl]

# Read the delays
set sdf $dewl_base.sdf
if {![file readable $sdf]} {
  puts stderr "dewl sta: $sdf cannot be read"
  exit 1
}
puts "dewl sta: reading $sdf"
read_sdf $sdf
report_annotated_delay -report_unannotated

dewl_report_paths
