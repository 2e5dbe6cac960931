* uvula-ladder unate_delay: input rises then falls, a positive-unate output follows
* {{cell}} {{related}} to {{out}} at {{corner}}
{{header}}
.include "{{netlist}}"
.temp {{temp}}
.param vdd={{vdd}}

vvpwr vpwr 0 {{vdd}}
vvgnd vgnd 0 0
v{{related}} {{related}} 0 pwl(0 0 1 0)
{{side_sources}}
xdut {{connections}} {{cell}}
cload {{out}} 0 1f

* side pins hold the path open: a clock gate's enable (its latch is open while CLK is low)
* or a latch's enable
.control
* begin point
alter @v{{related}}[pwl] = [ {{related_pwl}} ]
alter cload {{cload}}
tran {{tmax}} {{tstop}} 0 {{tmax}}
meas tran {{p}}_cell_rise trig v({{related}}) val={{vin_rise}} rise=1 td={{t1}} targ v({{out}}) val={{vout_rise}} rise=1 td={{t1}}
meas tran {{p}}_rise_transition trig v({{out}}) val={{vlow_rise}} rise=1 td={{t1}} targ v({{out}}) val={{vhigh_rise}} rise=1 td={{t1}}
meas tran {{p}}_cell_fall trig v({{related}}) val={{vin_fall}} fall=1 td={{t2}} targ v({{out}}) val={{vout_fall}} fall=1 td={{t2}}
meas tran {{p}}_fall_transition trig v({{out}}) val={{vhigh_fall}} fall=1 td={{t2}} targ v({{out}}) val={{vlow_fall}} fall=1 td={{t2}}
meas tran {{p}}_at_rise when v({{out}})={{vout_rise}} rise=1 td={{t1}}
meas tran {{p}}_at_fall when v({{out}})={{vout_fall}} fall=1 td={{t2}}
meas tran {{p}}_back_rise min v({{out}}) from=$&{{p}}_at_rise to={{end1}}
meas tran {{p}}_back_fall max v({{out}}) from=$&{{p}}_at_fall to={{end2}}
meas tran {{p}}_before_rise find v({{out}}) at={{t1}}
meas tran {{p}}_after_rise find v({{out}}) at={{end1}}
meas tran {{p}}_before_fall find v({{out}}) at={{t2}}
meas tran {{p}}_after_fall find v({{out}}) at={{end2}}
meas tran {{p}}_charge_rise integ i(vvpwr) from={{t1}} to={{end1}}
meas tran {{p}}_charge_fall integ i(vvpwr) from={{t2}} to={{end2}}
{{ecsm}}
destroy all
* end point
.endc
.end
