# ---------------------------------------------------------------------------
# table.py: the survey figures of a tree description, as a table
# ---------------------------------------------------------------------------

from pathlib import Path

from ..corners import HEADER_TABLE
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit
from . import figures, ladder, trees

VDD = 1.8


def figures_text(path, reference=False, folder="build/wires"):
    """Per segment the line figures, per sink the node figures, and with `reference` the ngspice delay."""
    tree = trees.build(path)
    lumped = trees.lumped(tree)
    damping = figures.node_damping(lumped)
    ratio = figures.node_rise_ratio(lumped, tree.driver.rise)
    elmore = figures.equivalent_elmore(lumped)
    d = tree.driver
    driver = f"{d.cell} {d.arc}, " if d.cell else ""
    lines = [f"tree {tree.name} ({tree.source}): {driver}source {d.resistance:.1f} ohm, ramp {d.rise * 1e12:.2f} ps, "
             f"inductance {tree.inductance}, {tree.variant} layers at {tree.temperature:g} C",
             "",
             f"{'segment':<12} {'layer':<5} {'w um':>6} {'l um':>8} {'R ohm/um':>9} {'L pH/um':>8} {'C fF/um':>8} "
             f"{'eq1 zeta':>9} {'eq3 ratio':>9} {'eq6 ps':>8}"]
    for s in tree.segments:
        length = s.length * trees.UM
        zeta = figures.line_damping(s.r, s.l, s.c, length)
        rise = figures.rise_ratio_line(d.rise, s.l, s.c, length)
        delay = figures.line_delay(s.r, s.l, s.c, length)
        lines.append(f"{s.name:<12} {s.layer:<5} {s.width:>6g} {s.length:>8g} {s.r * 1e-6:>9.5f} {s.l * 1e6:>8.4f} "
                     f"{s.c * 1e9:>8.4f} {zeta:>9.3f} {rise:>9.3f} {delay * 1e12:>8.2f}")
    found = {}
    if reference:
        thresholds = KitLiberty(Kit().liberty(HEADER_TABLE), []).thresholds
        found, _ = ladder.reference(tree, thresholds, VDD, Path(folder) / tree.name)
    lines += ["", f"{'sink':<12} {'C fF':>7} {'eq4 zeta':>9} {'eq5 ratio':>9} {'eq13 ps':>8}"
              + (f" {'ngspice ps':>10} {'error %':>8}" if reference else "")]
    for sink in tree.sinks:
        k = lumped.sinks[sink.name]
        line = (f"{sink.name:<12} {sink.capacitance * 1e15:>7.3f} {damping[k]:>9.3f} {ratio[k]:>9.3f} "
                f"{elmore[k] * 1e12:>8.2f}")
        if reference and sink.name not in found:
            line += f" {'quiet':>10}"
        elif reference:
            delay = found[sink.name].delay
            line += f" {delay * 1e12:>10.2f} {(elmore[k] - delay) / delay * 100:>+8.1f}"
        lines.append(line)
    return "\n".join(lines) + "\n"
