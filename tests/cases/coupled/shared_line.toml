# ---------------------------------------------------------------------------
# shared_line.toml: one line named in two coupled groups
# ---------------------------------------------------------------------------

name = "case"

[driver]
resistance = 20.0
rise       = 16.7

[[segment]]
name   = "a"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 500.0

[[segment]]
name   = "b"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 500.0

[[segment]]
name   = "c"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 500.0

[[segment]]
name   = "d"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 500.0

[[segment]]
name   = "e"
parent = "driver"
layer  = "met5"
width  = 1.6
length = 500.0

[[sink]]
name        = "b_end"
at          = "b"
capacitance = 10.0

[[coupled]]
segments = ["a", "b", "c"]
spacing  = 1.6

[[coupled]]
segments = ["c", "d", "e"]
spacing  = 1.6
