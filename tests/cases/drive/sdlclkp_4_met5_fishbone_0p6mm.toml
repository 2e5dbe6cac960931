# ---------------------------------------------------------------------------
# sdlclkp_4_met5_fishbone_0p6mm.toml: sdlclkp_4 into a 0.6 mm met5 fishbone of 2.2 um with two taps and a far-end sink
# ---------------------------------------------------------------------------

name       = "sdlclkp_4_met5_fishbone_0p6mm"
why        = "the short end of sdlclkp_4's range at a slow input slew, where the cell sees almost its whole load"
inductance = 0.74          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__sdlclkp_4"
related_pin = "CLK"
pin         = "GCLK"
when        = "GATE&!SCE"
slew        = 0.42

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met5"
width  = 2.2
length = 230.0

[[segment]]
name   = "tap1"
parent = "spine1"
layer  = "met5"
width  = 1.8
length = 34.0

[[segment]]
name   = "spine2"
parent = "spine1"
layer  = "met5"
width  = 2.2
length = 200.0

[[segment]]
name   = "tap2"
parent = "spine2"
layer  = "met5"
width  = 1.8
length = 52.0

[[segment]]
name   = "spine3"
parent = "spine2"
layer  = "met5"
width  = 2.2
length = 170.0

[[sink]]
name = "ff1"
at   = "tap1"
cell = "sky130_fd_sc_hd__dfrtp_2"
pin  = "CLK"

[[sink]]
name = "ff2"
at   = "tap2"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin  = "CLK"

[[sink]]
name = "ff3"
at   = "spine3"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin  = "CLK"
