# ---------------------------------------------------------------------------
# run.py: CharLib and the project side by side on one subset
# ---------------------------------------------------------------------------

import json
import os
import re
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict
from pathlib import Path

from ..char import delay
from ..char.spec import load
from ..corners import HEADER_TABLE, corner as find_corner
from ..kit.liberty import KitLiberty
from ..kit.paths import Kit
from ..liberty.writer import generator_comment, write_atomic
from ..spice.pool import Runner, default_workers
from . import plan
from .plan import CORNER, PlanError

VERSIONS = {"charlib": "1.0.0", "PySpice": "1.5"}
ADAPTER = Path(__file__).with_name("adapter.py")
SIMULATION = re.compile(r"^adapter: simulation (\d+) \((\w+)\) took ([0-9.]+) CPU s$")


class CharlibError(Exception):
    pass


def venv_python(build):
    """CharLib's own interpreter, checked for the pinned versions."""
    python = (Path(build) / "charlib" / "venv" / "bin" / "python").absolute()
    if not python.is_file():
        raise CharlibError(f"{python} missing; `make charlib` installs CharLib {VERSIONS['charlib']} "
                           f"and PySpice {VERSIONS['PySpice']} there")
    script = "import importlib.metadata as m, json; print(json.dumps({n: m.version(n) for n in %r}))" % list(VERSIONS)
    done = subprocess.run([str(python), "-c", script], capture_output=True, text=True)
    if done.returncode != 0:
        raise CharlibError(f"{python}: cannot read package versions ({done.stderr.strip().splitlines()[-1:]})")
    found = json.loads(done.stdout)
    if found != VERSIONS:
        raise CharlibError(f"{python}: holds {found}, the comparison needs {VERSIONS}")
    return python


def _environment():
    return dict(os.environ, MPLBACKEND="Agg", OMP_NUM_THREADS="1", PYTHONDONTWRITEBYTECODE="1")


def logged_simulations(lines, where):
    """[{kind, cpu_seconds}] of each simulation the adapter logged, in order."""
    found = []
    for line in lines:
        # CharLib's buffered output can run into the adapter's line in the shared log
        at = line.find("adapter: simulation")
        if at < 0:
            continue
        match = SIMULATION.match(line[at:].strip())
        if match is None:
            raise CharlibError(f"{where}: unreadable adapter line {line.strip()!r}")
        if int(match[1]) != len(found) + 1:
            raise CharlibError(f"{where}: simulation {match[1]} logged after {len(found)}")
        found.append({"kind": match[2], "cpu_seconds": float(match[3])})
    return found


def run_process(command, folder):
    """Runs one command in its folder; returns exit status, CPU and wall seconds, and the log's last line."""
    start = time.monotonic()
    with open(folder / "charlib.log", "w") as log:
        process = subprocess.Popen(command, cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=_environment())
        _, status, usage = os.wait4(process.pid, 0)
    lines = [line for line in (folder / "charlib.log").read_text(errors="replace").splitlines() if line.strip()]
    return {"status": os.waitstatus_to_exitcode(status), "cpu_seconds": usage.ru_utime + usage.ru_stime,
            "wall_seconds": time.monotonic() - start, "last_line": lines[-1] if lines else "",
            "simulations": logged_simulations(lines, folder / "charlib.log")}


# ---------------------------------------------------------------------------
# CharLib runs
# ---------------------------------------------------------------------------

def _prepare(job, folder, kit, corner, thresholds, function=None, simulator=None):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "config").mkdir(exist_ok=True)
    netlist = folder / "wrapper.spice"
    netlist.write_text(plan.wrapper(job.cell, kit.netlist(job.cell.cell)))
    text = plan.configuration(job, netlist.resolve(), kit.models, corner, thresholds, (folder / "results").resolve(),
                              function)
    if simulator:
        settings = json.loads(text)
        settings["settings"]["simulator"] = simulator
        text = json.dumps(settings, indent=1) + "\n"
    (folder / "config" / "library.yml").write_text(text)
    return folder / "results" / f"charlib_{job.name}.lib"


def charlib_job(job, root, python, kit, corner, thresholds):
    folder = Path(root) / job.name
    liberty = _prepare(job, folder, kit, corner, thresholds)
    result = run_process([str(python), str(ADAPTER), "run", "config"], folder)
    result.update({"cell": job.cell.cell, "slew": job.slew, "load": job.load, "ramp": job.ramp,
                   "liberty": str(liberty) if result["status"] == 0 and liberty.is_file() else None})
    return result


def probes(jobs, root, python, kit, corner, thresholds):
    """What was tried before the adapter: CharLib as installed on both PySpice back ends, and each
    cell's own function in CharLib's parser."""
    first = jobs[0]
    found = []
    for label, simulator in (("ngspice-shared", None), ("ngspice-subprocess", "ngspice-subprocess")):
        folder = Path(root) / f"probe__{label}"
        _prepare(first, folder, kit, corner, thresholds, simulator=simulator)
        result = run_process([str(python.parent / "charlib"), "run", "config"], folder)
        found.append({"what": f"CharLib as installed, simulator {label}, {first.cell.cell} at one point",
                      "status": result["status"], "result": result["last_line"],
                      "cpu_seconds": result["cpu_seconds"]})
    for compared in plan.COMPARED:
        script = ("from charlib.characterizer.TestManager import SequentialTestManager as S\n"
                  f"S({compared.cell!r}, [{compared.data!r}], ['Q'], 'posedge CLK', [], {compared.function!r}, "
                  f"netlist={str(kit.netlist(compared.cell))!r}, slews=[0.1], loads=[0.01])\n"
                  "print('accepted')\n")
        done = subprocess.run([str(python), "-c", script], capture_output=True, text=True, env=_environment())
        lines = [line for line in (done.stdout + done.stderr).splitlines() if line.strip()]
        found.append({"what": f"{compared.cell} function {compared.function} in CharLib's parser",
                      "status": done.returncode, "result": lines[-1] if lines else ""})
    return found


