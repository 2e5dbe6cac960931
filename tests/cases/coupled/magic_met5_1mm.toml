# ---------------------------------------------------------------------------
# magic_met5_1mm.toml: the three met5 lines that Magic extracts beside the builder
# ---------------------------------------------------------------------------

name = "magic_met5_1mm"

[driver]
resistance = 20.0
rise       = 16.7

[[segment]]
name   = "first"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 1000.0

[[segment]]
name   = "middle"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 1000.0

[[segment]]
name   = "third"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 1000.0

[[sink]]
name        = "middle_end"
at          = "middle"
capacitance = 10.0

[[coupled]]
segments = ["first", "middle", "third"]
spacing  = 1.6
