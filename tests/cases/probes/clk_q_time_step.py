# ---------------------------------------------------------------------------
# clk_q_time_step.py: CLK to Q at own and quarter step
# ---------------------------------------------------------------------------

# The probe behind the time step paragraph of the method note. It runs the build's own
# flop_delay sessions for dfrtp_2 and edfxtp_1 at the step of char/delay.py and at a quarter
# of it, and compares each delay with the committed tt library.
#   PDK_ROOT=/opt/pdk build/venv/bin/python tests/cases/probes/clk_q_time_step.py

import sys
from pathlib import Path

import numpy as np

from uvula.char import delay
from uvula.char.spec import load
from uvula.corners import HEADER_TABLE, corner as find_corner
from uvula.kit.liberty import KitLiberty
from uvula.kit.paths import Kit
from uvula.liberty.table import lookup
from uvula.spice import session as spice

LIBRARY = Path("lib/tt_025C_1v80/uvula_ladder__tt_025C_1v80.lib")
CORNER  = "tt_025C_1v80"
ARC     = "CLK_Q_rising_edge"
FACTORS = (1.0, 0.25)
RUNS    = Path("build/probe")

# (cell, on-grid slew index, on-grid load index); the off-grid points move one axis at a time
CELLS = (("dfrtp_2", 5, 4), ("edfxtp_1", 5, 4))
OFF_SLEW = 1.0                        # ns, inside the last slew interval


# ---------------------------------------------------------------------------
# committed tables
# ---------------------------------------------------------------------------

def child(parent, name, argument=None):
    return next(g for g in parent.groups if g.group_name == name
                and (argument is None or [str(a).strip('"') for a in g.args] == [argument]))


def committed(cell):
    """index_1, index_2 and the cell_rise and cell_fall values of one CLK to Q group."""
    library = KitLiberty(LIBRARY, [cell])
    pin = child(library.cells[cell], "pin", "Q")
    timing = next(t for t in pin.get_groups("timing")
                  if str(t["related_pin"]).strip('"') == "CLK" and str(t["timing_type"]).strip('"') == "rising_edge")
    tables = {}
    for name in ("cell_rise", "cell_fall"):
        lut = child(timing, name)
        tables[name] = np.array(lut.get_array("values"), dtype=float)
        index_1 = np.array(lut.get_array("index_1")).ravel()
        index_2 = np.array(lut.get_array("index_2")).ravel()
    return index_1, index_2, tables


# ---------------------------------------------------------------------------
# one session at a scaled step
# ---------------------------------------------------------------------------

def simulate(spec, corner, kit, thresholds, points, factor, label):
    rule = delay.max_step_ns
    delay.max_step_ns = lambda *args: factor * rule(*args)
    try:
        arc = next(a for a in spec.arcs if a.name == ARC)
        state = arc.states[0]
        # the header the committed library was built with: the whole tt section
        models = f'.lib "{kit.models}" {corner.process}'
        session = delay.point_session(spec, arc, state, corner, kit, thresholds, points, label, models=models)
        spice.run(session, RUNS)
        values, _ = delay.point_values(spec, arc, state, corner, session, thresholds)
    finally:
        delay.max_step_ns = rule
    steps = {}
    for slew, load in points:
        ramp = min(thresholds.ramp_time(slew, "rise"), thresholds.ramp_time(slew, "fall"))
        steps[(slew, load)] = factor * rule(spec, ramp, load)
    return values, steps, session.cpu_seconds


# ---------------------------------------------------------------------------
# compare
# ---------------------------------------------------------------------------

def main():
    kit = Kit()
    corner = find_corner(CORNER)
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), []).thresholds
    worst_step = 0.0
    print(f"{'cell':9} {'slew':>9} {'load':>10} {'table':9} {'step':>8} {'library':>10} "
          f"{'own':>10} {'quarter':>10} {'own-lib':>8} {'qtr-lib':>8} {'qtr-own':>8} {'qtr-own':>8}")
    print(f"{'':9} {'ns':>9} {'pF':>10} {'':9} {'ps':>8} {'ps':>10} {'ps':>10} {'ps':>10} "
          f"{'ps':>8} {'ps':>8} {'ps':>8} {'%':>8}")
    for short, i, j in CELLS:
        spec = load(f"cells/{short}.toml")
        index_1, index_2, tables = committed(spec.cell)
        slew, load_pf = float(index_1[i]), float(index_2[j])
        # geometric middle of the load interval below the on-grid load
        off_load = float(np.sqrt(index_2[j - 1] * index_2[j]))
        points = [(slew, load_pf), (OFF_SLEW, load_pf), (slew, off_load)]
        runs = {}
        for factor in FACTORS:
            label = f"clk_q_time_step__{short}__{factor:g}"
            runs[factor] = simulate(spec, corner, kit, thresholds, points, factor, label)
        for point in points:
            for table in ("cell_rise", "cell_fall"):
                library = lookup(index_1, index_2, tables[table], *point) * 1e3
                own = runs[1.0][0][point][table] * 1e3
                quarter = runs[0.25][0][point][table] * 1e3
                shift = 100 * (quarter - own) / own
                worst_step = max(worst_step, abs(shift))
                print(f"{short:9} {point[0]:9.6g} {point[1]:10.6g} {table:9} {runs[1.0][1][point] * 1e3:8.3f} "
                      f"{library:10.3f} {own:10.3f} {quarter:10.3f} {own - library:8.3f} {quarter - library:8.3f} "
                      f"{quarter - own:8.3f} {shift:8.3f}")
        print(f"{short}: CPU {runs[1.0][2]:.1f} s at own step, {runs[0.25][2]:.1f} s at a quarter")
    print(f"largest move from own to quarter step: {worst_step:.3f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
