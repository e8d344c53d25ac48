* dewl reference ring {{name}}
.include "{{header}}"
.include "{{netlist}}"

{{wire}}
{{cells}}

* Supply
Vsupply vdd 0 {vdd}

* Ring under test, stage 1's input on the last stage's far end
{{circuit}}

* Every driver output at its logic level, stage 1's against its own input, so the ring starts from that conflict
* once the operating point releases them
.ic {{initial}}

.control
set num_threads=1
save {{saves}}
tran {{print_step}} {{stop}} 0 {{max_step}}
{{measures}}
.endc
.end
