sdfxtp_1 CLK to Q rise through SCD, hand check
* ---------------------------------------------------------------------------
* sdfxtp_1_clk_q_rise.sp: one point of the CLK to Q rise arc, scan path
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param cload = 0.00902701p
.param ramp  = 'tslew/0.6'
.param tclk  = 6n

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* scan enabled with D high
* load a zero from SCD at 2 ns, then clock in the one at tclk
vsce  sce  0 'vdd'
vd    d    0 'vdd'
vscd  scd  0 pwl(0 0 4n 0 4.01n 'vdd')
vclk  clk  0 pwl(0 0 2n 0 2.01n 'vdd' 3n 'vdd' 3.01n 0 'tclk' 0 'tclk+ramp' 'vdd')

xdut clk d scd sce vgnd vnb vpb vpwr q sky130_fd_sc_hd__sdfxtp_1
cq   q 0 'cload'

.tran 1p 8n 0 1p

* measure
.meas tran cell_rise       trig v(clk) val='vdd/2'   td=5n rise=1 targ v(q) val='vdd/2'   td=5n rise=1
.meas tran rise_transition trig v(q)   val='0.2*vdd' td=5n rise=1 targ v(q) val='0.8*vdd' td=5n rise=1

* the first edge must have loaded the zero
.meas tran q_loaded find v(q) at=5n

.end
