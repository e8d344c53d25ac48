# Set-up shared by spef.tcl and sdf.tcl

# Read the settings
foreach name {DEWL_LIBERTY DEWL_DIR DEWL_TOP DEWL_SLEW DEWL_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    puts stderr "dewl sta: $name is not set"
    exit 1
  }
}
set dewl_top $::env(DEWL_TOP)
set dewl_base [file join $::env(DEWL_DIR) $dewl_top]
foreach file [list $::env(DEWL_LIBERTY) $dewl_base.v] {
  if {![file readable $file]} {
    puts stderr "dewl sta: $file cannot be read"
    exit 1
  }
}

# Report in ns, pF and kohm, the units of dewl's Liberty and of DEWL_SLEW and DEWL_LOAD
set_cmd_units -time ns -capacitance pF -resistance kOhm

# Read the design
puts "dewl sta: reading $::env(DEWL_LIBERTY)"
read_liberty $::env(DEWL_LIBERTY)
puts "dewl sta: reading $dewl_base.v"
read_verilog $dewl_base.v
link_design $dewl_top

# Constrain against a virtual clock
create_clock -name vclk -period 10
set_input_delay 0 -clock vclk [get_ports in]
set_output_delay 0 -clock vclk [all_outputs]
set_input_transition $::env(DEWL_SLEW) [get_ports in]
set_load $::env(DEWL_LOAD) [all_outputs]

# Report both input edges to every output
proc dewl_report_paths {} {
  set ports {}
  foreach object [all_outputs] {
    lappend ports [get_full_name $object]
  }
  foreach port [lsort $ports] {
    foreach edge {rise fall} {
      puts "dewl sta: in $edge to $port"
      report_checks -${edge}_from [get_ports in] -to [get_ports $port] -path_delay max \
        -fields {slew cap input_pins} -digits 4
    }
  }
}
