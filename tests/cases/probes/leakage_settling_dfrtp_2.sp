dfrtp_2 leakage settling and gmin, probe
* ---------------------------------------------------------------------------
* leakage_settling_dfrtp_2.sp: supply current after a one is stored
* ---------------------------------------------------------------------------

.lib {models} tt
.include {netlist}
.temp 25

.param vdd = 1.8
.option abstol=1e-15 vntol=1e-9 reltol=1e-6 method=gear

vvpwr vpwr 0 'vdd'
vvgnd vgnd 0 0

* a one is clocked in at 4 ns, then the clock returns low with D high
vrst  rstb 0 'vdd'
vd    d    0 'vdd'
vclk  clk  0 pwl(0 0 4n 0 4.0167n 'vdd' 6n 'vdd' 6.0167n 0)

xdut clk d rstb vgnd vgnd vpwr vpwr q sky130_fd_sc_hd__dfrtp_2

* the same state as an operating point, from node sets on the slave; the
* sources' values at time 0 are the state's levels
.nodeset v(q)='vdd' v(xdut.a_1108_47#)='vdd' v(xdut.a_1283_21#)=0

.control
foreach g 1e-12 1e-15
  option gmin=$g
  tran 10p 200u 0 0.1u
  meas tran i_10n  avg i(vvpwr) from=10n to=20n
  meas tran i_1u   avg i(vvpwr) from=1u to=2u
  meas tran i_10u  avg i(vvpwr) from=10u to=20u
  meas tran i_100u avg i(vvpwr) from=100u to=150u
  meas tran i_150u avg i(vvpwr) from=150u to=200u
  op
  print i(vvpwr)
end
.endc

.end
