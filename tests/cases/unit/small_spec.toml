# ---------------------------------------------------------------------------
# small_spec.toml: hand cell specification for the loader tests
# ---------------------------------------------------------------------------

cell       = "sky130_fd_sc_hd__dlclkp_1"
drive_kohm = 8.0
setup_ns   = 0.5

[pins]
CLK  = { direction = "input", clock = true }
GATE = { direction = "input" }
GCLK = { direction = "output", state_function = "(CLK*M0)" }
M0   = { direction = "internal", internal_node = "M0" }

[[arc]]
deck         = "unate_delay"
pin          = "GCLK"
related_pin  = "CLK"
timing_type  = "combinational"
timing_sense = "positive_unate"
side         = { GATE = 1 }

[[capacitance]]
pin    = "CLK"
states = [{ GATE = 0 }, { GATE = 1 }]

[[capacitance]]
pin    = "GATE"
states = [{ CLK = 0 }]

[[leakage]]
steps  = [{ CLK = 0, GATE = 1 }]
expect = { GCLK = 0 }

[[leakage]]
steps  = [{ CLK = 0, GATE = 1 }, { CLK = 1 }]
expect = { GCLK = 1 }

[[pin_energy]]
pin    = "CLK"
steps  = [{ CLK = 0, GATE = 0 }]
expect = { GCLK = 0 }

[[pin_energy]]
pin    = "GATE"
steps  = [{ CLK = 0, GATE = 0 }]
expect = { GCLK = 0 }
