dfrtp_2 RESET_B to Q clear, hand check
* ---------------------------------------------------------------------------
* dfrtp_2_reset_q_clear.sp: one point of the RESET_B clear arc
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param cload = 0.012694p
.param ramp  = 'tslew/0.6'
.param trst  = 5n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* load a one at 2 ns, park CLK low, then clear at trst
vrst  rstb 0 pwl(0 0 0.5n 0 0.51n 'vdd' 'trst' 'vdd' 'trst+ramp' 0)
vd    d    0 'vdd'
vclk  clk  0 pwl(0 0 2n 0 2.01n 'vdd' 3n 'vdd' 3.01n 0)

xdut clk d rstb vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2
cq   q 0 'cload'

.tran 1p 7n 0 1p

* measure
.meas tran cell_fall       trig v(rstb) val='vdd/2'   td=4n fall=1 targ v(q) val='vdd/2'   td=4n fall=1
.meas tran fall_transition trig v(q)    val='0.8*vdd' td=4n fall=1 targ v(q) val='0.2*vdd' td=4n fall=1
.meas tran q_loaded find v(q) at=4n

.end
