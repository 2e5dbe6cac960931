# ---------------------------------------------------------------------------
# dlclkp_1_met5_fishbone_1p35mm.toml: dlclkp_1 into a 1.35 mm met5 fishbone of 2.8 um with two taps and a far-end sink
# ---------------------------------------------------------------------------

name       = "dlclkp_1_met5_fishbone_1p35mm"
why        = "near dlclkp_1's bound, with the settled Ceff a few percent under the grid's last load of 0.1529 pF"
inductance = 0.72          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dlclkp_1"
related_pin = "CLK"
pin         = "GCLK"
slew        = 0.31

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met5"
width  = 2.8
length = 515.0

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
width  = 2.8
length = 445.0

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
width  = 2.8
length = 390.0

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
