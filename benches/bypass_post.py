import sys
from pathlib import Path

from waves import BenchError, read_waves, run_post

DATA = "bypass.dat"
LEVEL = 0.1         # share of VDD an output may sit off its final rail, or off VSS while quiet
GUARD = 0.1e-9      # evaluation is judged this long before CE falls
CHAINS = (1, 3, 7)  # bypassed slices in each chain of the deck
LONGEST = CHAINS[-1]
OUTPUTS = ("so", "co")
PATTERNS = {"both": OUTPUTS, "so": ("so",), "co": ("co",)}  # outputs that switch in each pattern
EDGES = ("rise", "fall")


def net(chain, pattern, output, point):
    """Net of an output after point bypassed slices, 0 being the adding slice's own output."""
    return f"ch{chain}_{pattern}_{output}{point}"


NODES = [(chain, pattern, output, point) for chain in CHAINS for pattern in PATTERNS for output in OUTPUTS
         for point in range(chain + 1)]
COLUMNS = {"vdd": "v(vdd)", "ce": "v(ce)", "se": "v(se)", **{net(*node): f"v({net(*node)})" for node in NODES}}


def read(folder):
    return read_waves(Path(folder) / DATA, COLUMNS)


# EVAL SCHEDULE

def only(times, what):
    if len(times) != 1:
        raise BenchError(f"{len(times)} {what}s, expected one")
    return times[0]


class Schedule:
    """Evaluation runs from the CE rise to just before the CE fall, precharge from the CE fall to the end."""

    def __init__(self, waves):
        ce_rise = only(waves.crossings("ce", 0.5, True), "CE rise")
        ce_fall = only(waves.crossings("ce", 0.5, False), "CE fall")
        se_rise = only(waves.crossings("se", 0.5, True), "SE rise")
        se_fall = only(waves.crossings("se", 0.5, False), "SE fall")
        if not ce_rise < se_rise < ce_fall < se_fall:
            raise BenchError(f"CE and SE out of the timer's order: CE rises at {ce_rise * 1e9:.3f} ns, SE at "
                             f"{se_rise * 1e9:.3f} ns, CE falls at {ce_fall * 1e9:.3f} ns, SE at {se_fall * 1e9:.3f} ns")
        self.windows = {"rise": (ce_rise, ce_fall - GUARD), "fall": (ce_fall, waves.time[-1])}
        self.lead = {"rise": se_rise - ce_rise, "fall": se_fall - ce_fall}  # SE behind CE on each edge


# SETTLING

def settle(waves, name, start, stop, rising):
    """Time from start until name last enters the band within LEVEL of the rail it ends on."""
    label = name.upper()
    edge = "rise" if rising else "fall"
    inside = (lambda share: share >= 1 - LEVEL) if rising else (lambda share: share <= LEVEL)
    first, last = waves.at(name, start) / waves.vdd, waves.at(name, stop) / waves.vdd
    if inside(first):
        raise BenchError(f"{label} already at {first:.2f} of VDD at the CE {edge}")
    if not inside(last):
        rail = "VDD" if rising else "VSS"
        raise BenchError(f"{label} ends at {last:.2f} of VDD after the CE {edge}, not within {LEVEL:.0%} of {rail}")
    entries = waves.crossings(name, 1 - LEVEL if rising else LEVEL, rising, start, stop)
    if not entries:
        raise BenchError(f"no settling edge of {label} after the CE {edge}")
    return entries[-1] - start


def quiet(waves, name):
    """Refuse an output that should stay low but strays more than LEVEL of VDD off VSS."""
    least, greatest = waves.span(name, waves.time[0], waves.time[-1])
    worst = max(greatest, -least) / waves.vdd
    if worst > LEVEL:
        raise BenchError(f"{name.upper()} should stay at VSS but reaches {worst:.2f} of VDD off it, more than "
                         f"{LEVEL:.0%}")


def settles(waves):
    """Settling time of every switching node, keyed (chain, pattern, output, point, edge), with the schedule."""
    schedule = Schedule(waves)
    found = {}
    for chain, pattern, output, point in NODES:
        name = net(chain, pattern, output, point)
        if output not in PATTERNS[pattern]:
            quiet(waves, name)
            continue
        for edge in EDGES:
            start, stop = schedule.windows[edge]
            found[chain, pattern, output, point, edge] = settle(waves, name, start, stop, edge == "rise")
    return found, schedule


# FIGURES

def figures(times, schedule):
    """Each chain's last node per pattern and over the patterns, and every node of the longest chains."""
    result = {}
    for chain in CHAINS:
        for pattern, outputs in PATTERNS.items():
            for edge in EDGES:
                result[f"t_{edge}{chain}_{pattern}"] = max(times[chain, pattern, output, chain, edge]
                                                           for output in outputs)
            result[f"t_settle{chain}_{pattern}"] = max(result[f"t_{edge}{chain}_{pattern}"] for edge in EDGES)
        for kind in (*EDGES, "settle"):
            result[f"t_{kind}{chain}"] = max(result[f"t_{kind}{chain}_{pattern}"] for pattern in PATTERNS)

    for point in range(LONGEST + 1):
        result[f"t_node{point}"] = max(value for (chain, _, _, where, _), value in times.items()
                                       if chain == LONGEST and where == point)

    # SO evaluates and precharges on SE, so these leave out the CE-to-SE spacing.
    for edge in EDGES:
        for point in range(LONGEST + 1):
            result[f"t_so_{edge}{point}_from_se"] = max(
                times[LONGEST, pattern, "so", point, edge] for pattern, outputs in PATTERNS.items()
                if "so" in outputs) - schedule.lead[edge]
    return result


def report(result):
    for name, seconds in result.items():
        print(f"{name}_ns = {seconds * 1e9:.3f}")


def main(argv):
    return run_post(argv, "bypass_post", lambda folder: figures(*settles(read(folder))), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
