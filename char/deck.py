import dataclasses
import itertools

from . import cells as cell_views
from .cells import CharError
from .corners import header

SLEW_SHARE = 0.6  # the 20-80 % slew of a straight rail-to-rail ramp
QUICK_NS = 0.05  # slew of the edges that only lead up to a measurement
MOST_RUNS = 900  # transient runs in one cell and corner; a plan beyond this is refused, not cut
CHECKS = 2  # side states compared at one point with the one that stands for them, at most, spread over the rest
SUPPLY, GROUND = "VDD", "VSS"


@dataclasses.dataclass(frozen=True)
class Run:
    number: int
    arc: int  # index into the cell's arcs
    edge: int  # the output edge, 1 for rise
    case: int  # index among the cases of this arc and edge
    stands_for: int  # the case that stands for this one's side state; itself for a full table
    slew: int  # index into the cell's slews
    load: int  # index into the cell's loads
    output: str
    related: str
    moved: tuple
    sources: tuple  # (input, ((seconds, volts), ...))
    edge_at: float  # seconds at which the measured input crosses 50 %
    start: float  # seconds from which the waves are written
    stop: float
    largest_step: float

    @property
    def file(self):
        return f"run{self.number}.txt"


def ramp(slew_ns):
    return slew_ns * 1e-9 / SLEW_SHARE


def waves(cell, path, slew_ns, vdd, pre_step):
    """PWL points of each input and the time of the measured edge, for a path whose last vector is measured."""
    times = [pre_step * at for at in range(1, len(path) - 1)]
    times.append((times[-1] if times else 0.0) + pre_step + ramp(slew_ns) / 2)
    slews = [QUICK_NS] * (len(path) - 2) + [slew_ns]
    sources = []
    for index, pin in enumerate(cell.inputs):
        points = [(0.0, path[0][index] * vdd)]
        for before, after, time, slew in zip(path, path[1:], times, slews):
            if before[index] != after[index]:
                half = ramp(slew) / 2
                if time - half <= points[-1][0]:
                    raise CharError(f"{cell.name}: edges of {pin} overlap; lengthen pre_step_ns")
                points += [(time - half, before[index] * vdd), (time + half, after[index] * vdd)]
        sources.append((pin, tuple(points)))
    return tuple(sources), times[-1]


def check_point(cell):
    """The slew and load at which a side state is compared with the one that stands for it."""
    return len(cell.slews) // 2, len(cell.loads) // 2


def plan(cell, corner, found=None):
    """Every transient of one cell and corner. The first case of each side state has a full table, and the others
    of that side state one point."""
    for name, index in (("slew", cell.slews), ("load", cell.loads)):
        if not index or index[0] <= 0 or any(later <= earlier for earlier, later in zip(index, index[1:])):
            raise CharError(f"{cell.name}: the {name} index {index} must be positive and rising")
    found = found if found is not None else cell_views.cases(cell)
    runs, twins = [], cell_views.twins(found)
    grid = list(itertools.product(range(len(cell.slews)), range(len(cell.loads))))
    for (arc, edge), every in sorted(found.items()):
        if (arc, edge) in twins:
            continue
        first, checked = {}, set()
        for members in cell_views.classes(every).values():
            rest = [every.index(case) for case in members[1:]]
            checked |= {rest[round(at * (len(rest) - 1) / max(1, CHECKS - 1))] for at in range(min(CHECKS, len(rest)))}
        for case_index, case in enumerate(every):
            stands_for = first.setdefault(case.side, case_index)
            if stands_for != case_index and case_index not in checked:
                continue
            moved = tuple(pin for pin, old, new in zip(cell.inputs, case.before.vector, case.after.vector) if old != new)
            for slew_index, load_index in grid if stands_for == case_index else [check_point(cell)]:
                slew = cell.slews[slew_index]
                load = cell.loads[load_index]
                pre_step = (cell.pre_step_ns + cell.pre_step_ns_per_pf * load) * 1e-9
                settle = (cell.settle_ns + cell.settle_ns_per_pf * load) * 1e-9
                sources, edge_at = waves(cell, case.path, slew, corner.vdd, pre_step)
                half = ramp(slew) / 2
                largest = max(ramp(slew) / 5, settle / 40)
                runs.append(Run(len(runs), arc, edge, case_index, stands_for, slew_index, load_index, cell.arcs[arc].output,
                                cell.arcs[arc].related, moved, sources, edge_at, edge_at - half - 20e-12, edge_at + half + settle,
                                largest))
    if len(runs) > MOST_RUNS:
        raise CharError(f"{cell.name}: {len(runs)} runs planned at {corner.name}, more than the {MOST_RUNS} allowed")
    return runs


