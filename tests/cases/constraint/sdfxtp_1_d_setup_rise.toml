# ---------------------------------------------------------------------------
# sdfxtp_1_d_setup_rise.toml: constraint point that stopped a build
# ---------------------------------------------------------------------------

# The tt_025C_1v80 build on the kit's netlist stopped here with "Error: measure vchk find(AT): out of
# interval". With corner times written to 10 digits, the clock edge began 3e-19 s after a time point of
# ngspice's own, the transient stopped with "timestep too small" at 3.47917 ns, and the check after it
# found no data. The extracted netlist takes other time points and ran this point then too.

spec        = "sdfxtp_1"
constraint  = "D_setup_rising"
table       = "rise_constraint"
corner      = "tt_025C_1v80"
related     = 0.3775      # ns, a midpoint of the first refinement round
constrained = 0.01        # ns
clock_start = 3.4791666666666672e-09    # s, the clock corner where the transient stopped
