"""Run ngspice decks for the kolmad benches and read back what they wrote."""
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "kolmad.limits.toml"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
OSDI = PDK_ROOT / "asap7" / "models" / "osdi" / "bsimcmg.osdi"


class SimulationError(RuntimeError):
    pass


class TimestepStop(SimulationError):
    """ngspice gave up with "timestep too small"."""


# Crossings of the specification's ranges, run outside CI: slow and cold, fast
# and hot at low supply, and passives against the transistors.
CROSSINGS = [
    {"name": "ss_cold", "process": "ss", "vdd": 0.665, "temp": -40, "params": {"cspread": 1.1, "rspread": 1.15, "wirescale": 1.0}},
    {"name": "ff_hot_low", "process": "ff", "vdd": 0.665, "temp": 125, "params": {"cspread": 0.9, "rspread": 0.85, "wirescale": 1.0}},
    {"name": "ss_cap_low", "process": "ss", "vdd": 0.665, "temp": 125, "params": {"cspread": 0.9, "rspread": 0.85, "wirescale": 1.0}},
    {"name": "ff_cap_high", "process": "ff", "vdd": 0.735, "temp": -40, "params": {"cspread": 1.1, "rspread": 1.15, "wirescale": 1.0}},
]


# make wireload runs each locked corner once more with every wire doubled; such
# a corner is named after its locked corner with this suffix (tt_w2, ss_w2, ff_w2).
WIRE_SUFFIX = "_w2"
WIRE_SCALE = 2.0


def wired(corner):
    """A locked corner with its wires doubled."""
    params = dict(corner.get("params", {}), wirescale=WIRE_SCALE)
    return dict(corner, name=corner["name"] + WIRE_SUFFIX, params=params)


def corner_settings(name):
    """The corner table entry for a locked corner, its doubled-wire twin, or a crossing."""
    locked = tomllib.loads(LIMITS.read_text())["corner"]
    corners = locked + [wired(corner) for corner in locked] + CROSSINGS
    for corner in corners:
        if corner["name"] == name:
            return corner
    raise SimulationError(f"no corner named {name} in {LIMITS.name} or among the crossings")


def corner_name():
    return os.environ.get("SIGNOFF_CORNER") or os.environ.get("CORNER", "tt")


def header():
    """The corner's model include, temperature and parameters.

    Inside signoff this is $SIGNOFF_HEADER. Outside it (make targets) the same
    lines are written from the locked corner table.
    """
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return Path(given).read_text()
    corner = corner_settings(corner_name())
    process = corner["process"].upper()
    lines = [f"* {corner['name']}",
             f".include {PDK_ROOT}/asap7/models/ngspice/7nm_{process}.pm",
             f".temp {corner['temp']}",
             f".param vdd={corner['vdd']}"]
    lines += [f".param {key}={value}" for key, value in corner.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def vdd():
    match = re.search(r"(?m)^\.param\s+vdd\s*=\s*([0-9.eE+-]+)", header())
    if not match:
        raise SimulationError("the header sets no vdd")
    return float(match.group(1))


def temperature():
    match = re.search(r"(?m)^\.temp\s+([0-9.eE+-]+)", header())
    return float(match.group(1)) if match else 25.0


def cells(names):
    """Subcircuit text for the named blocks: signoff's netlist where it gives one."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        text = Path(given).read_text()
        found = set(re.findall(r"(?im)^\.subckt\s+(\S+)", text))
        missing = [name for name in names if name not in found]
        if missing:
            raise SimulationError(f"$SIGNOFF_NETLIST lacks {', '.join(missing)}")
        return text
    return "".join((ROOT / "analog" / f"{name}.sp").read_text() for name in names)


def include(*names):
    """.include lines for levels above the leaf cells (line, top)."""
    return "".join(f".include {ROOT / 'analog' / name}.sp\n" for name in names)


def work_folder(name):
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / corner_name())
    folder = base / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


CPU_LINE = "CPU of ngspice (user + system, seconds) = "
STOPPED_LINE = "CPU of stopped runs before this one (seconds) = "


def run(deck, folder, tstop=None):
    """Run one deck in its own folder with one thread; fail on any error.

    ngspice can stop early and still exit 0, so a transient must show that it
    reached tstop in the vector file named 'end.txt' (written by wrdata). The
    log ends with the CPU time the kernel counted for this ngspice process; its
    own "Total analysis time" is elapsed time, which grows when runs share a core.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset numdgt=10\n"
        f"osdi {OSDI}\n")
    (folder / "deck.sp").write_text(deck)
    with open(folder / "ngspice.log", "w") as output:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=output,
                                   stderr=subprocess.STDOUT, env=dict(os.environ, OMP_NUM_THREADS="1"))
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / "ngspice.log", "a") as output:
        output.write(f"{CPU_LINE}{usage.ru_utime + usage.ru_stime:.3f}\n")
    log = (folder / "ngspice.log").read_text(errors="replace")
    if re.search(r"(?i)timestep too small", log):
        raise TimestepStop(f"ngspice stopped with 'timestep too small' in {folder}")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} in {folder}")
    bad = [line for line in log.splitlines()
           if re.search(r"(?i)\berror\b|aborted", line)
           and "errors in" not in line.lower()]
    if bad:
        raise SimulationError(f"ngspice reported '{bad[0].strip()}' in {folder}")
    if tstop is not None:
        end = folder / "end.txt"
        if not end.exists():
            raise SimulationError(f"no end.txt in {folder}: the transient did not finish")
        reached = read_vectors(end)[0][-1]
        if reached < tstop * (1 - 1e-6):
            raise SimulationError(f"the transient stopped at {reached:.4g} s of {tstop:.4g} s in {folder}")
    return log


