* dewl characterisation of {{cell}}: {{arcs}}
{{header}}
{{subckt}}
Vsupply vdd 0 {vdd}
{{sources}}
Xdut {{connections}} {{cell}}
Cload {{output}} 0 {{load}}
.control
set num_threads=1
{{points}}
.endc
.end