def node(port):
    return port.lower()


def pwl(points, stop):
    return "[ " + " ".join(f"{time:.12g} {volts:.6g}" for time, volts in points + ((stop + 1e-9, points[-1][1]),)) + " ]"


def probes(cell):
    """Columns that wrdata writes after the time: each output, then the supply current, then each input current."""
    return [f"v({node(pin)})" for pin in cell.outputs] + [f"i(v{node(SUPPLY)})"] + [f"i(v{node(pin)})" for pin in cell.inputs]


def transient_deck(cell, corner, netlist, ports, runs):
    lines = [f"* {cell.name} at {corner.name}, {len(runs)} runs", header(corner).rstrip(), f'.include "{netlist}"',
             f"xdut {' '.join(node(port) for port in ports)} {cell.name}",
             f"v{node(SUPPLY)} {node(SUPPLY)} 0 {corner.vdd:g}", f"v{node(GROUND)} {node(GROUND)} 0 0"]
    lines += [f"v{node(pin)} {node(pin)} 0 pwl(0 0 1 0)" for pin in cell.inputs]
    lines += [f"cload_{node(pin)} {node(pin)} 0 1f" for pin in cell.outputs]
    lines += [".option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-10", ".control", "set wr_singlescale",
              f"save {' '.join(probes(cell))}"]
    for run in runs:
        lines += [f"alter @v{node(pin)}[pwl] = {pwl(points, run.stop)}" for pin, points in run.sources]
        lines += [f"alter cload_{node(pin)} = {cell.loads[run.load] * 1e-12:.6g}" for pin in cell.outputs]
        lines += [f"tran {run.largest_step / 10:.4g} {run.stop:.12g} {run.start:.12g} {run.largest_step:.4g}",
                  f"wrdata {run.file} {' '.join(probes(cell))}", "destroy all"]
    for batch, states in enumerate(leakage_batches(cell)):
        lines += [f"source leakage{batch}.cir", "op", *leakage_prints(cell, states), "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# LEAKAGE
# Each static state is a copy of the cell with its own sources, solved together in one operating point. Stored
# levels are set by .nodeset on the outputs and the nets that hold them, and the result is checked. A batch
# holds at most 16 copies, because the operating point of many more takes far longer than theirs apart.

BATCH = 16


def leakage_batches(cell):
    """[[(index, state)]] in batches of at most BATCH states."""
    states = list(enumerate(cell_views.leakage_states(cell)))
    return [states[at:at + BATCH] for at in range(0, len(states), BATCH)]


def leakage_deck(cell, corner, netlist, ports, states):
    lines = [f"* {cell.name} leakage states at {corner.name}", header(corner).rstrip(), f'.include "{netlist}"']
    nodesets = []
    for index, state in states:
        lines += [f".subckt state{index}", f"xdut {' '.join(node(port) for port in ports)} {cell.name}",
                  f"v{node(SUPPLY)} {node(SUPPLY)} 0 {corner.vdd:g}", f"v{node(GROUND)} {node(GROUND)} 0 0"]
        lines += [f"v{node(pin)} {node(pin)} 0 {level * corner.vdd:g}" for pin, level in zip(cell.inputs, state.vector)]
        lines += [".ends", f"x{index} state{index}"]
        outputs, levels = state.outputs(cell), state.levels(cell)
        nodesets += [f"v(x{index}.{node(pin)})={outputs[pin] * corner.vdd:g}" for pin in cell.outputs]
        nodesets += [f"v(x{index}.xdut.{net})={level(levels, state.stored) * corner.vdd:g}" for net, level in cell.held]
    lines += [".nodeset " + " ".join(nodesets[at:at + 8]) for at in range(0, len(nodesets), 8)]
    return "\n".join(lines + [".end", ""])


def leakage_prints(cell, states):
    lines = []
    for index, _ in states:
        names = [f"v(x{index}.{node(pin)})" for pin in cell.outputs]
        names += [f"i(v.x{index}.v{node(port)})" for port in (SUPPLY, *cell.inputs)]
        lines.append("print " + " ".join(names))
    return lines
