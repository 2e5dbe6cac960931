# ---------------------------------------------------------------------------
# test_drive_sampled.py: reduced tree model driven by a sampled source
# ---------------------------------------------------------------------------

import math
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import scipy.sparse as sparse

from uvula.drive import ceff, thevenin
from uvula.kit.paths import Kit
from uvula.liberty.ecsm import read_sidecar
from uvula.spice.session import Session, run
from uvula.wires import mna, prima, trees
from uvula.wires.mna import ModelError
from uvula.wires.trees import UM, Driver

ROOT     = Path(__file__).resolve().parent.parent
SIDECARS = ROOT / "lib" / "tt_025C_1v80" / "ecsm"
VDD      = 1.8
SHARES   = ceff.Shares(0.5, 0.2, 0.8)


@pytest.fixture(scope="module")
def gate_set():
    sidecar = read_sidecar(SIDECARS / "sky130_fd_sc_hd__sdlclkp_4.ecsm")
    group = thevenin.select_group(sidecar, "CLK", "GCLK", "GATE&!SCE")
    return lambda edge: thevenin.waveform_set(group, edge)


# ---------------------------------------------------------------------------
# the sampled path on its own
# ---------------------------------------------------------------------------

def rc(resistance, capacitance):
    return prima.project(sparse.csc_matrix([[1 / resistance]]), sparse.csc_matrix([[capacitance]]),
                         np.array([[1.0]]), np.eye(1))


def test_sampled_ramp_matches_the_ramp_path():
    reduced, resistance, ramp, step = rc(100.0, 100e-15), 100.0, 20e-12, 0.2e-12
    stop = prima.T0 + ramp + 100e-12
    time, vin, waves = prima.simulate(reduced, {"c": 0}, ramp, 1.0, prima.T0, step, stop, resistance)
    samples = (np.array([0.0, prima.T0, prima.T0 + ramp]), np.array([0.0, 0.0, 1.0]))
    found_time, found_vin, found, current = prima.simulate_sampled(reduced, {"c": 0}, samples, resistance, step,
                                                                   stop)
    assert found_time == pytest.approx(time, abs=1e-24)
    assert found_vin == pytest.approx(vin, abs=1e-12)
    assert found["c"] == pytest.approx(waves["c"], abs=1e-12)
    # the driving point is the capacitor here, so the charge is C v
    charge = np.concatenate([[0], np.cumsum((current[1:] + current[:-1]) / 2 * step)])
    assert charge[-1] == pytest.approx(100e-15 * found["c"][-1], rel=1e-9)


def test_samples_are_held_outside_their_span():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    assert prima.sampled_wave((np.array([1.0, 3.0]), np.array([0.2, 0.6])), time) == \
        pytest.approx([0.2, 0.2, 0.4, 0.6, 0.6])
    with pytest.raises(ModelError, match="do not rise strictly"):
        prima.sampled_wave((np.array([1.0, 1.0]), np.array([0.2, 0.6])), time)
    with pytest.raises(ModelError, match="not finite"):
        prima.sampled_wave((np.array([1.0, 2.0]), np.array([0.2, math.nan])), time)


def test_modes_and_step_by_step_march_agree():
    tree = trees.build(ROOT / "trees" / "line_met5_4um_3mm.toml")
    stamped = mna.stamp(tree)
    reduced = prima.prima(stamped.G, stamped.C, stamped.B, 16)
    step = 0.1e-12
    left = reduced.C / step + reduced.G / 2
    M = np.linalg.solve(left, reduced.C / step - reduced.G / 2)
    b = np.linalg.solve(left, reduced.B[:, 0])
    drive = np.clip(np.arange(4000) / 300, 0, 1) / stamped.resistance
    rows = reduced.V[[0, stamped.outputs["end"]], :]
    modes = prima.march_modes(M, b, drive, rows)
    assert modes is not None
    plain = prima.march(M, b, drive, rows)
    assert np.abs(modes - plain).max() < 1e-9 * np.abs(plain).max()
    # an underdamped line rings, so the check covers complex modes
    assert plain[:, 1].max() > 1.05 * plain[-1, 1]


def test_sampled_run_refuses_bad_input():
    reduced = rc(100.0, 100e-15)
    with pytest.raises(ModelError, match="step"):
        prima.simulate_sampled(reduced, {"c": 0}, np.zeros(3), 100.0, 0.0, 1e-12)
    with pytest.raises(ModelError, match="source values for"):
        prima.simulate_sampled(reduced, {"c": 0}, np.zeros(3), 100.0, 1e-12, 10e-12)


# ---------------------------------------------------------------------------
# against ngspice on one RC and one RLC line
# ---------------------------------------------------------------------------

