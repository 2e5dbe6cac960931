# ---------------------------------------------------------------------------
# fixed_grid_build.py: all six cells on the committed grids
# ---------------------------------------------------------------------------

# Characterises every cell at both corners on the grids of the library in lib/, without refinement,
# as make sample does for its two cells, into another build folder. signoff's rebuilt check can then
# hold a method change to the committed values table by table, where a refined build would place
# its midpoints differently.
#   PDK_ROOT=/opt/pdk build/venv/bin/python tests/cases/probes/fixed_grid_build.py build_fixed
#   mv build/lib build/lib_refined && cp -r build_fixed/lib build/lib
#   signoff run signoff/uvula.toml --only rebuilt -v

import sys

from uvula.cli import CELL_SPECS, _build

missing = _build({"tt_025C_1v80": CELL_SPECS, "tt_125C_1v80": CELL_SPECS}, sys.argv[1], None, False,
                 committed="lib")
print("misses not listed:", missing or "none")
sys.exit(1 if missing else 0)
