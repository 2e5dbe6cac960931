# ---------------------------------------------------------------------------
# bench_points.toml: fixed points of the constraint bench
# ---------------------------------------------------------------------------

# Each point is searched afresh in every state its table serves, as the off-grid points are, and
# counts towards the bench's worst ratio at its corner. Slews are in ns.

# A cell centre off every refinement midpoint's grid line. The captured level that needs the longer
# setup changes near a CLK slew of 1.25 ns, so the larger requirement dips inside the interval.
[[point]]
cell        = "sky130_fd_sc_hd__edfxtp_1"
constraint  = "DE_setup_rising"
table       = "rise_constraint"
corner      = "tt_125C_1v80"
related     = 1.25
constrained = 1.0
about       = "centre of the cell CLK 1.0 to 1.5 ns by DE 0.5 to 1.5 ns of the kit grid refined without cell centres"

# Two cell centres that tests/cases/probes/centre_probe.py found past the bound in tables refined on their
# grid lines alone. Both lie near the 2 ps floor, where a bend of a few ps already misses.
[[point]]
cell        = "sky130_fd_sc_hd__dfrtp_2"
constraint  = "RESET_B_recovery_rising"
table       = "rise_constraint"
corner      = "tt_025C_1v80"
related     = 0.625
constrained = 1.25
about       = "centre of the cell CLK 0.5 to 0.75 ns by RESET_B 1.0 to 1.5 ns of the kit grid refined without cell centres"

[[point]]
cell        = "sky130_fd_sc_hd__dfrtp_2"
constraint  = "D_hold_rising"
table       = "fall_constraint"
corner      = "tt_025C_1v80"
related     = 0.07125
constrained = 0.07125
about       = "centre of the cell CLK 0.01 to 0.1325 ns by D 0.01 to 0.1325 ns of the kit grid refined without cell centres"
