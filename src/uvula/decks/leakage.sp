* uvula-ladder leakage: settled VPWR current in each listed state
* {{cell}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}
* the currents are picoamps, so current and voltage tolerances are far below the defaults
.option abstol=1e-15 vntol=1e-9 reltol=1e-6 gmin=1e-15 method=gear

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
{{input_sources}}
xdut {{connections}} {{cell}}

* input steps set the state, which is then held; the nodes between stacked off transistors
* settle through leakage alone over microseconds, so the current is averaged long after the
* last step, in two windows that must agree
.control
* begin point
{{input_alters}}
tran {{tstep}} {{tstop}} 0 {{tmax}}
meas tran {{p}}_current_early avg i(vvpwr) from={{early}} to={{late}}
meas tran {{p}}_current avg i(vvpwr) from={{late}} to={{tstop}}
{{output_checks}}
destroy all
* end point
.endc
.end
