dlxtn_1 D to Q rise and fall, hand check
* ---------------------------------------------------------------------------
* dlxtn_1_d_q.sp: one point of both D to Q arcs
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param cload = 0.00900162p
.param ramp  = 'tslew/0.6'
.param trise = 2n
.param tfall = 5n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* latch held open, one data pulse
vgaten gaten 0 0
vd     d     0 pwl(0 0 'trise' 0 'trise+ramp' 'vdd' 'tfall' 'vdd' 'tfall+ramp' 0)

xdut d gaten vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtn_1
cq   q 0 'cload'

.tran 1p 7n 0 1p

* measure
.meas tran cell_rise       trig v(d) val='vdd/2'   rise=1 targ v(q) val='vdd/2'   rise=1
.meas tran rise_transition trig v(q) val='0.2*vdd' rise=1 targ v(q) val='0.8*vdd' rise=1
.meas tran cell_fall       trig v(d) val='vdd/2'   fall=1 targ v(q) val='vdd/2'   fall=1
.meas tran fall_transition trig v(q) val='0.8*vdd' fall=1 targ v(q) val='0.2*vdd' fall=1

.end
