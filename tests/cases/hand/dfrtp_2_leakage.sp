dfrtp_2 leakage with a one stored, clock low, hand check
* ---------------------------------------------------------------------------
* dfrtp_2_leakage.sp: operating point of state RESET_B&!CLK&D&Q
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd = 1.8

* gmin at its default adds 1 pS across every junction, which is several times
* the cell's own leakage, so it is set far below it
.option abstol=1e-15 vntol=1e-9 reltol=1e-6 gmin=1e-15

* supplies
vvpwr vpwr 0 'vdd'
vvpb  vpb  0 'vdd'
vvgnd vgnd 0 0
vvnb  vnb  0 0

* reset released, clock low, D high
vrst  rstb 0 'vdd'
vd    d    0 'vdd'
vclk  clk  0 0

xdut clk d rstb vgnd vnb vpb vpwr q sky130_fd_sc_hd__dfrtp_2

* the slave holds a one: its storage node high, the node driving Q low
.nodeset v(q)='vdd' v(xdut.a_1108_47)='vdd' v(xdut.a_1283_21)=0

.control
op
let q_level = v(q)
let leakage = -(i(vvpwr) + i(vvpb)) * 1.8
print q_level leakage
.endc

.end
