sdlclkp_4 CLK pin internal energy, hand check
* ---------------------------------------------------------------------------
* sdlclkp_4_clk_pin_energy.sp: CLK rise and fall energy with GATE and SCE low
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd   = 1.8
.param tslew = 0.122474n
.param ramp  = 'tslew/0.6'
.param trise = 2n
.param tfall = 5n
.param tstop = 8n

* supplies, each well on its own source so both charges are counted
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* gate shut: GCLK must stay low while CLK pulses
vgate gate 0 0
vsce  sce  0 0
vclk  clk  0 pwl(0 0 'trise' 0 'trise+ramp' 'vdd' 'tfall' 'vdd' 'tfall+ramp' 0)

xdut clk gate sce vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__sdlclkp_4

.tran 1p 'tstop' 0 1p

* charge from VPWR and VPB over each edge, times vdd; the cell leaks about
* 0.02 nW here, which over 3 ns is below 1e-4 of either energy
.meas tran q_vpwr_rise integ i(vvpwr) from='trise' to='tfall'
.meas tran q_vpb_rise  integ i(vvpb)  from='trise' to='tfall'
.meas tran q_vpwr_fall integ i(vvpwr) from='tfall' to='tstop'
.meas tran q_vpb_fall  integ i(vvpb)  from='tfall' to='tstop'
.meas tran pin_rise_energy param='-(q_vpwr_rise+q_vpb_rise)*vdd'
.meas tran pin_fall_energy param='-(q_vpwr_fall+q_vpb_fall)*vdd'
.meas tran gclk_high max v(gclk) from='trise' to='tstop'

.end
