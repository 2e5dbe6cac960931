# ---------------------------------------------------------------------------
# lumped_rlc.toml: a short met5 line into a large load, close to one series RLC
# ---------------------------------------------------------------------------

# the line's own capacitance is about 1% of the 1 pF load, so the sink rings like a lumped series RLC
# whose ramp response has a closed form. An ideal ramp drives it; no cell of the library drives 2 ohm.

name        = "lumped_rlc"
inductance  = 0.7          # pH/um

[driver]
resistance = 2.0
rise       = 10.0

[[segment]]
name   = "stub"
parent = "driver"
layer  = "met5"
width  = 4.0
length = 100.0

[[sink]]
name        = "load"
at          = "stub"
capacitance = 1000.0
