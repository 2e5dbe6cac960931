# ---------------------------------------------------------------------------
# model.py: sink delay and slew of a cell driving a tree
# ---------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from ..kit.liberty import KitLiberty, subgroup
from ..kit.paths import KitError
from ..liberty.ecsm import EcsmError, read_sidecar
from ..wires.figures import FigureError
from ..wires.mna import ModelError
from ..wires.network import NetworkError
from ..wires.trees import TreeError
from . import ceff as iteration
from . import thevenin
from .ceff import CeffError, Shares
from .thevenin import FitError

NS         = 1e-9
RD_FACTORS = {"half": 0.5, "double": 2.0}


class DriveError(Exception):
    pass


@dataclass
class DriverArc:
    cell: str                  # full name, e.g. sky130_fd_sc_hd__sdlclkp_4
    related_pin: str
    pin: str
    when: str | None           # the timing group's when; None for an arc with one group
    slew: float                # ns, the input's 20 to 80% slew

    def describe(self):
        group = f" when {self.when}" if self.when else ""
        return f"{self.cell} {self.related_pin} to {self.pin}{group} at an input slew of {self.slew:g} ns"


@dataclass
class Prediction:
    edge: str                  # "rise" or "fall", the output edge
    ceff: float                # pF, settled
    total: float               # pF, wires plus sink pins
    rd: float                  # kohm
    steps: int                 # Ceff runs taken
    sinks: dict                # sink -> (delay ns, slew ns)
    sensitivity: dict          # "half" and "double" -> {sink: (delay ns, slew ns)}
    elmore: dict               # sink -> equivalent Elmore delay ns, equations 13 and 14 with Rd
    vth_range: tuple           # (least V, greatest V) of the Thevenin source
    intrinsic: float = 0.0     # ns, the 50% crossing into Ceff less ln 2 Rd Ceff, to add to the Elmore delay
    driving: tuple = ()        # (delay ns, slew ns) at the driving point
    order: int = 0             # reduced model order of the last run
    step: float = 0.0          # ns, the last run's time step
    halving: float = 0.0       # worst move on halving the step, as a share of its bound
    history: list = field(default_factory=list)     # pF, Ceff at the start and after each run


# ---------------------------------------------------------------------------
# sidecar
# ---------------------------------------------------------------------------

def load_sidecar(path, cell=None):
    """A sidecar read for the driver model; every fault names the file and the field."""
    path = Path(path)
    try:
        sidecar = read_sidecar(path)
        thevenin.check_units(sidecar, str(path))
    except (EcsmError, FitError) as error:
        raise DriveError(str(error)) from None
    if cell is not None and sidecar.cell != cell:
        raise DriveError(f"{path}: field cell is {sidecar.cell}, {cell} was asked for")
    return sidecar


def library_tables(library, arc, edge):
    """(delay, transition) of the arc's timing group and edge in a written Liberty file, each
    (index_1, index_2, values), for thevenin.check_tables."""
    path = Path(library)
    try:
        cell = KitLiberty(path, [arc.cell]).cells[arc.cell]
    except KitError as error:
        raise DriveError(str(error)) from None
    pin = subgroup(cell, "pin", arc.pin)
    if pin is None:
        raise DriveError(f"{path}: {arc.cell} has no pin {arc.pin}")
    found = []
    for timing in pin.get_groups("timing"):
        when = timing["when"]
        when = None if when is None else str(when).strip('"')
        if str(timing["related_pin"]).strip('"') == arc.related_pin and thevenin.same_when(when, arc.when):
            found.append(timing)
    if len(found) != 1:
        raise DriveError(f"{path}: {len(found)} timing groups of {arc.describe()}")
    tables = []
    for name in (f"cell_{edge}", f"{edge}_transition"):
        table = subgroup(found[0], name)
        if table is None:
            raise DriveError(f"{path}: {arc.describe()} has no {name} table")
        try:
            tables.append((np.array(table.get_array("index_1")).ravel().tolist(),
                           np.array(table.get_array("index_2")).ravel().tolist(),
                           np.array(table.get_array("values"), dtype=float)))
        except Exception:
            raise DriveError(f"{path}: {arc.describe()}: {name} does not read as a table") from None
    return tables


# ---------------------------------------------------------------------------
# prediction
# ---------------------------------------------------------------------------

def _ns(timing):
    return float(timing[0] / NS), float(timing[1] / NS)


def predict(tree, arc, edge, sidecar, vdd, thresholds, library=None):
    """Sink delay and slew of `arc` driving a built tree whose sinks carry this edge's pin capacitance. The
    tree's own driver resistance and ramp are ignored. Every failure names the point. With `library`, the
    written Liberty file, the waveform set is first held to its delay and transition tables, which catches
    a set filed under the wrong edge."""
    where = f"{arc.describe()}, {edge} output, tree {tree.name} ({tree.source})"
    try:
        if edge not in ("rise", "fall"):
            raise FitError(f"output edge {edge!r} is neither rise nor fall")
        if not vdd > 0:
            raise FitError(f"vdd = {vdd!r} V must be above 0")
        if sidecar.cell != arc.cell:
            raise FitError(f"the sidecar is {sidecar.cell}'s")
        thevenin.check_units(sidecar, f"sidecar of {sidecar.cell}")
        group = thevenin.select_group(sidecar, arc.related_pin, arc.pin, arc.when)
        waves = thevenin.waveform_set(group, edge)
        thevenin.check_grid(waves, arc.slew, waves.loads[0])
        if library is not None:
            thevenin.check_tables(waves, *library_tables(library, arc, edge), f"{library}")
        cache = {}
        settled = iteration.settle(tree, waves, edge, arc.slew, thresholds, cache)
        shares = Shares.of(thresholds, edge)
        sensitivity = {name: {sink: _ns(t) for sink, t in
                              iteration.sensitivity(tree, settled, shares, factor, cache).items()}
                       for name, factor in RD_FACTORS.items()}
        elmore = {sink: delay / NS for sink, delay in
                  iteration.equivalent_elmore(tree, settled.rd * 1e3).items()}
    except (FitError, CeffError, ModelError, TreeError, FigureError, NetworkError, EcsmError, DriveError) as error:
        raise DriveError(f"{where}: {error}") from None

    source, run = settled.source, settled.run
    low, high = source.source_range()
    if edge == "rise":
        vth_range = (low * vdd, high * vdd)
    else:
        vth_range = ((1 - high) * vdd, (1 - low) * vdd)
    intrinsic = source.crossing(0.5) - math.log(2) * source.rd * source.ceff
    return Prediction(edge, float(settled.ceff), float(settled.total), float(settled.rd), settled.steps,
                      {sink: _ns(t) for sink, t in run.sinks.items()}, sensitivity, elmore, vth_range,
                      intrinsic, _ns(run.driving), run.order, run.step / NS, float(settled.halving[0]),
                      [float(c) for c in settled.history])
