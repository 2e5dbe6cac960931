* uvula-ladder pin_capacitance: charge drawn from the input source over each edge
* {{cell}} pin {{related}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
v{{related}} {{related}} 0 pwl(0 0 1 0)
{{side_sources}}
xdut {{connections}} {{cell}}

* i(v) is the current into the source's plus node, so the rising edge reads negative
.control
* begin point
{{side_alters}}
alter @v{{related}}[pwl] = [ {{related_pwl}} ]
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran {{p}}_charge_rise integ i(v{{related}}) from={{t1}} to={{end1}}
meas tran {{p}}_charge_fall integ i(v{{related}}) from={{t2}} to={{end2}}
destroy all
* end point
.endc
.end
