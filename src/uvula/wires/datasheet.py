# ---------------------------------------------------------------------------
# datasheet.py: doc/wires.rst, the layer table and the bracket
# ---------------------------------------------------------------------------

import sys
from pathlib import Path

from ..kit.paths import Kit
from ..liberty.writer import generator_comment, write_atomic
from . import inductance, layers

WIDTHS       = (1.6, 4.0, 10.0)      # um
COUPLED_CASE = "tests/cases/coupled/magic_met5_1mm.toml"
UNSERVED     = ("met3", "met4")      # layers whose shielded fringe the datasheet sets beside Magic's


def _table(title, widths, header, rows):
    lines = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def _verdict(found):
    from ..report import wires as report
    from .study import CELLS
    cell = [abs(r["delay_change"]) for r in found if r["driver"] in CELLS]
    starts = {}
    for rise in (20.0, 100.0):
        for layer in ("met4", "met5"):
            for width in WIDTHS:
                for start, _ in report.ranges(found, layer, width, "ideal", rise)[0]:
                    starts.setdefault(rise, []).append(start)
    words = [f"Driven by sdlclkp_4 or dfrtp_2, inductance changes the sink delay by at most {100 * max(cell):.2f}% "
             "at any step of its bracket, so a cell-driven spine on sky130 stays an RC net at every length, width "
             "and layer of the sweep." if max(cell) < 0.05 else
             f"Driven by sdlclkp_4 or dfrtp_2, inductance changes the sink delay by up to {100 * max(cell):.2f}%."]
    for rise, values in sorted(starts.items()):
        known = [v for v in values if v is not None]
        if len(known) < len(values):
            words.append(f"Behind 50 ohm at a {rise:g} ps ramp, the change passes 5% already at the shortest length "
                         "of some lines.")
        elif known:
            words.append(f"Behind 50 ohm at a {rise:g} ps ramp, it passes 5% from {min(known) / 1000:.2f} to "
                         f"{max(known) / 1000:.2f} mm on, depending on layer and width.")
    return [" ".join(words)]


def answer_lines(results):
    """Section 4: where a spine stops being an RC net, cell-driven and 50-ohm cases side by side."""
    import json
    from ..report import wires as report
    from .study import changes
    data = json.loads(Path(results).read_text())
    found = changes(data["rows"])
    run = data["run"]
    lines = ["4. Where a spine stops being an RC net", "======================================", "",
             f"The wire study (run `{run['command']}` at commit {run['commit']}) drove single "
             "met4 and met5 lines of 0.5 to 5 mm, loaded by eight dfrtp_2 CLK pins, through the source resistance of "
             "sdlclkp_4 or dfrtp_2 taken from the written tt library, and through an ideal ramp behind 50 ohm. Table 4 "
             "gives the largest change that inductance at the top of its bracket makes to the sink delay with each "
             "cell, and the lengths over which it passes 5% behind 50 ohm.", "", *_verdict(found), ""]
    rows = []
    for layer in ("met4", "met5"):
        for width in WIDTHS:
            cells = []
            for driver in ("sdlclkp_4", "dfrtp_2"):
                changes_here = [abs(r["delay_change"]) for r in found
                                if (r["layer"], r["width"], r["driver"], r["step"]) == (layer, width, driver,
                                                                                       inductance.STEPS - 1)]
                cells.append(f"{100 * max(changes_here):.2f}" if changes_here else "-")
            spans = [report._range_text(report.ranges(found, layer, width, "ideal", rise)[0]) for rise in (20.0, 100.0)]
            rows.append([layer, f"{width:g}", *cells, *spans])
    lines += _table("Table 4. Change that inductance makes to the sink delay, top of the bracket", (7, 7, 12, 12, 20, 20),
                    ["layer", "width (um)", "sdlclkp_4, largest (%)", "dfrtp_2, largest (%)",
                     "50 ohm, 20 ps ramp: above 5%", "50 ohm, 100 ps ramp: above 5%"], rows)
    return lines


