import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import keeper  # noqa: E402

HOLD = ("1n", "1u")        # step and stop: SE held high for about 1 us after the evaluation
SHARING = ("10p", "20n")   # enough for the internal nodes to share their charge
SETTLE = 2.2e-9    # s, CE rises at 1 ns and SE at 2 ns in the hold runs


StudyError = keeper.StudyError


# DECKS
# A hold run sets the inputs during precharge, raises CE and SE as the timer does and holds SE for
# 1 us. A sharing run starts with CE and SE high, the node precharged and every internal stack node
# at VSS, which is more charge than the array can leave there.

def deck(corner, netlist, bits, sharing):
    vdd = corner["vdd"]
    si, ci, a = bits
    lines = [f"hold of the precharged nodes, SI CI A = {si} {ci} {a}", keeper.header(corner),
             f".include {Path(netlist).resolve()}", "Vdd vdd 0 {vdd}"]
    for port, level in (("si", si), ("ci", ci), ("a", a), ("ki", 0), ("m", 1), ("mb", 0)):
        lines.append(f"V{port} {port} 0 {vdd * level}")
    if sharing:
        carry = si + ci + a >= 2
        lines += [f"Vce ce 0 {vdd}", f"Vse se 0 {vdd}",
                  f".ic v(xdut.xs)={vdd} v(xdut.xc)={0 if carry else vdd} "
                  + " ".join(f"v(xdut.{node})=0" for node in ("ns1", "ns2", "ns3", "fs", "nc1", "nc2", "fc"))]
        step, stop = SHARING
    else:
        lines += [f"Vce ce 0 PWL(0 0 1n 0 1.05n {vdd})", f"Vse se 0 PWL(0 0 2n 0 2.05n {vdd})"]
        step, stop = HOLD
    lines += ["Xdut si ci a ki ce se m mb so co ko vdd 0 elv_bkfa", "Cso so 0 4f", "Cco co 0 4f", "Cko ko 0 3f",
              ".control", f"tran {step} {stop}", "wrdata hold.dat v(xdut.xs) v(xdut.xc)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# JUDGING

def held_nodes(bits):
    """The nodes that must stay precharged: xs when the sum is 0, xc when there is no carry."""
    ones = sum(bits)
    return [node for node, held in (("xs", ones % 2 == 0), ("xc", ones < 2)) if held]


def lowest(time, values, start):
    found = [value for t, value in zip(time, values) if t >= start]
    if not found:
        raise StudyError(f"no sample after {start * 1e9:.1f} ns")
    return min(found)


def judge(runs, vdd):
    """Least level of a held node over the runs, as a share of VDD, with the run that gave it.

    runs holds (mode, bits, lowest) with lowest a dict of node to its least voltage."""
    worst = None
    for mode, bits, levels in runs:
        for node in held_nodes(bits):
            share = levels[node] / vdd
            if worst is None or share < worst[0]:
                worst = (share, mode, bits, node)
    if worst is None:
        raise StudyError("no run holds a precharged node")
    return worst


def run(netlist, corner_name, folder):
    corner = keeper.corners()[corner_name]
    runs = []
    for mode in ("hold", "sharing"):
        for index in range(8):
            bits = (index & 1, index >> 1 & 1, index >> 2 & 1)
            place = folder / f"{corner_name}_{mode}_{''.join(map(str, bits))}"
            keeper.ngspice(place, deck(corner, netlist, bits, mode == "sharing"))
            time, (xs, xc) = keeper.read_table(place / "hold.dat", 2)
            start = SETTLE if mode == "hold" else 0.0
            runs.append((mode, bits, {"xs": lowest(time, xs, start), "xc": lowest(time, xc, start)}))
    return runs, corner["vdd"]


def main(argv):
    parser = argparse.ArgumentParser(prog="hold.py")
    parser.add_argument("netlist", help="extracted elv_bkfa, from signoff extract")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: all)")
    parser.add_argument("--work", default="build/study/hold", help="run folders")
    options = parser.parse_args(argv[1:])
    try:
        names = options.corner or list(keeper.corners())
        for name in names:
            if name not in keeper.corners():
                raise StudyError(f"no corner {name}")
            runs, vdd = run(options.netlist, name, Path(options.work))
            for mode in ("hold", "sharing"):
                share, _, bits, node = judge([item for item in runs if item[0] == mode], vdd)
                state = " ".join(map(str, bits))
                print(f"{name} {mode} least_held_pct = {100 * share:.1f} ({node} at SI CI A = {state})")
    except StudyError as error:
        print(f"hold.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
