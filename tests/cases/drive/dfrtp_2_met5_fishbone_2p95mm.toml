# ---------------------------------------------------------------------------
# dfrtp_2_met5_fishbone_2p95mm.toml: dfrtp_2 into a 2.95 mm met5 fishbone of 3.3 um with two taps and a far-end sink
# ---------------------------------------------------------------------------

name       = "dfrtp_2_met5_fishbone_2p95mm"
why        = "near dfrtp_2's bound, with the settled Ceff a few percent under the grid's last load of 0.3223 pF"
inductance = 0.76          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dfrtp_2"
related_pin = "CLK"
pin         = "Q"
slew        = 0.33

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met5"
width  = 3.3
length = 1120.0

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
width  = 3.3
length = 975.0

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
width  = 3.3
length = 855.0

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
