dlclkp_1 CLK pin capacitance, hand check
* ---------------------------------------------------------------------------
* dlclkp_1_clk_capacitance.sp: CLK rise and fall capacitance, both GATE levels
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd     = 1.8
.param tslew   = 0.122474n
.param cload   = 0.0005p
.param ramp    = 'tslew/0.6'
.param trise   = 2n
.param tfall   = 5n
.param tsettle = 0.5n

* supplies; the GATE low cell has its own, for the CLK pin's internal energy
vvpwr  vpwr  0 'vdd'
vvpb   vpb   0 'vdd'
vvpwr0 vpwr0 0 'vdd'
vvpb0  vpb0  0 'vdd'
vvgnd  vgnd  0 0
vvnb   vnb   0 0

* one cell per GATE level, each with its own CLK source
vgate0 gate0 0 0
vgate1 gate1 0 'vdd'
vclk0  clk0  0 pwl(0 0 'trise' 0 'trise+ramp' 'vdd' 'tfall' 'vdd' 'tfall+ramp' 0)
vclk1  clk1  0 pwl(0 0 'trise' 0 'trise+ramp' 'vdd' 'tfall' 'vdd' 'tfall+ramp' 0)

xgate0 clk0 gate0 vgnd vnb vpb0 vpwr0 gclk0 sky130_fd_sc_hd__dlclkp_1
xgate1 clk1 gate1 vgnd vnb vpb vpwr gclk1 sky130_fd_sc_hd__dlclkp_1
cg0    gclk0 0 'cload'
cg1    gclk1 0 'cload'

.tran 1p 7n 0 1p

* charge over each edge
* Integrate past the end of the ramp, because with GATE high GCLK switches
* after CLK has settled and pulls a further 10 % of charge through the CLK
* gates on the falling edge.
.meas tran q_rise_gate0 integ i(vclk0) from='trise' to='trise+ramp+tsettle'
.meas tran q_rise_gate1 integ i(vclk1) from='trise' to='trise+ramp+tsettle'
.meas tran q_fall_gate0 integ i(vclk0) from='tfall' to='tfall+ramp+tsettle'
.meas tran q_fall_gate1 integ i(vclk1) from='tfall' to='tfall+ramp+tsettle'

* source current is negative while it charges the pin
.meas tran rise_capacitance_gate0 param='-q_rise_gate0/vdd'
.meas tran rise_capacitance_gate1 param='-q_rise_gate1/vdd'
.meas tran fall_capacitance_gate0 param='q_fall_gate0/vdd'
.meas tran fall_capacitance_gate1 param='q_fall_gate1/vdd'

* CLK pin energy with GATE low, where GCLK stays low: charge from VPWR and its
* n-well over each edge times vdd; leakage over 3 ns is below 1e-4 of it
.meas tran q_vpwr0_rise integ i(vvpwr0) from='trise' to='tfall'
.meas tran q_vpb0_rise  integ i(vvpb0)  from='trise' to='tfall'
.meas tran q_vpwr0_fall integ i(vvpwr0) from='tfall' to=7n
.meas tran q_vpb0_fall  integ i(vvpb0)  from='tfall' to=7n
.meas tran pin_rise_energy param='-(q_vpwr0_rise+q_vpb0_rise)*vdd'
.meas tran pin_fall_energy param='-(q_vpwr0_fall+q_vpb0_fall)*vdd'
.meas tran gclk0_high max v(gclk0) from='trise' to=7n

.end
