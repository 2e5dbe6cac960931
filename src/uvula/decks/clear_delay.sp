* uvula-ladder clear_delay: active-low clear to output fall, a one stored
* {{cell}} {{related}} to {{out}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
v{{related}} {{related}} 0 pwl(0 0 1 0)
v{{clock}} {{clock}} 0 pwl(0 0 1 0)
v{{data}} {{data}} 0 pwl(0 0 1 0)
{{side_sources}}
xdut {{connections}} {{cell}}
cload {{out}} 0 1f

* a clock edge stores the one, then clock and data go to the side state's levels
* before the clear falls
.control
* begin point
alter @v{{related}}[pwl] = [ {{related_pwl}} ]
alter @v{{clock}}[pwl] = [ {{clock_pwl}} ]
alter @v{{data}}[pwl] = [ {{data_pwl}} ]
alter cload {{cload}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran {{p}}_cell_fall trig v({{related}}) val={{vin_fall}} fall=1 td={{t1}} targ v({{out}}) val={{vout_fall}} fall=1 td={{t1}}
meas tran {{p}}_fall_transition trig v({{out}}) val={{vhigh_fall}} fall=1 td={{t1}} targ v({{out}}) val={{vlow_fall}} fall=1 td={{t1}}
meas tran {{p}}_at_fall when v({{out}})={{vout_fall}} fall=1 td={{t1}}
meas tran {{p}}_back_fall max v({{out}}) from=$&{{p}}_at_fall to={{end1}}
meas tran {{p}}_before_fall find v({{out}}) at={{t1}}
meas tran {{p}}_after_fall find v({{out}}) at={{end1}}
meas tran {{p}}_charge_fall integ i(vvpwr) from={{t1}} to={{end1}}
{{ecsm}}
destroy all
* end point
.endc
.end
