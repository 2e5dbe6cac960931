# ---------------------------------------------------------------------------
# dlclkp_1_met5_line_1p62mm.toml: dlclkp_1 into 1.62 mm of met5 at 2.8 um, past its grid
# ---------------------------------------------------------------------------

name       = "dlclkp_1_met5_line_1p62mm"
why        = "just past dlclkp_1's bound, where the settled Ceff lies above the grid's last load of 0.1529 pF and the model must refuse the point"
inductance = 0.72          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dlclkp_1"
related_pin = "CLK"
pin         = "GCLK"
slew        = 0.15

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met5"
width  = 2.8
length = 1620.0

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

[expect]
fails = "settled Ceff off the grid"