def ladder_lines(tag, stamped_sections, tree, rd, times, volts):
    """The stamped network as an ngspice ladder: per section a series R (and L) with half the section's
    capacitance at each end, the sink at the far end, a zero-volt source to read the driving current."""
    lines = [f"v{tag} src_{tag} 0 pwl("]
    lines += [f"+ {t:.9e} {v:.9e}" for t, v in zip(times, volts)]
    lines += ["+ )", f"r{tag}src src_{tag} sense_{tag} {rd:.9e}", f"vsense_{tag} sense_{tag} drv_{tag} 0"]
    segment = tree.segments[0]
    count = stamped_sections[segment.name]
    dl = segment.length * UM / count
    node = f"drv_{tag}"
    for k in range(1, count + 1):
        end = f"n{tag}_{k}"
        lines.append(f"c{tag}_{k}a {node} 0 {segment.c * dl / 2:.9e}")
        if segment.l > 0:
            lines += [f"r{tag}_{k} {node} m{tag}_{k} {segment.r * dl:.9e}",
                      f"l{tag}_{k} m{tag}_{k} {end} {segment.l * dl:.9e}"]
        else:
            lines.append(f"r{tag}_{k} {node} {end} {segment.r * dl:.9e}")
        lines.append(f"c{tag}_{k}b {end} 0 {segment.c * dl / 2:.9e}")
        node = end
    lines.append(f"c{tag}_sink {node} 0 {tree.sinks[0].capacitance:.9e}")
    return lines, node


def measures(tag, node, start):
    """Crossings in s of the ngspice time axis, which starts at `start` of the model's."""
    names = {f"{tag}_{what}": f"{tag} {what}" for what in ("drv50", "drv20", "drv80", "end50", "end20", "end80",
                                                          "charge")}
    lines = []
    for name, share in (("50", 0.5), ("20", 0.2), ("80", 0.8)):
        lines += [f"meas tran {tag}_drv{name} when v(drv_{tag})={VDD * share:.9e} rise=1",
                  f"meas tran {tag}_end{name} when v({node})={VDD * share:.9e} rise=1"]
    lines.append(f"meas tran {tag}_charge integ i(vsense_{tag}) from=0 to=$&{tag}_drv50")
    return lines, names


def model_line(tree, source, rd):
    model = ceff.Reduced(tree, rd, (source.crossing(0.8) - source.crossing(0.2)) * 1e-9 / 0.6)
    found = model.search(source, SHARES, ceff.time_step(tree, source))
    return model, found


def test_sampled_model_against_ngspice_on_rc_and_rlc_lines(gate_set, tmp_path):
    kit = Kit()

    # RC: 2 mm of met4 at 1.6 um without inductance, behind the gate's Rd and vth into 0.25 pF
    rc_line = trees.line("rc", "met4", 1.6, 2000.0, Driver(1.0, 1e-10), 10e-15, 0, kit=kit)
    rc_line.segments[0].l = 0.0
    rc_source = thevenin.fit(gate_set("rise"), "rise", 0.17, 0.25)

    # RLC: 3 mm of met5 at 4 um, top of the bracket, behind 25 ohm from a 40 ps edge; it rings
    rlc_line = trees.line("rlc", "met5", 4.0, 3000.0, Driver(1.0, 1e-10), 20e-15, 4, kit=kit)
    fast = thevenin.fit(gate_set("rise"), "rise", 0.02, 0.005)
    rlc_source = replace(fast, rd=0.025, ceff=0.02)

    cases = {"rc": (rc_line, rc_source), "rlc": (rlc_line, rlc_source)}
    lines = ["* uvula-ladder drive test: sampled sources into the stamped RC and RLC lines",
             ".options reltol=1e-7 abstol=1e-16 chgtol=1e-20"]
    expected, models, control = {}, {}, []
    for tag, (tree, source) in cases.items():
        rd = source.rd * 1e3
        model, found = model_line(tree, source, rd)
        models[tag] = (model, found, source)
        start = source.start(ceff.START_SHARE)
        spacing = found.step / 1e-9 / 4
        t = start + np.arange(math.ceil((found.stop / 1e-9 - start) / spacing) + 1) * spacing
        deck, node = ladder_lines(tag, model.sections, model.tree, rd, (t - start) * 1e-9, VDD * source.source(t))
        lines += deck
        measured, names = measures(tag, node, start)
        control += measured
        expected.update(names)
    stop = max(found.stop - source.start(ceff.START_SHARE) * 1e-9 for _, found, source in models.values())
    lines += [".control", f"tran 0.02p {stop:.6e} 0 0.1p", *control, ".endc", ".end"]
    session = run(Session("lines", "\n".join(lines) + "\n", expected), tmp_path)

    for tag, (model, found, source) in models.items():
        offset = source.start(ceff.START_SHARE) * 1e-9
        values = session.values
        reference = {"driving": (values[f"{tag}_drv50"] + offset, values[f"{tag}_drv80"] - values[f"{tag}_drv20"]),
                     "end": (values[f"{tag}_end50"] + offset, values[f"{tag}_end80"] - values[f"{tag}_end20"])}
        timings = {"driving": found.driving, "end": found.sinks["end"]}
        for name in ("driving", "end"):
            for k, what in enumerate(("delay", "slew")):
                assert timings[name][k] == pytest.approx(reference[name][k], rel=0.002, abs=0.1e-12), \
                    (tag, name, what)
        # ngspice integrates the current in volts; the model's charge is in swings
        assert found.charge * VDD == pytest.approx(values[f"{tag}_charge"], rel=0.002), tag

    # the two cases differ in kind: the RLC line's far end overshoots, the RC line's does not
    for tag, overshoots in (("rlc", True), ("rc", False)):
        model, found, source = models[tag]
        start = source.start(ceff.START_SHARE) * 1e-9
        _, _, waves, _ = model.simulate(model.reduced(found.order), source, found.step, start, found.stop)
        assert (waves["end"].max() > 1.05) == overshoots, tag