def coupled_lines(kit, folder):
    """Coupled lines' capacitance: the builder beside Magic's extraction of the same three lines."""
    from . import extraction, trees
    tree = trees.build(COUPLED_CASE, kit)
    first, middle, _ = (tree.segment(name) for name in extraction.LINES)
    record = layers.layer(first.layer, tree.variant, kit)
    spacing = tree.coupled[0]["spacing"]
    found = extraction.extract(first.layer, first.width, spacing, Path(folder) / first.layer, kit=kit)
    coupling = [k.c for k in tree.couplings if k.c > 0][0] * trees.UM
    area = record.cpersqdist * first.width * layers.PICOFARAD
    fringe = layers.shielded_fringe(first.layer, spacing, tree.variant, kit=kit)
    rules = layers.rcx_rules(kit, tree.variant).relative_to(kit.top)
    other = layers.coupling_capacitance(first.layer, spacing, tree.variant, kit=kit, flavour="magic")
    lines = [f"A line with neighbours has less capacitance to ground than an isolated one, because each neighbour "
             "shields the fringe on its side. The ground capacitance of a line of a coupled group is therefore its "
             "area term, CPERSQDIST w, plus one fringe per side: the LEF's EDGECAPACITANCE on an open side and the "
             "shielded fringe at the drawn spacing on a side with a neighbour. The shielded fringe and the coupling "
             f"capacitance come from the kit's rules file {rules}. Its third column holds the area term of the "
             "table's width plus the fringe of one side, so the shielded fringe is that column less the area term. "
             "The rules tabulate each layer at its minimum width only, and a wider line takes the same fringe and "
             f"coupling. The kit's .magic flavour of the rules gives {other * 1e18:.1f} aF/um of {first.layer} "
             f"coupling at {spacing:g} um against {coupling * 1e18:.1f} aF/um in this one. Table 3 sets the "
             f"builder's values beside Magic's extraction of three {first.layer} lines of {first.width:g} um at "
             f"{spacing:g} um spacing and {extraction.LENGTH:g} um length with the kit's tech file (ext2spice "
             "cthresh 0). The Magic test (tests/test_extraction.py) runs the same extraction and holds each "
             "line's ground and coupling capacitance to Magic's within 10%.", ""]
    builder = [first.c * trees.UM, middle.c * trees.UM, coupling]
    magic = [found.ground[0], found.ground[1], found.coupling[0]]
    rows = [["area term", f"{area * 1e18:.2f}", f"{area * 1e18:.2f}", "-"],
            ["fringe per side", f"{record.edge_capacitance * 1e6:.2f} open, {fringe * 1e18:.2f} shielded",
             f"{fringe * 1e18:.2f} shielded", "-"],
            ["builder", *(f"{value * 1e18:.2f}" for value in builder)],
            ["Magic", *(f"{value * 1e18:.2f}" for value in magic)],
            ["builder against Magic", *(f"{(a / b - 1) * 100:+.1f}%" for a, b in zip(builder, magic))]]
    lines += _table(f"Table 3. Capacitance of three coupled {first.layer} lines (aF/um)", (22, 26, 20, 20),
                    ["value", "outer line to ground", "middle line to ground", "between neighbours"], rows)

    # the same reading on layers the builder refuses
    ratios = []
    for name in UNSERVED:
        other_record = layers.layer(name, tree.variant, kit)
        row, table, _ = layers.rcx_rows(name, other_record.spacing, tree.variant, kit=kit)
        other_area = other_record.cpersqdist * table.width
        extracted = extraction.extract(name, other_record.width, other_record.spacing, Path(folder) / name, kit=kit)
        shielded = (extracted.ground[1] / layers.PICOFARAD - other_record.cpersqdist * other_record.width) / 2
        ratios.append(f"{(row[2] - other_area) / shielded:.1f} times on {name}")
    lines += [f"At minimum width and spacing the same reading of the rules gives {' and '.join(ratios)} the "
              "shielded fringe of Magic's extraction, so the builder refuses a coupled group on any layer but "
              f"{', '.join(layers.SHIELDED_LAYERS)}.", ""]
    return lines


