import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from char import corners as corners_of_char  # noqa: E402
LIMITS = ROOT / "signoff" / "elvimo.limits.toml"
STEP = 0.002  # V, DC sweep step



def states(lines, keep):
    """Input states of SI, CI and A that keep() accepts, with the eval lines given."""
    found = []
    for index in range(8):
        bits = {"SI": index & 1, "CI": index >> 1 & 1, "A": index >> 2 & 1}
        if keep(sum(bits.values())):
            found.append({**bits, **lines})
    return found


# Each dynamic node, the keeper pMOS gate net that the test opens, the input states that must
# discharge it, and a state that leaves it to the keeper. The carry runs on its CE foot alone, as it
# does before SE rises.
SUM_LINES, CARRY_LINES = {"CE": 1, "SE": 1}, {"CE": 1, "SE": 0}
NODES = {
    "xs": {"gate": "sum", "pulls": states(SUM_LINES, lambda ones: ones % 2 == 1),
           "hold": states(SUM_LINES, lambda ones: ones == 0)[0]},
    "xc": {"gate": "KO", "pulls": states(CARRY_LINES, lambda ones: ones == 2),
           "hold": states(CARRY_LINES, lambda ones: ones == 0)[0]},
}
INVERTER_OUTPUT = {"xs": "sum", "xc": "KO"}
STACK_HEIGHT = {"xs": 4, "xc": 3}  # series nMOS from the node to VSS, foot included


class StudyError(Exception):
    pass


# CORNERS AND NGSPICE

def corners(path=LIMITS):
    try:
        spec = tomllib.loads(Path(path).read_text())
        return {corner["name"]: corner for corner in spec["corner"]}
    except (OSError, KeyError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"cannot read the corners of {path}: {error}")


def run_corner(name, vdd, source):
    """The corner of a bench run, which must have run at that corner's supply."""
    found = corners()
    if name not in found:
        raise StudyError(f"no corner {name}")
    if abs(vdd - found[name]["vdd"]) > 0.01:
        raise StudyError(f"{source} runs at {vdd:.2f} V, corner {name} at {found[name]['vdd']} V")
    return found[name]


def header(corner):
    try:
        return corners_of_char.header(corners_of_char.Corner(corner["name"], corner["process"], float(corner["vdd"]),
                                                            float(corner["temp"])))
    except corners_of_char.CharError as error:
        raise StudyError(str(error))


spiceinit = corners_of_char.spiceinit


# the same failures that the model bench looks for in its log
NGSPICE_ERRORS = re.compile(r"^\s*(error|fatal)\b|^error:|timestep too small|interrupted due to error|"
                            r"unknown model type|unable to open|no such command", re.IGNORECASE | re.MULTILINE)


def ngspice(folder, deck):
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    (folder / "run.sp").write_text(deck)
    # SPICE_USERINIT_DIR is read before the run folder, so it must point there too
    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=environment)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or NGSPICE_ERRORS.search(log):
        raise StudyError(f"ngspice failed in {folder}, see run.log")


