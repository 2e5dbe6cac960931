dlclkp_1 CLK to GCLK rise and fall, hand check
* ---------------------------------------------------------------------------
* dlclkp_1_clk_gclk.sp: one point of both CLK to GCLK arcs
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param cload = 0.00874366p
.param ramp  = 'tslew/0.6'
.param trise = 2n
.param tfall = 5n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* enabled gate, one clock pulse
vgate gate 0 'vdd'
vclk  clk  0 pwl(0 0 'trise' 0 'trise+ramp' 'vdd' 'tfall' 'vdd' 'tfall+ramp' 0)

xdut clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_1
cg   gclk 0 'cload'

.tran 1p 7n 0 1p

* measure
.meas tran cell_rise       trig v(clk)  val='vdd/2'   rise=1 targ v(gclk) val='vdd/2'   rise=1
.meas tran rise_transition trig v(gclk) val='0.2*vdd' rise=1 targ v(gclk) val='0.8*vdd' rise=1
.meas tran cell_fall       trig v(clk)  val='vdd/2'   fall=1 targ v(gclk) val='vdd/2'   fall=1
.meas tran fall_transition trig v(gclk) val='0.8*vdd' fall=1 targ v(gclk) val='0.2*vdd' fall=1

* internal energy of each edge: charge from VPWR and its n-well times vdd, less
* the load's C vdd^2 on the rise; leakage over these windows is below 1e-5 of
* the energy and is left in
.meas tran q_vpwr_rise integ i(vvpwr) from='trise' to='tfall'
.meas tran q_vpb_rise  integ i(vvpb)  from='trise' to='tfall'
.meas tran q_vpwr_fall integ i(vvpwr) from='tfall' to=7n
.meas tran q_vpb_fall  integ i(vvpb)  from='tfall' to=7n
.meas tran rise_energy param='-(q_vpwr_rise+q_vpb_rise)*vdd-cload*vdd*vdd'
.meas tran fall_energy param='-(q_vpwr_fall+q_vpb_fall)*vdd'

.end