def text(command, kit=None, study=None, folder="build/wires/datasheet"):
    kit = kit or Kit()
    comment = generator_comment("doc/wires.rst").splitlines()
    commit = next(line for line in comment if "commit:" in line).split("commit:", 1)[1].strip(" */")
    lines = [f".. Generated by uvula-ladder (uvula.wires.datasheet) with `{command}` at commit {commit}; do not edit.",
             "", "==========", "Wire model", "==========", "",
             "1. Layers", "=========", "",
             "Each segment of a tree takes its sheet resistance, capacitance and sizes from the kit's technology LEF "
             "of the chosen variant (nominal, minimum or maximum), and its temperature factor from the kit's generic "
             "metal resistor model of the layer. The LEF's sheet resistance is taken as the value at 25 C and scaled "
             "by the model's factor 1 + tc1 (T - tref) + tc2 (T - tref)^2 at T over its value at 25 C, so the factor "
             "is exactly 1 at 25 C. A wire without neighbours has CPERSQDIST w + 2 EDGECAPACITANCE to ground per "
             "micron, and the lines of a coupled group are given in section 3. Table 1 gives the nominal values the "
             "code reads.", ""]
    rows = []
    for name in layers.LAYERS:
        record = layers.layer(name, "nom", kit)
        tc1, tc2, tref = layers.coefficients(name, kit)
        rows.append([name, f"{record.rpersq:g}", f"{record.cpersqdist:g}", f"{record.edge_capacitance:g}",
                     f"{record.thickness:g}", f"{record.width:g}", f"{record.spacing:g}",
                     f"{tc1:g}, {tc2:g}, {tref:g}", f"{layers.temperature_factor(name, 125.0, kit):.4f}"])
    lines += _table("Table 1. Layers (nominal technology LEF, generic metal resistor models)",
                    (8, 10, 12, 12, 10, 9, 9, 18, 12),
                    ["layer", "RPERSQ (ohm/sq)", "CPERSQDIST (pF/um^2)", "EDGECAPACITANCE (pF/um)", "THICKNESS (um)",
                     "WIDTH (um)", "SPACING (um)", "tc1, tc2, tref", "factor at 125 C"], rows)
    grid = inductance.read_grid()
    lines += ["2. Inductance bracket", "=====================", "",
              "No inductance extractor is installed, so the loop inductance of a wire is bracketed under a "
              "nearest-return assumption, with the partial self and mutual inductances of rectangular bars in closed "
              "form (Hoer and Love). The low end returns through a bar of the wire's own width at the layer's "
              "minimum spacing. The high end returns through the nearest strap of the flow's sky130hd power grid, "
              f"read from platforms/sky130hd/pdn.tcl of the OpenROAD flow, at a quarter of the strap pitch. The loop resistance adds the return bar's "
              "resistance to the wire's, each with its own width and temperature factor. Table 2 gives the bracket at "
              "25 C for three widths.", ""]
    rows = []
    for layer in inductance.GRID_LAYERS:
        stripe = grid.stripe(layer)
        for width in WIDTHS:
            found = inductance.bracket(layer, width, grid=grid, kit=kit)
            rows.append([layer, f"{width:g}", f"{found.low * 1e12:.4f}", f"{found.high * 1e12:.4f}",
                         ", ".join(f"{v * 1e12:.3f}" for v in found.values),
                         f"{found.low_return[1]:g}", f"{found.high_return[1]:g} ({stripe.width:g} um strap)",
                         f"{found.loop_resistance[0]:.5f}, {found.loop_resistance[1]:.5f}"])
    lines += _table("Table 2. Loop inductance bracket at 25 C", (7, 7, 9, 9, 24, 11, 16, 17),
                    ["layer", "width (um)", "low (pH/um)", "high (pH/um)", "five study values (pH/um)",
                     "low return at (um)", "high return at (um)", "loop R, low and high (ohm/um)"], rows)
    lines += ["Above about 11.7 um a met5 wire returns through the strap with less inductance than through a bar of "
              "its own width at minimum spacing, so the bracket is refused there rather than inverted.", "",
              "3. Trees, reference ladders and figures", "=======================================", "",
              "A tree description (TOML) names its driver (a source resistance and a rail-to-rail input ramp, or a "
              "cell arc of the written library, whose resistance is the slope of cell_rise against load over the two "
              "largest loads and whose ramp is its rise transition at the smallest load over 0.6), its segments by "
              "layer, width, length and parent, its sinks by capacitance or cell pin, and the bracket step of its "
              "inductance. The builder fills in each segment's loop resistance, loop inductance and ground "
              "capacitance per metre. Three coupled lines share one return bar a pitch beyond the third line, and "
              "each pair carries the loop mutual inductance M12 - M1r - M2r + Lr.", "",
              *coupled_lines(kit, folder),
              "The reference ladder is written from those per-metre values alone. Each segment is cut into pi "
              "sections, at least 50 and none longer than the distance travelled in a twentieth of the input ramp, "
              "and the largest time step is a fiftieth of the ramp. Halving both must move every sink delay and "
              "slew by less than 0.2% or 0.05 ps, whichever is larger, and the finer ladder's values are the "
              "reference. A ladder that moves by more is halved again, at most three times in all, and a tree that "
              "still moves is refused. The floor of 0.05 ps keeps the bound above ngspice's crossing interpolation "
              "on fast slews, where 0.2% of 5 ps would be 10 fs. The underdamped line "
              "tests/cases/unseen/r5_underdamped.toml needs the second halving, which tests/test_ladder.py holds. "
              "Delay is taken from the input's 50% crossing to the sink's, slew between the sink's 20% "
              "and 80% crossings. A single line is also simulated as ngspice's lossy transmission line (LTRA).", "",
              "The figures of On-Chip Inductance Cons and Pros are computed on a lumped copy of the tree with 50 "
              "sections per segment, the source resistance being its first branch: equations 1 to 3 and 6 for "
              "each segment as a line, equations 4, 5, 13 and 14 at each sink. On a uniform line the sum of C_k "
              "L_ik at the far end tends to L C l^2 / 2, so equation 4 gives equation 1 over the square root of 2 "
              "and equation 5 gives equation 3 times the square root of 2. `python -m uvula figures TREE.toml "
              "[--reference]` prints them, with the ladder's delay and the error of equation 13 when asked.", ""]
    if study is not None:
        lines += answer_lines(study)
    lines += ["5. Reduced model and SPEF", "=========================", "",
              "The model that predicts sink waveforms is a PRIMA reduction of the tree's MNA equations, stamped from "
              "the same per-metre values as the ladder but cut into its own sections (at least 20 per segment, none "
              "longer than a twentieth of the ramp's flight). Order q is compared with q + 2, and an order is accepted "
              "after two successive comparisons in which every sink's delay and slew move by less than 0.2%. Reaching "
              "the cap of 60 is an error for the tree. The reduced system is integrated by the trapezoidal rule at a "
              "fixed step of at most a hundredth of the ramp and a twentieth of the shortest segment's flight. "
              "signoff's row trees_unseen holds the worst sink delay or slew error at six unseen trees, cell-driven "
              "and behind 10 to 40 ohm, to 5% or 2 ps at both corners, against the finer ladder of section 3.", "",
              "The RC part of a tree, its inductance dropped, is written as SPEF with 20 pi sections per segment "
              "and no pin capacitance, beside a Verilog netlist of its cells. The OpenSTA check sta/read_spef.tcl "
              "reads both with the written Liberty and fails on any error or warning. OpenSTA reads a SPEF whose "
              "``*RES`` section is cut without a word, so the check also requires every node to reach the driver "
              "through ``*RES`` and the wire capacitance OpenSTA reports to equal the file's.", ""]
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    target = Path(argv[0] if argv else "doc/wires.rst")
    study = argv[1] if len(argv) > 1 else None
    write_atomic(target, text(" ".join(["python -m uvula.wires.datasheet", *argv]), study=study))
    print(f"wrote {target}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
