# OpenSTA on dewl's Liberty, Verilog and SPEF
source [file join [file dirname [info script]] views_setup.tcl]

# Read the parasitics
set spef $dewl_base.spef
if {![file readable $spef]} {
  puts stderr "dewl sta: $spef cannot be read"
  exit 1
}
puts "dewl sta: reading $spef"
read_spef $spef

dewl_report_paths

# Report each wire as read
set nets {}
foreach object [get_nets wire_*] {
  lappend nets [get_full_name $object]
}
foreach net [lsort $nets] {
  puts "dewl sta: net $net"
  report_net -digits 6 $net
}
