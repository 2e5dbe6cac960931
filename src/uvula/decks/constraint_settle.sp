* uvula-ladder constraint_settle: stored states that constraint searches start from
* {{cell}} {{table}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
.option abstol=1e-13

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
{{sources}}
xdut {{connections}} {{cell}}
cload {{out}} 0 {{cload}}

* each block takes the inputs through one history and reads every internal node and the output
* once they have stood still
.control
setplot const
* begin point
{{stimulus}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
{{measure}}
destroy $curplot
setplot const
* end point
.endc
.end
