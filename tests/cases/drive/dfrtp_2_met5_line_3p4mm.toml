# ---------------------------------------------------------------------------
# dfrtp_2_met5_line_3p4mm.toml: dfrtp_2 into 3.4 mm of met5 at 3.3 um, past its grid
# ---------------------------------------------------------------------------

name       = "dfrtp_2_met5_line_3p4mm"
why        = "just past dfrtp_2's bound, where the settled Ceff lies above the grid's last load of 0.3223 pF and the model must refuse the point"
inductance = 0.76          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dfrtp_2"
related_pin = "CLK"
pin         = "Q"
slew        = 0.2

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met5"
width  = 3.3
length = 3400.0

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
