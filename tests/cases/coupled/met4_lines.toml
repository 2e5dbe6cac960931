# ---------------------------------------------------------------------------
# met4_lines.toml: three coupled met4 lines, whose shielded fringe is not served
# ---------------------------------------------------------------------------

name = "case"

[driver]
resistance = 20.0
rise       = 16.7

[[segment]]
name   = "left"
parent = "driver"
layer  = "met4"
width  = 0.3
length = 500.0

[[segment]]
name   = "middle"
parent = "driver"
layer  = "met4"
width  = 0.3
length = 500.0

[[segment]]
name   = "right"
parent = "driver"
layer  = "met4"
width  = 0.3
length = 500.0

[[sink]]
name        = "middle_end"
at          = "middle"
capacitance = 10.0

[[coupled]]
segments = ["left", "middle", "right"]
spacing  = 0.3
