import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bypass_post  # noqa: E402
import keeper  # noqa: E402
import waves  # noqa: E402

DECK = keeper.ROOT / "benches" / "bypass.sp"
PAIR = (0.30, 0.13)        # um, width and length of each device of a bypass transmission gate
SHARES = (0.1, 0.3, 0.5, 0.7, 0.9)  # pin voltage as a share of VDD, capacitance averaged over them
STEPS = 10                 # intervals of the swing that the on-resistance integrates, even
# Three points, far below the chain's own poles. ngspice wrote a single row for "ac lin 2".
SWEEP = "ac lin 3 10meg 20meg"
TOLERANCE = 1.5            # measured over estimated chain delay, either way
PINS = {"so": ("SI", "SO"), "co": ("CI", "CO")}  # input and output pin of each chain
SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

LONGEST = bypass_post.LONGEST

StudyError = keeper.StudyError


# WIRE CAPACITANCE OF THE BENCH

def wire_capacitance(path=DECK):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")
    match = re.search(r"^\.param\s+cwire\s*=\s*([0-9.]+)([munpf]?)\s*$", text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise StudyError(f"{path} has no .param cwire")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


# ON-RESISTANCE
# One side of the gate steps to the far rail and the other swings from its own rail to 90% of the
# way, each device from a DC run of its own. The integral of dV/I over that swing is the delay of a
# single gate into a unit capacitance, which is ln(10)*R*C for a resistor, so it gives R. Simpson's
# rule keeps the steep end of the integrand within 0.5% at ten intervals.

def gate_resistance(corner_name, edge, folder):
    corner = keeper.corners()[corner_name]
    vdd = corner["vdd"]
    width, length = PAIR
    step = 0.9 * vdd / STEPS
    inverse = []
    for index in range(STEPS + 1):
        swing = index * step
        run = folder / f"{corner_name}_gate_{edge}{index}"
        if edge == "rise":
            n = keeper.device_current(corner, run / "n", "n", width, length, vdd, vdd, swing)
            p = keeper.device_current(corner, run / "p", "p", width, length, vdd, vdd - swing, 0.0)
        else:
            n = keeper.device_current(corner, run / "n", "n", width, length, vdd, vdd - swing, 0.0)
            p = keeper.device_current(corner, run / "p", "p", width, length, vdd, vdd, swing)
        if n + p <= 0:
            raise StudyError(f"no current through the gate at {swing:.2f} V of its {edge}")
        inverse.append(1 / (n + p))
    weights = [1] + [4 if index % 2 else 2 for index in range(1, STEPS)] + [1]
    integral = step / 3 * sum(weight * value for weight, value in zip(weights, inverse))
    return integral / math.log(10)


# PIN CAPACITANCE
# One bypassed slice per pin and level, every pin held by a source and the measured one driven with
# a small signal, so the imaginary current is that pin's capacitance to everything else.

def capacitance_deck(corner, netlist, ports, chain):
    vdd = corner["vdd"]
    lines = ["bypassed elv_bkfa pin capacitance", keeper.header(corner).rstrip(), f".include {netlist}",
             "Vdd vdd 0 {vdd}"]
    names = []
    for index, share in enumerate(SHARES):
        for pin in PINS[chain]:
            name = f"{pin.lower()}{index}"
            nets = {"VDD": "vdd", "VSS": "0", "MB": "vdd", "KO": f"{name}_ko"}
            for driven in PINS[chain]:
                net = f"{name}_{driven.lower()}"
                nets[driven] = net
                signal = " ac 1" if driven == pin else ""
                lines.append(f"V{net} {net} 0 dc {share * vdd:.4f}{signal}")
            lines.append(f"X{name} " + " ".join(nets.get(port, "0") for port in ports) + " elv_bkfa")
            names.append((name, f"V{name}_{pin.lower()}", pin))
    lets = [f"let c_{name} = -imag(i({source}))/(2*pi*real(frequency))" for name, source, _ in names]
    lines += [".control", SWEEP, *lets, "wrdata pins.dat " + " ".join(f"c_{name}" for name, _, _ in names),
              ".endc", ".end"]
    return "\n".join(lines) + "\n", [(name, pin) for name, _, pin in names]


def pin_capacitance(netlist, corner_name, chain, folder):
    corner = keeper.corners()[corner_name]
    ports = ports_of(netlist)
    deck, names = capacitance_deck(corner, Path(netlist).resolve(), ports, chain)
    run = folder / f"{corner_name}_{chain}_pins"
    keeper.ngspice(run, deck)
    _, values = keeper.read_table(run / "pins.dat", len(names))
    found = {pin: [] for pin in PINS[chain]}
    for (name, pin), column in zip(names, values):
        if min(column) <= 0 or max(column) > 1.05 * min(column):
            raise StudyError(f"{run}: capacitance of {name} reads {column}, not one positive value")
        found[pin].append(column[0])
    return {pin: sum(values) / len(values) for pin, values in found.items()}


def ports_of(netlist):
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {netlist}: {error.strerror}")
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "elv_bkfa"]:
            ports = fields[2:]
            missing = {"SI", "CI", "SO", "CO", "MB", "VDD", "VSS"} - set(ports)
            if missing:
                raise StudyError(f"{netlist}: elv_bkfa has no port {', '.join(sorted(missing))}")
            return ports
    raise StudyError(f"{netlist} holds no elv_bkfa subcircuit")


