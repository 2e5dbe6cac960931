dfrtp_2 CLK to Q fall ECSM crossings, hand check
* ---------------------------------------------------------------------------
* dfrtp_2_clk_q_fall_ecsm.sp: Q crossings of the CLK to Q fall at one point
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param cload = 0.012694p
.param ramp  = 'tslew/0.6'
.param tclk  = 6n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* load a one with a fast edge at 2 ns, then clock in D low at tclk
vrst  rstb 0 pwl(0 0 0.5n 0 0.51n 'vdd')
vd    d    0 pwl(0 'vdd' 4n 'vdd' 4.01n 0)
vclk  clk  0 pwl(0 0 2n 0 2.01n 'vdd' 3n 'vdd' 3.01n 0 'tclk' 0 'tclk+ramp' 'vdd')

xdut clk d rstb vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2
cq   q 0 'cload'

.tran 1p 8n 0 1p

* measure crossings, each at (1-f)*vdd once the fall has travelled a share f of the swing
.meas tran ecsm_fall_00 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.98*vdd' td=5n fall=1
.meas tran ecsm_fall_01 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.95*vdd' td=5n fall=1
.meas tran ecsm_fall_02 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.9*vdd'  td=5n fall=1
.meas tran ecsm_fall_03 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.8*vdd'  td=5n fall=1
.meas tran ecsm_fall_04 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.7*vdd'  td=5n fall=1
.meas tran ecsm_fall_05 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.6*vdd'  td=5n fall=1
.meas tran ecsm_fall_06 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.5*vdd'  td=5n fall=1
.meas tran ecsm_fall_07 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.4*vdd'  td=5n fall=1
.meas tran ecsm_fall_08 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.3*vdd'  td=5n fall=1
.meas tran ecsm_fall_09 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.2*vdd'  td=5n fall=1
.meas tran ecsm_fall_10 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.1*vdd'  td=5n fall=1
.meas tran ecsm_fall_11 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.05*vdd' td=5n fall=1
.meas tran ecsm_fall_12 trig v(clk) val='vdd/2' td=5n rise=1 targ v(q) val='0.02*vdd' td=5n fall=1

* the first edge must have loaded the one
.meas tran q_loaded find v(q) at=5n

.end
