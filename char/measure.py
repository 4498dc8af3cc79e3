import dataclasses
import math
import re
from pathlib import Path

import numpy as np

from .cells import CharError, leakage_states
from .deck import SUPPLY, node, probes

DELAY_SHARE, SLEW_LOW, SLEW_HIGH = 0.5, 0.2, 0.8
START_SHARE = 0.1  # an output must start within this share of the swing from its rail
END_SHARE = 0.02  # and end within this share of the other
TAIL_SHARE = 0.2  # the last part of a run, whose energy must be small
TAIL_ENERGY = 0.02  # share of the run's energy allowed in the tail, or
TAIL_FLOOR = 0.05e-15  # joules, whichever is larger

NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|^error:|timestep too small|interrupted due to error|"
                            r"unknown model type|unable to open|no such command|singular matrix", re.IGNORECASE | re.MULTILINE)


@dataclasses.dataclass(frozen=True)
class Result:
    delay: float  # seconds
    slew: float  # seconds, 20-80 %
    energy: float  # joules from the supply, standing current taken out
    charge: dict  # coulombs delivered by each moved input


def read_waves(path, columns):
    """The rows of a wrdata file as an array of columns: time, then the probes."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise CharError(f"no ngspice output {path}: {error.strerror}")
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != columns + 1:
            raise CharError(f"{path} line {number} has {len(fields)} fields, expected {columns + 1}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise CharError(f"{path} line {number} is not numeric")
        if not all(map(math.isfinite, values)):
            raise CharError(f"{path} line {number} is not finite")
        rows.append(values)
    if len(rows) < 3:
        raise CharError(f"{path} holds no transient")
    data = np.array(rows).T
    if (np.diff(data[0]) <= 0).any():
        raise CharError(f"{path}: time does not rise")
    return data


def crossings(time, volts, level, edge):
    """Times at which the wave passes level in the edge's direction, linearly between samples."""
    over = (volts - level) * (1 if edge else -1)
    at = np.flatnonzero((over[:-1] < 0) & (over[1:] >= 0))
    return time[at] + (time[at + 1] - time[at]) * over[at] / (over[at] - over[at + 1])


def integral(time, values):
    return float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(time)))


def measure(cell, run, path, vdd):
    data = read_waves(path, len(probes(cell)))
    time = data[0]
    columns = dict(zip(probes(cell), data[1:]))
    where = f"{cell.name} run {run.number} ({run.related} to {run.output} {'rise' if run.edge else 'fall'})"
    if time[-1] < run.stop * (1 - 1e-6):
        raise CharError(f"{where}: ngspice stopped at {time[-1]:.4g} s of {run.stop:.4g} s")

    # OUTPUT EDGE
    volts = columns[f"v({node(run.output)})"] / vdd
    start, end = (1 - run.edge), run.edge
    if abs(volts[0] - start) > START_SHARE:
        raise CharError(f"{where}: the output starts at {volts[0] * vdd:.3f} V, not at its {'low' if start == 0 else 'high'} rail")
    middle = crossings(time, volts, DELAY_SHARE, run.edge)
    if not len(middle):
        raise CharError(f"{where}: the output never crosses 50 %")
    if abs(volts[-1] - end) > END_SHARE:
        raise CharError(f"{where}: the output ends at {volts[-1] * vdd:.3f} V, short of its rail; lengthen settle_ns")
    low = crossings(time, volts, SLEW_LOW, run.edge)
    high = crossings(time, volts, SLEW_HIGH, run.edge)
    if not len(low) or not len(high):
        raise CharError(f"{where}: the output never crosses 20 % and 80 %")

    # ENERGY AND INPUT CHARGE
    current = -columns[f"i(v{node(SUPPLY)})"]
    drawn = vdd * (current - current[-1])
    energy = integral(time, drawn)
    tail = time >= time[-1] - TAIL_SHARE * (time[-1] - time[0])
    if abs(integral(time[tail], drawn[tail])) > max(TAIL_ENERGY * abs(energy), TAIL_FLOOR):
        raise CharError(f"{where}: the supply current has not settled by the end of the run; lengthen settle_ns")
    charge = {}
    for pin in run.moved:
        inflow = -columns[f"i(v{node(pin)})"]
        charge[pin] = integral(time, inflow - inflow[-1])
    return Result(float(middle[-1] - run.edge_at), float(abs(high[-1] - low[-1])), energy, charge)


# LEAKAGE

VALUE = re.compile(r"^\s*([\w.()]+)\s*=\s*(\S+)\s*$", re.MULTILINE)


def check_log(text, where):
    if found := NGSPICE_ERRORS.search(text):
        raise CharError(f"ngspice failed for {where}: {found[0].strip()[:120]}")


def leakage(cell, text, vdd):
    """[(vector, outputs, watts from every source)] from the printed operating point of each state."""
    values = {}
    for name, value in VALUE.findall(text):
        try:
            values[name.lower()] = float(value)
        except ValueError:
            raise CharError(f"{cell.name}: leakage value {name} = {value} is not a number")
    found = []
    for index, state in enumerate(leakage_states(cell)):
        vector, outputs = state.vector, state.outputs(cell)
        names = {port: f"i(v.x{index}.v{node(port)})" for port in (SUPPLY, *cell.inputs)}
        if missing := [name for name in names.values() if name not in values]:
            raise CharError(f"{cell.name}: ngspice printed no {missing[0]}")
        for pin in cell.outputs:
            level = values.get(f"v(x{index}.{node(pin)})")
            if level is None or abs(level / vdd - outputs[pin]) > START_SHARE:
                raise CharError(f"{cell.name}: leakage state {index} did not hold {pin} at {outputs[pin]}")
        volts = {SUPPLY: vdd} | {pin: level * vdd for pin, level in zip(cell.inputs, vector)}
        watts = -sum(volts[port] * values[name] for port, name in names.items())
        if not math.isfinite(watts) or watts <= 0:
            raise CharError(f"{cell.name}: leakage state {index} draws {watts:.3g} W")
        found.append((vector, outputs, watts))
    return found
