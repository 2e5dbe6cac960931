# ---------------------------------------------------------------------------
# sdlclkp_4_met5_line_4p1mm.toml: sdlclkp_4 into 4.1 mm of met5 at 7.5 um
# ---------------------------------------------------------------------------

name       = "sdlclkp_4_met5_line_4p1mm"
why        = "near sdlclkp_4's bound, with the settled Ceff a few percent under the grid's last load of 0.5328 pF"
inductance = 0.66          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__sdlclkp_4"
related_pin = "CLK"
pin         = "GCLK"
when        = "GATE&!SCE"
slew        = 0.078

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met5"
width  = 7.5
length = 4100.0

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
