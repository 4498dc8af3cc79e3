import os
import sys
from pathlib import Path

from waves import BenchError, read_waves

DATA = "bypass.dat"
LEVEL = 0.1         # share of VDD an output may sit off its final rail
GUARD = 0.1e-9      # evaluation is judged this long before CE falls
CHAINS = (1, 3, 7)  # bypassed slices in each chain of the deck
POINTS = (0, *CHAINS)  # bypassed slices passed, 0 being the adding slice's own outputs
OUTPUTS = ("so", "co")
EDGES = ("rise", "fall")


def net(point, output):
    """Net of an output at a point, on the chain that ends there, or on the longest chain for point 0."""
    chain = point or CHAINS[-1]
    return f"ch{chain}_{output}{point}"


COLUMNS = {"vdd": "v(vdd)", "ce": "v(ce)", "se": "v(se)",
           **{net(point, output): f"v({net(point, output)})" for point in POINTS for output in OUTPUTS}}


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


def settles(waves):
    """Settling time of each output at each point, keyed (point, output, edge)."""
    schedule = Schedule(waves)
    found = {}
    for edge in EDGES:
        start, stop = schedule.windows[edge]
        for point in POINTS:
            for output in OUTPUTS:
                found[point, output, edge] = settle(waves, net(point, output), start, stop, edge == "rise")
    return found


def figures(times):
    """The later output at each point and edge, the later edge, and each chain's increment per bypassed row."""
    result = {}
    for point in POINTS:
        for edge in EDGES:
            result[f"t_{edge}{point}"] = max(times[point, output, edge] for output in OUTPUTS)
        result[f"t_settle{point}"] = max(result[f"t_{edge}{point}"] for edge in EDGES)
    for chain in CHAINS:
        for edge in EDGES:
            result[f"tb_{edge}{chain}"] = (result[f"t_{edge}{chain}"] - result[f"t_{edge}0"]) / chain
        result[f"tb_row{chain}"] = (result[f"t_settle{chain}"] - result["t_settle0"]) / chain
    result["tb_row"] = max(result[f"tb_row{chain}"] for chain in CHAINS)
    return result


def report(result):
    for name, seconds in result.items():
        print(f"{name}_ns = {seconds * 1e9:.3f}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bypass_post: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 1
    try:
        result = figures(settles(read(folder)))
    except BenchError as error:
        print(f"bypass_post: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
