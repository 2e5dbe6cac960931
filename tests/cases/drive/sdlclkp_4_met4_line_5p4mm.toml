# ---------------------------------------------------------------------------
# sdlclkp_4_met4_line_5p4mm.toml: sdlclkp_4 into 5.4 mm of met4 at 1.3 um
# ---------------------------------------------------------------------------

name       = "sdlclkp_4_met4_line_5p4mm"
why        = "resistive shielding, where a long narrow met4 line behind the strongest driver brings the settled Ceff well under the total"
inductance = 0.78          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__sdlclkp_4"
related_pin = "CLK"
pin         = "GCLK"
when        = "GATE&!SCE"
slew        = 0.185

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met4"
width  = 1.3
length = 5400.0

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
