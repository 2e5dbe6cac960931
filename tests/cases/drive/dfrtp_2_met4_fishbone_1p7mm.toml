# ---------------------------------------------------------------------------
# dfrtp_2_met4_fishbone_1p7mm.toml: dfrtp_2 into a 1.7 mm met4 fishbone of 3.3 um with two taps and a far-end sink
# ---------------------------------------------------------------------------

name       = "dfrtp_2_met4_fishbone_1p7mm"
why        = "a met4 fishbone in the middle of dfrtp_2's range, its taps narrower than its spine"
inductance = 0.65          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dfrtp_2"
related_pin = "CLK"
pin         = "Q"
slew        = 0.14

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met4"
width  = 3.3
length = 645.0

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
width  = 3.3
length = 560.0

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
width  = 3.3
length = 495.0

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
