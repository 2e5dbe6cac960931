* uvula-ladder pin_energy: VPWR charge while an input toggles and no output switches
* {{cell}} pin {{related}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
{{input_sources}}
xdut {{connections}} {{cell}}

* input steps set the state, then the pin leaves its level at the table slew and returns;
* i(v) is the current into the source's plus node, so charge drawn from VPWR reads negative
.control
* begin point
{{input_alters}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran {{p}}_charge_first integ i(vvpwr) from={{t1}} to={{end1}}
meas tran {{p}}_charge_second integ i(vvpwr) from={{t2}} to={{end2}}
{{output_checks}}
destroy all
* end point
.endc
.end
