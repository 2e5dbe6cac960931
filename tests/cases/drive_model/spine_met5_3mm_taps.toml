# ---------------------------------------------------------------------------
# spine_met5_3mm_taps.toml: 3 mm met5 spine with eight dfrtp_2 taps
# ---------------------------------------------------------------------------

# the driver model's sanity case: sdlclkp_4 behind it, taps at the far end of each eighth of the spine;
# the [driver] below is a placeholder, the driver model puts the cell's Thevenin source there

name        = "spine_met5_3mm_taps"
temperature = 25.0
inductance  = "high"

[driver]
resistance = 2500.0       # ohm
rise       = 200.0        # ps, rail to rail

[[segment]]
name   = "spine1"
parent = "driver"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine2"
parent = "spine1"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine3"
parent = "spine2"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine4"
parent = "spine3"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine5"
parent = "spine4"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine6"
parent = "spine5"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine7"
parent = "spine6"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[segment]]
name   = "spine8"
parent = "spine7"
layer  = "met5"
width  = 4.0              # um
length = 375.0            # um

[[sink]]
name        = "ff1"
at          = "spine1"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff2"
at          = "spine2"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff3"
at          = "spine3"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff4"
at          = "spine4"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff5"
at          = "spine5"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff6"
at          = "spine6"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff7"
at          = "spine7"
capacitance = 2.0708      # fF, dfrtp_2 CLK

[[sink]]
name        = "ff8"
at          = "spine8"
capacitance = 2.0708      # fF, dfrtp_2 CLK
