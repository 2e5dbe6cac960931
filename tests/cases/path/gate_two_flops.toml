# ---------------------------------------------------------------------------
# gate_two_flops.toml: sdlclkp_4 into a short met5 spine with two dfrtp_2 flops
# ---------------------------------------------------------------------------

# short enough that the wire shields little of its capacitance, so that the gate's arrival lies near the
# Liberty's value at the total load

name        = "gate_two_flops"
temperature = 25.0
inductance  = "high"

[driver]
cell        = "sky130_fd_sc_hd__sdlclkp_4"
related_pin = "CLK"
pin         = "GCLK"
when        = "GATE&!SCE"
slew        = 0.1          # ns at CLK

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 300.0

[[segment]]
name   = "spine2"
parent = "spine1"
layer  = "met5"
width  = 1.6
length = 300.0

[[segment]]
name   = "tap1"
parent = "spine1"
layer  = "met4"
width  = 1.6
length = 30.0

[[segment]]
name   = "tap2"
parent = "spine2"
layer  = "met4"
width  = 1.6
length = 30.0

[[sink]]
name = "ff1"
at   = "tap1"
cell = "sky130_fd_sc_hd__dfrtp_2"
pin  = "CLK"

[[sink]]
name = "ff2"
at   = "tap2"
cell = "sky130_fd_sc_hd__dfrtp_2"
pin  = "CLK"