def read_table(path, columns):
    """wrdata output: x, value pairs per vector; returns the sweep and one list per vector."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")
    sweep, values = [], [[] for _ in range(columns)]
    for number, line in enumerate(lines, start=1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 * columns:
            raise StudyError(f"{path} line {number} has {len(fields)} fields, expected {2 * columns}")
        try:
            numbers = [float(field) for field in fields]
        except ValueError:
            raise StudyError(f"{path} line {number} is not numeric")
        if not all(math.isfinite(number) for number in numbers):
            raise StudyError(f"{path} line {number} is not finite")
        sweep.append(numbers[0])
        for column in range(columns):
            values[column].append(numbers[2 * column + 1])
    if len(sweep) < 2:
        raise StudyError(f"{path} holds no sweep")
    return sweep, values


def interpolate(xs, ys, x):
    if not xs[0] <= x <= xs[-1]:
        raise StudyError(f"{x:.3f} V lies outside the sweep")
    for index in range(1, len(xs)):
        if xs[index] >= x:
            x0, x1 = xs[index - 1], xs[index]
            return ys[index - 1] + (ys[index] - ys[index - 1]) * (x - x0) / (x1 - x0)


def crossing(xs, ys):
    """First x where y falls through x (an inverter's trip point)."""
    for index in range(1, len(xs)):
        before, after = ys[index - 1] - xs[index - 1], ys[index] - xs[index]
        if before > 0 >= after:
            return xs[index - 1] + (xs[index] - xs[index - 1]) * before / (before - after)
    raise StudyError("the inverter output never crosses its input")


# OPENED SLICE
# The keeper gates get a net of their own and the dynamic node becomes a port, so that a DC source
# can hold the node while the keeper and the n-block are measured apart.

def opened_slice(netlist, node):
    try:
        lines = Path(netlist).read_text().splitlines()
    except OSError as error:
        raise StudyError(f"cannot read {netlist}: {error.strerror}")
    gate = NODES[node]["gate"]
    body, ports, inside, keepers = [], None, False, 0
    for line in lines:
        fields = line.split()
        if fields[:2] == [".subckt", "elv_bkfa"]:
            inside, ports = True, fields[2:]
            body.append(" ".join(fields + [node, "keeper_gate"]))
            continue
        if inside and fields and fields[0].lower() == ".ends":
            body.append(line)
            break
        if inside:
            if len(fields) >= 6 and fields[5] == "sg13_lv_pmos" and fields[2] == gate:
                fields[2] = "keeper_gate"
                keepers += 1
                line = " ".join(fields)
            body.append(line)
    if ports is None or not body or not body[-1].lower().startswith(".ends"):
        raise StudyError(f"{netlist} holds no complete elv_bkfa subcircuit")
    if node in ports or keepers != 2:
        raise StudyError(f"{netlist}: expected 2 keeper pMOS gated by {gate} and {node} inside, found {keepers}")
    return ports, "\n".join(body) + "\n"


def keeper_length(netlist, node):
    """Channel lengths of the two keeper pMOS added, in um."""
    _, subcircuit = opened_slice(netlist, node)
    total = 0.0
    for line in subcircuit.splitlines():
        fields = line.split()
        if len(fields) >= 6 and fields[2] == "keeper_gate":
            lengths = [field[2:] for field in fields if field.startswith("l=")]
            if len(lengths) != 1 or not lengths[0].endswith("u"):
                raise StudyError(f"{netlist}: keeper length not readable in '{line}'")
            total += float(lengths[0][:-1])
    return total


def fight_deck(corner, ports, subcircuit, node, inputs, keeper_on):
    vdd = corner["vdd"]
    drives = {"KI": 0, "M": 1, "MB": 0, **inputs}
    lines = [f"{node} fight", header(corner), subcircuit, "Vdd vdd 0 {vdd}", f"Vnode n 0 0"]
    lines.append(f"Vkeeper kg 0 {0 if keeper_on else vdd}")
    for port, level in drives.items():
        lines.append(f"V{port} in_{port} 0 {vdd * level}")
    nets = {port: f"in_{port}" for port in drives}
    nets.update({"VDD": "vdd", "VSS": "0", "SO": "so", "CO": "co", "KO": "ko"})
    lines.append("Xdut " + " ".join(nets[port] for port in ports) + " n kg elv_bkfa")
    if node == "xs":
        # The carry node is bistable in DC once CE has cut its precharge, so it starts where the
        # carry block has left it before SE rises.
        carry = drives["SI"] + drives["CI"] + drives["A"] >= 2
        lines.append(f".nodeset v(xdut.xc)={0 if carry else vdd}")
    carry_net = "n" if node == "xc" else "xdut.xc"
    output_net = "ko" if INVERTER_OUTPUT[node] == "KO" else f"xdut.{INVERTER_OUTPUT[node]}"
    lines += [".control", f"dc Vnode 0 {vdd} {STEP}", f"wrdata sweep.dat i(Vnode) v({output_net}) v({carry_net})",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def fight(netlist, corner_name, node, folder):
    corner = corners()[corner_name]
    ports, subcircuit = opened_slice(netlist, node)
    spec = NODES[node]

    def sweep(name, inputs, keeper_on):
        run = folder / f"{corner_name}_{node}_{name}"
        ngspice(run, fight_deck(corner, ports, subcircuit, node, inputs, keeper_on))
        voltages, (current, output, carry) = read_table(run / "sweep.dat", 3)
        if node == "xs":
            expect_low = inputs["SI"] + inputs["CI"] + inputs["A"] >= 2
            settled = max(carry) < 0.1 * corner["vdd"] if expect_low else min(carry) > 0.9 * corner["vdd"]
            if not settled:
                raise StudyError(f"{run}: the carry node did not settle where the carry block leaves it")
        return voltages, (current, output)

    hold = sweep("hold", spec["hold"], True)
    pulls = [(inputs, sweep(f"pull{index}", inputs, False)) for index, inputs in enumerate(spec["pulls"])]
    return judge(f"{corner_name} {node}", hold, pulls)


def judge(name, hold, pulls):
    """Trip point, keeper current there, and the weakest pull-down against it."""
    voltages, (current, output) = hold
    trip = crossing(voltages, output)
    # ngspice counts current into the source's + node as positive, so the keeper's is positive
    keeper = interpolate(voltages, current, trip)
    stacks = [(-interpolate(voltages, current, trip), inputs) for inputs, (voltages, (current, _)) in pulls]
    if not stacks:
        raise StudyError(f"{name}: no pull-down state")
    if keeper <= 0 or any(stack <= 0 for stack, _ in stacks):
        raise StudyError(f"{name}: a current has the wrong sign")
    least, inputs = min(stacks, key=lambda item: item[0])
    return {"trip": trip, "keeper": keeper, "stack": least, "inputs": inputs, "ratio": least / keeper}


# SINGLE DEVICES
# The hand calculation solves a stack from one device's currents: the lower devices as linear
# resistors, the top one with its source lifted by their drop.

SOURCE_LIFTS = (0.05, 0.10, 0.15, 0.20, 0.25)  # V, top device source above VSS


def device_current(corner, folder, kind, width, length, gate, drain, source=0.0):
    """Drain current magnitude; gate, drain and source are magnitudes from the device's own rail."""
    vdd = corner["vdd"]
    model = {"n": "sg13_lv_nmos", "p": "sg13_lv_pmos"}[kind]
    level = (lambda volts: volts) if kind == "n" else (lambda volts: vdd - volts)
    bulk = "0" if kind == "n" else "vdd"
    deck = "\n".join([
        "single device", header(corner), "Vdd vdd 0 {vdd}", f"Vg g 0 {level(gate)}", f"Vd d 0 {level(drain)}",
        f"Vs s 0 {level(source)}", f"Xdevice d g s {bulk} {model} w={width}u l={length:.3f}u",
        ".control", "op", "wrdata op.dat i(Vd)", ".endc", ".end"])
    ngspice(folder, deck + "\n")
    return abs(read_point(folder / "op.dat"))


def read_point(path):
    """wrdata of an operating point: one line of index and value."""
    try:
        fields = Path(path).read_text().split()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")
    try:
        numbers = [float(field) for field in fields]
    except ValueError:
        raise StudyError(f"{path} is not numeric")
    if len(numbers) != 2 or not all(math.isfinite(number) for number in numbers):
        raise StudyError(f"{path} holds {len(numbers)} values, expected one point")
    return numbers[1]


def devices(netlist, corner_name, node, trip, folder):
    corner = corners()[corner_name]
    vdd = corner["vdd"]
    run = folder / f"{corner_name}_{node}_device"
    small = 0.05
    resistance = small / device_current(corner, run / "linear", "n", 0.30, 0.13, vdd, small)
    top = [device_current(corner, run / f"top{index}", "n", 0.30, 0.13, vdd, trip, lift)
           for index, lift in enumerate(SOURCE_LIFTS)]
    length = keeper_length(netlist, node)
    keeper = device_current(corner, run / "keeper", "p", 0.15, length, vdd, vdd - trip)
    return {"resistance": resistance, "top": top, "keeper": keeper, "keeper_length": length}


def main(argv):
    parser = argparse.ArgumentParser(prog="keeper.py")
    parser.add_argument("netlist", help="extracted elv_bkfa, from signoff extract")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: all)")
    parser.add_argument("--work", default="build/study/keeper", help="run folders")
    parser.add_argument("--devices", action="store_true", help="also the single devices of the hand calculation")
    options = parser.parse_args(argv[1:])
    try:
        names = options.corner or list(corners())
        for name in names:
            if name not in corners():
                raise StudyError(f"no corner {name} in {LIMITS}")
            for node in NODES:
                result = fight(options.netlist, name, node, Path(options.work))
                state = " ".join(f"{port}={level}" for port, level in result["inputs"].items())
                print(f"{name} {node} trip_V = {result['trip']:.3f} stack_uA = {1e6 * result['stack']:.2f} "
                      f"keeper_uA = {1e6 * result['keeper']:.2f} ratio = {result['ratio']:.2f} ({state})")
                if options.devices:
                    found = devices(options.netlist, name, node, result["trip"], Path(options.work))
                    print(f"{name} {node} nMOS 0.30/0.13 linear_kohm = {1e-3 * found['resistance']:.2f}")
                    for lift, current in zip(SOURCE_LIFTS, found["top"]):
                        print(f"{name} {node} top nMOS, source at {lift:.2f} V: uA = {1e6 * current:.2f}")
                    print(f"{name} {node} keeper as one pMOS 0.15/{found['keeper_length']:.2f}: "
                          f"uA = {1e6 * found['keeper']:.2f}")
    except StudyError as error:
        print(f"keeper.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
