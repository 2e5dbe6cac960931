# ---------------------------------------------------------------------------
# constraint_time_step.py: search one constraint at two points, one time step
# ---------------------------------------------------------------------------

# The probe behind the constraint time step in the method note: run it once with the
# clamp in char/constraint.py at 0.5 to 5 ps and once at 5 to 10 ps, and compare.
#   PDK_ROOT=... build/venv/bin/python tests/cases/probes/constraint_time_step.py D_setup_rising rise_constraint

import sys

from uvula.char import constraint as C
from uvula.char.spec import load
from uvula.corners import corner
from uvula.kit.liberty import KitLiberty
from uvula.kit.paths import Kit
from uvula.spice.pool import Runner

spec = load(sys.argv[3] if len(sys.argv) > 3 else "cells/dfrtp_2.toml")
kit = Kit()
thresholds = KitLiberty(kit.liberty("tt_025C_1v80"), [spec.cell]).thresholds
c = next(x for x in spec.constraints if x.name == sys.argv[1])
points = [C.Point(0.01, 0.01), C.Point(0.5, 0.5)]
setup = C.setup_for(spec, c, sys.argv[2], corner("tt_025C_1v80"), kit, thresholds)
probe = C.search(setup, points, Runner("build/probe", 1), "probe")
print(C.table_values(setup, probe))
