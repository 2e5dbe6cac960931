# ---------------------------------------------------------------------------
# sdlclkp_4_met5_line_4p6mm.toml: sdlclkp_4 into 4.6 mm of met5 at 7.5 um, past its grid
# ---------------------------------------------------------------------------

name       = "sdlclkp_4_met5_line_4p6mm"
why        = "just past sdlclkp_4's bound, where the settled Ceff lies above the grid's last load of 0.5328 pF and the model must refuse the point"
inductance = 0.66          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__sdlclkp_4"
related_pin = "CLK"
pin         = "GCLK"
when        = "GATE&!SCE"
slew        = 0.26

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met5"
width  = 7.5
length = 4600.0

[[sink]]
name = "end1"
at   = "spine"
cell = "sky130_fd_sc_hd__dfrtp_2"
pin  = "CLK"

[[sink]]
name = "end2"
at   = "spine"
cell = "sky130_fd_sc_hd__edfxtp_1"
pin  = "CLK"

[[sink]]
name = "end3"
at   = "spine"
cell = "sky130_fd_sc_hd__sdfxtp_1"
pin  = "CLK"

[[sink]]
name = "end4"
at   = "spine"
cell = "sky130_fd_sc_hd__dfrtp_2"
pin  = "CLK"

[expect]
fails = "settled Ceff off the grid"
