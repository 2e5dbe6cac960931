dfrtp_2 CLK to Q rise, hand check
* ---------------------------------------------------------------------------
* dfrtp_2_clk_q_rise.sp: one point of the CLK to Q rise arc
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param cload = 0.012694p
.param ramp  = 'tslew/0.6'
.param tclk  = 3n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* cleared at power-up, D held high
vrst  rstb 0 pwl(0 0 1n 0 1.01n 'vdd')
vd    d    0 'vdd'
vclk  clk  0 pwl(0 0 'tclk' 0 'tclk+ramp' 'vdd')

xdut clk d rstb vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2
cq   q 0 'cload'

.tran 1p 5n 0 1p

* measure
.meas tran cell_rise       trig v(clk) val='vdd/2'   rise=1 targ v(q) val='vdd/2'   rise=1
.meas tran rise_transition trig v(q)   val='0.2*vdd' rise=1 targ v(q) val='0.8*vdd' rise=1

.end