# ELMORE ESTIMATE
# Node k is the output of bypassed slice k with the next slice's input and a wire, and the loading
# slice's own output hangs one gate past the last node.

def elmore(resistance, capacitance, wire, length):
    nodes = [capacitance["out"] + capacitance["in"] + wire] * length + [capacitance["out"]]
    return sum(resistance * sum(nodes[stage:]) for stage in range(length))


# MEASURED DELAY
# On the seven-row chain of the slowest pattern, the chain delay runs from the chain input's 50% crossing
# to the settling of the far output, the output and edge that set the settling figure.

def measured(trace):
    times, schedule = bypass_post.settles(trace)
    pattern, output, edge = max(((pattern, output, edge) for pattern, outputs in bypass_post.PATTERNS.items()
                                 for output in outputs for edge in bypass_post.EDGES),
                                key=lambda key: times[LONGEST, key[0], key[1], LONGEST, key[2]])
    start, stop = schedule.windows[edge]
    launch = bypass_post.net(LONGEST, pattern, output, 0)
    launches = trace.crossings(launch, 0.5, edge == "rise", start, stop)
    if not launches:
        raise StudyError(f"{launch.upper()} never crosses 50% of VDD after the CE {edge}")
    return pattern, output, edge, times[LONGEST, pattern, output, LONGEST, edge], launches[0] - start


def compare(trace, resistance, capacitance, wire):
    pattern, output, edge, settle, launch = measured(trace)
    tau = elmore(resistance, capacitance, wire, LONGEST)
    estimate = math.log(10) * tau
    return {"pattern": pattern, "output": output, "edge": edge, "settle": settle, "launch": launch, "tau": tau,
            "chain": settle - launch, "estimate": estimate, "ratio": (settle - launch) / estimate}


def judge(found):
    if not 1 / TOLERANCE <= found["ratio"] <= TOLERANCE:
        raise StudyError(f"the measured chain delay is {found['ratio']:.2f} times the estimate, outside a factor "
                         f"of {TOLERANCE}")


def report(corner, resistance, capacitance, wire, found):
    name = f"{corner} {bypass_post.net(LONGEST, found['pattern'], found['output'], LONGEST).upper()} {found['edge']}"
    print(f"{corner} gate_kohm = {resistance * 1e-3:.2f} c_in_fF = {capacitance['in'] * 1e15:.2f} "
          f"c_out_fF = {capacitance['out'] * 1e15:.2f} c_wire_fF = {wire * 1e15:.2f}")
    print(f"{name}: settle_ns = {found['settle'] * 1e9:.3f} launch_ns = {found['launch'] * 1e9:.3f} "
          f"chain_ns = {found['chain'] * 1e9:.3f}")
    print(f"{name}: elmore_ns = {found['tau'] * 1e9:.3f} chain_estimate_ns = {found['estimate'] * 1e9:.3f} "
          f"settle_estimate_ns = {(found['launch'] + found['estimate']) * 1e9:.3f} ratio = {found['ratio']:.2f}")


def main(argv):
    parser = argparse.ArgumentParser(prog="bypass_elmore.py")
    parser.add_argument("netlist", help="extracted elv_bkfa, from signoff extract")
    parser.add_argument("run", help="a run folder of the bypass bench, holding bypass.dat")
    parser.add_argument("--corner", required=True, help="the corner of that run")
    parser.add_argument("--work", default="build/study/bypass_elmore", help="run folders")
    options = parser.parse_args(argv[1:])
    try:
        trace = bypass_post.read(options.run)
        keeper.run_corner(options.corner, trace.vdd, "bypass.dat")
        output, edge = measured(trace)[1:3]
        wire = wire_capacitance()
        resistance = gate_resistance(options.corner, edge, Path(options.work))
        pins = pin_capacitance(options.netlist, options.corner, output, Path(options.work))
        capacitance = dict(zip(("in", "out"), (pins[pin] for pin in PINS[output])))
        found = compare(trace, resistance, capacitance, wire)
        report(options.corner, resistance, capacitance, wire, found)
        judge(found)
    except (StudyError, waves.BenchError) as error:
        print(f"bypass_elmore.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
