import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bkfa_post  # noqa: E402
import keeper  # noqa: E402
import waves  # noqa: E402

SHARES = (0.0, 0.25, 0.51, 0.70, 0.90)  # xc as a share of VDD where the currents are read
COLUMNS = {**bkfa_post.COLUMNS, "xc": "v(xdut.xc)"}
LEVEL = 0.9


StudyError = keeper.StudyError


# CURRENTS
# The precharge pair alone (CE and SE low, keeper gate at VDD) and the keeper alone (CE high, so the
# pair is off, inputs low, keeper gate at VSS), with xc held by a source.

def currents(netlist, corner_name, folder):
    corner = keeper.corners()[corner_name]
    ports, subcircuit = keeper.opened_slice(netlist, "xc")
    quiet = {"SI": 0, "CI": 0, "A": 0}
    found = {}
    for name, inputs, keeper_on in (("pair", {**quiet, "CE": 0, "SE": 0}, False),
                                    ("keeper", {**quiet, "CE": 1, "SE": 0}, True)):
        run = folder / f"{corner_name}_precharge_{name}"
        keeper.ngspice(run, keeper.fight_deck(corner, ports, subcircuit, "xc", inputs, keeper_on))
        voltages, (current, _, _) = keeper.read_table(run / "sweep.dat", 3)
        found[name] = [keeper.interpolate(voltages, current, share * corner["vdd"]) for share in SHARES]
    return found


# PRECHARGE TIME
# From the later of the CE and SE falls at 50% to xc back at 90% of VDD, for every evaluation in
# which the carry node discharged.

def precharge_times(trace):
    times = []
    for slot in bkfa_post.slots(trace):
        si, ci, a, _, m = slot.key
        if not m or si + ci + a < 2:
            continue
        for evaluation in slot.evaluations:
            start, stop = evaluation.start, evaluation.stop
            falls = [trace.crossings(line, 0.5, False, start, stop) for line in ("ce", "se")]
            if not all(falls):
                raise StudyError(f"CE or SE does not fall after {start * 1e9:.3f} ns")
            later = max(falls[0][0], falls[1][0])
            if trace.span("xc", start, later)[0] > 0.1 * trace.vdd:
                raise StudyError(f"xc never discharged in the evaluation at {start * 1e9:.3f} ns")
            back = trace.crossings("xc", LEVEL, True, later, stop)
            if not back:
                raise StudyError(f"xc not back at {LEVEL:.0%} of VDD before {stop * 1e9:.3f} ns")
            times.append((back[0] - later, (si, ci, a), start, evaluation.falls_first))
    if not times:
        raise StudyError("no evaluation discharged the carry node")
    return times


def main(argv):
    parser = argparse.ArgumentParser(prog="precharge.py")
    parser.add_argument("netlist", help="extracted elv_bkfa, from signoff extract")
    parser.add_argument("run", help="a run folder of the bkfa bench, holding bkfa.dat")
    parser.add_argument("--corner", required=True, help="the corner of that run")
    parser.add_argument("--work", default="build/study/precharge", help="run folders")
    options = parser.parse_args(argv[1:])
    try:
        trace = waves.read_waves(Path(options.run) / "bkfa.dat", COLUMNS)
        keeper.run_corner(options.corner, trace.vdd, "bkfa.dat")
        found = currents(options.netlist, options.corner, Path(options.work))
        for share, pair, held in zip(SHARES, found["pair"], found["keeper"]):
            print(f"{options.corner} xc = {share * trace.vdd:.2f} V: pair_uA = {1e6 * pair:.2f} "
                  f"keeper_uA = {1e6 * held:.2f}")
        times = precharge_times(trace)
        for duration, inputs, rise, order in times:
            print(f"{options.corner} SI CI A = {' '.join(map(str, inputs))} at {rise * 1e9:.1f} ns, {order} first: "
                  f"precharge_ps = {duration * 1e12:.1f}")
        print(f"{options.corner} precharge_min_ps = {min(times)[0] * 1e12:.1f}")
        print(f"{options.corner} precharge_max_ps = {max(times)[0] * 1e12:.1f}")
    except (StudyError, waves.BenchError) as error:
        print(f"precharge.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
