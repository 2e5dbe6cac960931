dlxtn_1 GATE_N to Q rise and fall, hand check
* ---------------------------------------------------------------------------
* dlxtn_1_gate_q.sp: one point of both GATE_N to Q falling_edge arcs
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd        = 1.8
.param tslew      = 0.122474n
.param cload      = 0.00900162p
.param ramp       = 'tslew/0.6'
.param topen_rise = 3n
.param topen_fall = 8n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* close on a zero, raise D, then open at topen_rise
* close on the one, drop D, then open at topen_fall
vgaten gaten 0 pwl(0 0 0.5n 0 0.51n 'vdd' 'topen_rise' 'vdd' 'topen_rise+ramp' 0
+                  5n 0 5.01n 'vdd' 'topen_fall' 'vdd' 'topen_fall+ramp' 0)
vd     d     0 pwl(0 0 1.5n 0 1.51n 'vdd' 6.5n 'vdd' 6.51n 0)

xdut d gaten vgnd vnb vpb vpwr q sky130_fd_sc_hd__dlxtn_1
cq   q 0 'cload'

.tran 1p 10n 0 1p

* measure
.meas tran cell_rise       trig v(gaten) val='vdd/2'   td=2.5n fall=1 targ v(q) val='vdd/2'   td=2.5n rise=1
.meas tran rise_transition trig v(q)     val='0.2*vdd' td=2.5n rise=1 targ v(q) val='0.8*vdd' td=2.5n rise=1
.meas tran cell_fall       trig v(gaten) val='vdd/2'   td=7.5n fall=1 targ v(q) val='vdd/2'   td=7.5n fall=1
.meas tran fall_transition trig v(q)     val='0.8*vdd' td=7.5n fall=1 targ v(q) val='0.2*vdd' td=7.5n fall=1

* the closed latch must hold its level until each opening
.meas tran q_held_zero find v(q) at=2.5n
.meas tran q_held_one  find v(q) at=7.5n

.end
