# ---------------------------------------------------------------------------
# dfrtp_2_met4_line_0p32mm.toml: dfrtp_2 into 0.32 mm of met4 at 0.9 um
# ---------------------------------------------------------------------------

name       = "dfrtp_2_met4_line_0p32mm"
why        = "the short end of dfrtp_2's range, a narrow met4 line at a slow input slew"
inductance = 0.8          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dfrtp_2"
related_pin = "CLK"
pin         = "Q"
slew        = 0.52

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met4"
width  = 0.9
length = 320.0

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
