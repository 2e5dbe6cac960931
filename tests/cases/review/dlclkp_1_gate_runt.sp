* dlclkp_1 disable-edge runt probe
.lib {models} tt
.include {netlist}
.temp 25

* supplies
vpwr  vpwr 0 1.8
vpb   vpb  0 1.8
vgnd  vgnd 0 0
vnb   vnb  0 0

* stimulus, both replaced per run
vclk  clk  0 pwl(0 0 1.99n 0 2.01n 1.8)
vgate gate 0 pwl(0 1.8 1.5n 1.8 1.51n 0)

x1 clk gate vgnd vnb vpb vpwr gclk sky130_fd_sc_hd__dlclkp_1
cload gclk 0 2f

.control
foreach sl 0.01 0.5
  foreach off -300 -290 -280 -270 -260 -250 -240 -230 -220 -210 -200 -190 -180 -170 -160 -150 -140 -130 -120 -110 -100 -90 -80 -70 -60 -50 -40 -30 -20 -10 0 10 20 30 40 50 60 70 80 90 100
    setplot const

    * ramps: 20-80 slew s is a rail-to-rail ramp of s/0.6
    let rc = $sl*1e-9/0.6
    let c0 = 2e-9 - rc/2
    let c1 = 2e-9 + rc/2
    let g0 = 2e-9 + $off*1e-12 - 0.01e-9/0.6/2
    let g1 = 2e-9 + $off*1e-12 + 0.01e-9/0.6/2
    alter @vclk[pwl]  = [ 0 0   $&c0 0   $&c1 1.8 ]
    alter @vgate[pwl] = [ 0 1.8 $&g0 1.8 $&g1 0   ]
    tran 1p 4.5n 0 2p

    * measure GCLK over the clock-high phase
    let trise = -1
    let tfall = -1
    meas tran pk    max v(gclk) from=1n to=4.5n
    meas tran fin   find v(gclk) at=4.49n
    meas tran latch find v(x1.a_642_307#) at=4.49n
    meas tran tclk  when v(clk)=0.9 rise=1
    meas tran tgate when v(gate)=0.9 fall=1
    meas tran trise when v(gclk)=0.18 rise=1
    meas tran tfall when v(gclk)=0.18 fall=last
    let meas_off = tgate - tclk
    echo RES $sl $off $&meas_off $&pk $&fin $&latch $&trise $&tfall
    destroy all
  end
end
.endc
.end
