* time step probe: dlclkp_1 CLK to GCLK at 0.01 ns, 0.5 fF, steps of 0.2, 1 and 5 ps
.lib {models} tt
.include {netlist}
.temp 25
vpwr VPWR 0 1.8
xdut CLK G 0 0 VPWR VPWR Q sky130_fd_sc_hd__dlclkp_1
vg G 0 1.8
vclk CLK 0 pwl(0 0 1n 0 1.01667n 1.8 2n 1.8 2.01667n 0)
cl Q 0 0.5f
.control
tran 0.2p 3n 0 0.2p
meas tran a_rise trig v(CLK) val=0.9 rise=1 targ v(Q) val=0.9 rise=1
meas tran a_fall trig v(CLK) val=0.9 fall=1 targ v(Q) val=0.9 fall=1
meas tran a_tr trig v(Q) val=0.36 rise=1 targ v(Q) val=1.44 rise=1
meas tran tq when v(Q)=0.9 rise=1
meas tran a_min min v(Q) from=$&tq to=1.9n
destroy all
tran 1p 3n 0 1p
meas tran b_rise trig v(CLK) val=0.9 rise=1 targ v(Q) val=0.9 rise=1
meas tran b_fall trig v(CLK) val=0.9 fall=1 targ v(Q) val=0.9 fall=1
meas tran b_tr trig v(Q) val=0.36 rise=1 targ v(Q) val=1.44 rise=1
destroy all
tran 5p 3n 0 5p
meas tran c_rise trig v(CLK) val=0.9 rise=1 targ v(Q) val=0.9 rise=1
meas tran c_fall trig v(CLK) val=0.9 fall=1 targ v(Q) val=0.9 fall=1
meas tran c_tr trig v(Q) val=0.36 rise=1 targ v(Q) val=1.44 rise=1
.endc
.end