def run_with_retries(make_deck, folder, tstop, steps):
    """Run make_deck(step) for each time-step cap in turn until one is not stopped.

    ngspice on these models now and then stops with "timestep too small", and a
    smaller cap gets past it. Each repeat is printed, and the CPU of the stopped
    runs is added to the log that is returned.
    """
    spent = 0.0
    for number, step in enumerate(steps):
        try:
            log = run(make_deck(step), folder, tstop=tstop)
            return log.rstrip("\n") + f"\n{STOPPED_LINE}{spent:.3f}\n", step
        except TimestepStop:
            if number == len(steps) - 1:
                raise
            stopped = (Path(folder) / "ngspice.log").read_text(errors="replace")
            (Path(folder) / f"ngspice_stopped{number}.log").write_text(stopped)
            spent += cpu_seconds(stopped)[0]
            print(f"# {Path(folder).name}: timestep too small at a {step * 1e12:.2f} ps cap, run again",
                  file=sys.stderr)


def run_with_solvers(make_deck, folder, tstop, steps):
    """run_with_retries, and once more at the first cap without KLU when every cap stopped.

    With some circuits KLU finds no operating point where ngspice's own sparse
    solver does (offset seed 5 at tt, the top with the complementary select at ss).
    """
    try:
        return run_with_retries(make_deck, folder, tstop, steps)
    except TimestepStop:
        print(f"# {Path(folder).name}: no operating point with KLU, run again without it", file=sys.stderr)
        return run_with_retries(lambda step: make_deck(step).replace(" rshunt=1e9 klu", " rshunt=1e9"),
                                folder, tstop, steps[:1])


# No block here draws a tenth of an ampere. Larger currents are the mark of a
# non-physical Newton solution (doc/failures.md), which ngspice can accept.
SUPPLY_LIMIT = 0.1


def check_supply(current, folder):
    """Fail a run whose supply current leaves the physical range."""
    current = np.asarray(current, dtype=float)
    if current.size == 0 or not np.all(np.isfinite(current)):
        raise SimulationError(f"the supply current in {folder} is missing or garbled")
    worst = float(np.max(np.abs(current)))
    if worst > SUPPLY_LIMIT:
        raise SimulationError(f"the supply current in {folder} reaches {worst:.3g} A, "
                              "a non-physical solution")


def read_vectors(path):
    """Columns of a wrdata file as (time, values...) with the repeated time columns dropped."""
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"{path} is missing or empty")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 2 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is garbled")
    return [data[:, 0]] + [data[:, column] for column in range(1, data.shape[1], 2)]


def cpu_seconds(log):
    """CPU seconds and accepted time points of one run, from the log that run() wrote,
    with the CPU of stopped runs that run_with_retries() repeated."""
    match = re.search(r"(?m)^" + re.escape(CPU_LINE) + r"([0-9]+(?:\.[0-9]*)?)\s*$", log)
    if not match:
        raise SimulationError("the log has no CPU line from the runner")
    stopped = re.search(r"(?m)^" + re.escape(STOPPED_LINE) + r"([0-9]+(?:\.[0-9]*)?)\s*$", log)
    points = re.search(r"Accepted timepoints = ([0-9]+)", log)
    cpu = float(match.group(1)) + (float(stopped.group(1)) if stopped else 0.0)
    return cpu, int(points.group(1)) if points else 0
