# ---------------------------------------------------------------------------
# sdlclkp_4_met4_fishbone_4p2mm.toml: sdlclkp_4 into a 4.2 mm met4 fishbone of 1.2 um with two taps and a far-end sink
# ---------------------------------------------------------------------------

name       = "sdlclkp_4_met4_fishbone_4p2mm"
why        = "resistive shielding on a fishbone at a fast input slew, where the fall edge shields most"
inductance = 0.64          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__sdlclkp_4"
related_pin = "CLK"
pin         = "GCLK"
when        = "GATE&!SCE"
slew        = 0.034

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met4"
width  = 1.2
length = 1595.0

[[segment]]
name   = "tap1"
parent = "spine1"
layer  = "met4"
width  = 1.2
length = 34.0

[[segment]]
name   = "spine2"
parent = "spine1"
layer  = "met4"
width  = 1.2
length = 1385.0

[[segment]]
name   = "tap2"
parent = "spine2"
layer  = "met4"
width  = 1.2
length = 52.0

[[segment]]
name   = "spine3"
parent = "spine2"
layer  = "met4"
width  = 1.2
length = 1220.0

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
