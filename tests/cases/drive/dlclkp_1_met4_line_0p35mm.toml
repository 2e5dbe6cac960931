# ---------------------------------------------------------------------------
# dlclkp_1_met4_line_0p35mm.toml: dlclkp_1 into 0.35 mm of met4 at 2.2 um
# ---------------------------------------------------------------------------

name       = "dlclkp_1_met4_line_0p35mm"
why        = "the short end of dlclkp_1's range, where the cell sees almost its whole load, which tests the table more than the iteration"
inductance = 0.75          # pH/um

[driver]
cell        = "sky130_fd_sc_hd__dlclkp_1"
related_pin = "CLK"
pin         = "GCLK"
slew        = 0.095

[[segment]]
name   = "spine"
parent = "driver"
layer  = "met4"
width  = 2.2
length = 350.0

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
