import collections
import dataclasses
import os
import subprocess
from pathlib import Path

import numpy as np

from . import cells as cell_views
from .cells import CharError
from .corners import spiceinit, subcircuit_ports
from .deck import GROUND, SUPPLY, leakage_batches, leakage_deck, plan, transient_deck
from .measure import check_log, leakage, measure

SIDE_SHARE, SIDE_FLOOR = 0.02, 1e-12  # how much slower than its stand-in a side state may be at the check point


@dataclasses.dataclass
class Arc:
    timing: object  # cells.Timing
    sense: str
    delay: dict  # edge: array over slews and loads, seconds
    slew: dict
    energy: dict  # edge: internal energy over slews and loads, joules


EDGE_NAMES = ("fall", "rise")


@dataclasses.dataclass
class Characterised:
    cell: object
    corner: object
    arcs: list
    capacitance: dict  # input: farads
    leakage: list  # (condition, watts)
    seconds: float = 0.0  # processor time of ngspice
    runs: int = 0


def check_ports(cell, ports, netlist):
    wanted = {*cell.inputs, *cell.outputs, SUPPLY, GROUND}
    if {port.upper() for port in ports} != {port.upper() for port in wanted} or len(ports) != len(wanted):
        raise CharError(f"{netlist}: ports {' '.join(ports)} are not {' '.join(sorted(wanted))}")


def simulate(cell, corner, netlist, folder):
    """Write the decks, run ngspice once in folder, and return the plan."""
    ports = subcircuit_ports(netlist, cell.name)
    check_ports(cell, ports, netlist)
    words = set(Path(netlist).read_text(errors="replace").lower().split())
    if missing := [net for net, _ in cell.held if net.lower() not in words]:
        raise CharError(f"{netlist} has no net {missing[0]}, which holds the state of {cell.name}")
    runs = plan(cell, corner)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in [*folder.glob("run*.txt"), *folder.glob("leakage*.cir")]:
        stale.unlink()
    spiceinit(folder)
    (folder / "char.sp").write_text(transient_deck(cell, corner, Path(netlist).resolve(), ports, runs))
    for batch, states in enumerate(leakage_batches(cell)):
        (folder / f"leakage{batch}.cir").write_text(leakage_deck(cell, corner, Path(netlist).resolve(), ports, states))
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    # wait4 gives this ngspice's own processor time, which the runs beside it do not blur. Popen is told the
    # exit code, so that it does not wait again.
    with open(folder / "char.log", "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "char.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=environment)
        _, status, usage = os.wait4(process.pid, 0)
        code = process.returncode = os.waitstatus_to_exitcode(status)
    if code != 0:
        raise CharError(f"ngspice exited with {code} for {cell.name} at {corner.name}; see {folder / 'char.log'}")
    return runs, usage.ru_utime + usage.ru_stime


def collect(cell, corner, folder, runs, found=None):
    """Tables, capacitances and leakage from the outputs in folder."""
    folder = Path(folder)
    found = found if found is not None else cell_views.cases(cell)
    try:
        log = (folder / "char.log").read_text(errors="replace")
    except OSError as error:
        raise CharError(f"no ngspice log in {folder}: {error.strerror}")
    check_log(log, f"{cell.name} at {corner.name}")
    results = {run: measure(cell, run, folder / run.file, corner.vdd) for run in runs}
    shape = (len(cell.slews), len(cell.loads))

    # TIMING AND ENERGY
    # The delay is that of the slowest side state at each point, and its slew goes with it. Energy is the mean
    # over side states. A rise's internal energy leaves out the load's C V^2, which the supply gives it.
    arcs, twins = [], cell_views.twins(found)
    for index, timing in enumerate(cell.arcs):
        delay, slew, energy = {}, {}, {}
        for edge in sorted({edge for arc, edge in found if arc == index}):
            mine = [run for run in runs if (run.arc, run.edge) == twins.get((index, edge), (index, edge))]
            full = sorted({run.case for run in mine if run.stands_for == run.case})
            delays = np.full((len(full), *shape), np.nan)
            slews, energies = delays.copy(), delays.copy()
            for run in (run for run in mine if run.stands_for == run.case):
                result, at = results[run], (full.index(run.case), run.slew, run.load)
                delays[at], slews[at] = result.delay, result.slew
                energies[at] = result.energy - (cell.loads[run.load] * 1e-12 * corner.vdd ** 2 if edge else 0.0)
            if not full or np.isnan(delays).any():
                raise CharError(f"{cell.name}: the {timing.output} {EDGE_NAMES[edge]} from {timing.related} lacks table points")
            worst = np.argmax(delays, axis=0)[None]
            delay[edge] = np.take_along_axis(delays, worst, axis=0)[0]
            slew[edge] = np.take_along_axis(slews, worst, axis=0)[0]
            energy[edge] = energies.mean(axis=0)
            for run in (run for run in mine if run.stands_for != run.case):
                standing = delays[full.index(run.stands_for), run.slew, run.load]
                if results[run].delay > standing * (1 + SIDE_SHARE) + SIDE_FLOOR:
                    case = found[index, edge][run.case]
                    raise CharError(f"{cell.name}: {timing.name} {EDGE_NAMES[edge]} from {cell_views.when(cell, case.before.vector)} "
                                    f"takes {results[run].delay * 1e12:.1f} ps, more than the {standing * 1e12:.1f} ps of the "
                                    "side state that stands for it; tell them apart in its relevant pins")
        if not delay:
            raise CharError(f"{cell.name}: no run makes {timing.output} switch from {timing.related}")
        arcs.append(Arc(timing, cell_views.sense(cell, index, found), delay, slew, energy))

    # INPUT CAPACITANCE
    # Charge over swing at the lightest load, every edge and side state of the pin, as a mean.
    charges = collections.defaultdict(list)
    for run, result in results.items():
        if run.load == 0:
            for pin, coulombs in result.charge.items():
                charges[pin].append(abs(coulombs) / corner.vdd)
    if missing := [pin for pin in cell.inputs if not charges[pin]]:
        raise CharError(f"{cell.name}: no run moves {missing[0]}, so it has no capacitance")
    capacitance = {pin: float(np.mean(charges[pin])) for pin in cell.inputs}

    # LEAKAGE
    states = leakage(cell, log, corner.vdd)
    conditions = [(cell_views.when(cell, vector, outputs), watts) for vector, outputs, watts in states]
    return Characterised(cell, corner, arcs, capacitance, conditions, runs=len(runs))


def characterise(cell, corner, netlist, folder):
    runs, seconds = simulate(cell, corner, netlist, folder)
    done = collect(cell, corner, folder, runs)
    done.seconds = seconds
    return done