# ---------------------------------------------------------------------------
# the project's own run on the same points
# ---------------------------------------------------------------------------

def project_sessions(jobs, kit, corner, thresholds):
    sessions = []
    for compared in plan.COMPARED:
        spec = load(compared.spec)
        arcs = [arc for arc in spec.arcs if (arc.pin, arc.related_pin, arc.timing_type) == ("Q", "CLK", "rising_edge")]
        if len(arcs) != 1:
            raise PlanError(f"{compared.spec}: expected one CLK to Q arc, found {len(arcs)}")
        arc = arcs[0]
        states = [s for s in arc.states if (s.when or None) == compared.when] if len(arc.states) > 1 else arc.states
        if len(states) != 1:
            raise PlanError(f"{compared.spec}: no side state of {arc.name} has when {compared.when!r}")
        state = states[0]
        if any(state.levels.get(pin) != level for pin, level in compared.tied.items()):
            raise PlanError(f"{compared.spec}: side levels {state.levels} differ from CharLib's ties {compared.tied}")
        points = [(job.slew, job.load) for job in jobs if job.cell == compared]
        session = delay.point_session(spec, arc, state, corner, kit, thresholds, points,
                                      f"project__{spec.short}__{arc.name}")
        sessions.append((compared, spec, arc, state, session))
    return sessions


def _own_cpu():
    usage = resource.getrusage(resource.RUSAGE_SELF)
    return usage.ru_utime + usage.ru_stime


def run_name(workers):
    """The command and commit of this run, as the report names them."""
    comment = generator_comment("run").splitlines()
    command = next(line for line in comment if "command:" in line).split("command:", 1)[1].strip()
    commit = next(line for line in comment if "commit:" in line).split("commit:", 1)[1].strip(" */")
    return {"command": command, "commit": commit, "workers": workers, "cores": os.cpu_count(),
            "finished": time.strftime("%Y-%m-%d %H:%M UTC", time.gmtime())}


def run(build="build", workers=None, library="lib", out=sys.stdout):
    """Runs CharLib and the project on the same subset; writes build/charlib/results.json."""
    corner = find_corner(CORNER)
    kit = Kit()
    library = Path(library) / CORNER / f"uvula_ladder__{CORNER}.lib"
    python = venv_python(build)
    thresholds = KitLiberty(kit.liberty(HEADER_TABLE), [c.cell for c in plan.COMPARED]).thresholds
    jobs = plan.jobs(library, thresholds)
    root = Path(build) / "charlib" / "run"
    workers = workers or default_workers()
    print(f"charlib: {len(jobs)} CharLib runs of one point each, {workers} at once", flush=True)

    # the project's sessions first, alone, so that their CPU time is not shared with CharLib's
    own_start = _own_cpu()
    runner = Runner(Path(build) / "charlib" / "project", workers, out)
    sessions = project_sessions(jobs, kit, corner, thresholds)
    runner.run_many([s[-1] for s in sessions])
    project = {"driver_cpu_seconds": _own_cpu() - own_start, "cells": []}
    for compared, spec, arc, state, session in sessions:
        values, flags = delay.point_values(spec, arc, state, corner, session, thresholds)
        project["cells"].append({
            "cell": compared.cell, "when": state.when or None, "cpu_seconds": session.cpu_seconds,
            "points": [{"slew": s, "load": c, **{t: values[(s, c)][t] for t in plan.TABLES}}
                       for s, c in session.points],
            "flags": flags})

    # CharLib, one process per point, with the probes beside it
    lock, done, start = threading.Lock(), [0], time.monotonic()

    def one(job):
        result = charlib_job(job, root, python, kit, corner, thresholds)
        with lock:
            done[0] += 1
            state = "done" if result["liberty"] else f"failed ({result['last_line']})"
            print(f"[{done[0]}/{len(jobs)}] CharLib {job.name} {state}, {result['cpu_seconds']:.0f} CPU s, "
                  f"{time.monotonic() - start:.0f} s elapsed", file=out, flush=True)
        return result

    with ThreadPoolExecutor(max_workers=workers) as executor:
        tried = executor.submit(probes, jobs, root, python, kit, corner, thresholds)
        results = list(executor.map(one, jobs))
        tried = tried.result()

    data = {
        "run": run_name(workers), "corner": CORNER, "library": str(library), "versions": VERSIONS, "workers": workers,
        "jobs": [asdict(job) | {"cell": job.cell.cell} for job in jobs],
        "charlib": results, "project": project, "probes": tried,
    }
    target = Path(build) / "charlib" / "results.json"
    write_atomic(target, json.dumps(data, indent=1) + "\n")
    print(f"wrote {target}", flush=True)
    return target
