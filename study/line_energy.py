import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))

import bkfa_energy_post  # noqa: E402
import keeper  # noqa: E402
import waves  # noqa: E402

StudyError = keeper.StudyError

LINES = ("CE", "SE")
CORNER = "tt"
TOLERANCE = 0.30    # largest share by which the measured line energy may differ from C x VDD^2

# Oxide capacitance, epsroxo * eps0 / toxo, in F/m2. toxo is 2.2404 nm for sg13g2_lv_nmos_psp and
# 1.9704 nm for sg13g2_lv_pmos_psp and epsroxo is 3.9 in the kit's sg13g2_moslv_parm.lib, and mos_tt
# scales toxo by 1.0 in cornerMOSlv.lib. A gate counts as W x L x Cox, without overlaps.
EPSILON0 = 8.8542e-12
OXIDE = {"sg13_lv_nmos": 3.9 * EPSILON0 / 2.2404e-9, "sg13_lv_pmos": 3.9 * EPSILON0 / 1.9704e-9}

SCALE = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum]?)", re.IGNORECASE)


def value(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise StudyError(f"{where}: cannot read the number '{text}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


# EXTRACTED NETLIST
# Every line must be understood, so that a capacitor in an unexpected form is never left out of a
# sum. A coupling capacitor between CE and SE counts once on each line. CE rises and falls first, so
# the CE source takes back on the SE rise what it gave on its own, while the SE source gives on its
# rise and again on the CE fall. The pair of lines draws the coupling twice, all of it through SE.

class Line:
    def __init__(self):
        self.wiring = 0.0
        self.gates = 0.0
        self.devices = 0
        self.mutual = 0.0   # between CE and SE, also in wiring


def line_capacitance(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise StudyError(f"{path} is not text")
    found = {name: Line() for name in LINES}
    inside, seen = False, False

    for number, raw in enumerate(text.splitlines(), start=1):
        where = f"{path} line {number}"
        fields = raw.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()

        if head == ".subckt":
            if inside or seen or fields[1:2] != ["elv_bkfa"]:
                raise StudyError(f"{where}: expected one subcircuit elv_bkfa")
            missing = [name for name in LINES if name not in fields[2:]]
            if missing:
                raise StudyError(f"{where}: elv_bkfa has no port {', '.join(missing)}")
            inside = seen = True
        elif head == ".ends":
            if not inside:
                raise StudyError(f"{where}: .ends outside elv_bkfa")
            inside = False
        elif not inside:
            raise StudyError(f"{where}: '{raw.strip()}' outside elv_bkfa")
        elif head.startswith("c") and len(fields) == 4:
            capacitance = value(fields[3], where)
            if capacitance <= 0:
                raise StudyError(f"{where}: capacitance {fields[3]} is not positive")
            ends = set(fields[1:3]) & set(LINES)
            for name in ends:
                found[name].wiring += capacitance
                if len(ends) == 2:
                    found[name].mutual += capacitance
        elif head.startswith("x") and len(fields) >= 6 and "=" not in "".join(fields[:6]):
            gate, model = fields[2], fields[5]
            if gate not in LINES:
                continue
            if model not in OXIDE:
                raise StudyError(f"{where}: no oxide capacitance for {model}")
            size = {}
            for field in fields[6:]:
                key, _, text_value = field.partition("=")
                size[key.lower()] = text_value
            if "w" not in size or "l" not in size:
                raise StudyError(f"{where}: no W or L on a device gated by {gate}")
            found[gate].gates += value(size["w"], where) * value(size["l"], where) * OXIDE[model]
            found[gate].devices += 1
        else:
            raise StudyError(f"{where}: cannot parse '{raw.strip()}'")

    if not seen:
        raise StudyError(f"{path} holds no subcircuit elv_bkfa")
    if inside:
        raise StudyError(f"{path}: elv_bkfa has no .ends")
    for name, line in found.items():
        if line.wiring <= 0:
            raise StudyError(f"{path}: no extracted capacitance on {name}")
        if not line.devices:
            raise StudyError(f"{path}: no device gated by {name}")
    return found


# MEASURED AND HAND FIGURES

def measured(folder):
    """The bench's figures, in joules, and the run's VDD."""
    trace = bkfa_energy_post.read(folder)
    return dict(bkfa_energy_post.figures(*bkfa_energy_post.measure(trace))), trace.vdd


def line_share(lines, name):
    """Capacitance that one line's source charges, with the CE to SE coupling moved to SE."""
    line = lines[name]
    moved = line.mutual if name == "SE" else -line.mutual
    return line.wiring + line.gates + moved


def compare(lines, measured_energy, vdd):
    capacitance = sum(line.wiring + line.gates for line in lines.values())
    hand = capacitance * vdd ** 2
    ratio = measured_energy / hand
    if abs(ratio - 1) > TOLERANCE:
        raise StudyError(f"measured line energy {measured_energy * 1e15:.2f} fJ is {ratio:.2f} times C x VDD^2 = "
                         f"{hand * 1e15:.2f} fJ, outside {TOLERANCE:.0%}")
    return capacitance, hand, ratio


def main(argv):
    parser = argparse.ArgumentParser(prog="line_energy.py")
    parser.add_argument("netlist", help="extracted elv_bkfa, from signoff extract")
    parser.add_argument("run", help=f"a run folder of the bkfa_energy bench at {CORNER}")
    options = parser.parse_args(argv[1:])
    try:
        lines = line_capacitance(options.netlist)
        figures, vdd = measured(options.run)
        supply = keeper.corners()[CORNER]["vdd"]
        if abs(vdd - supply) > 0.01:
            raise StudyError(f"the run is at {vdd:.2f} V, corner {CORNER} at {supply} V")
        capacitance, hand, ratio = compare(lines, figures["e_lines_fJ"], vdd)
    except (StudyError, waves.BenchError) as error:
        print(f"line_energy.py: {error}", file=sys.stderr)
        return 1
    for name, line in lines.items():
        share = line_share(lines, name)
        measured_line = figures[f"e_{name.lower()}_fJ"]
        print(f"{name} wiring_fF = {line.wiring * 1e15:.3f} gates_fF = {line.gates * 1e15:.3f} "
              f"({line.devices} devices) coupling_to_other_fF = {line.mutual * 1e15:.3f}")
        print(f"{name} hand_fJ = {share * vdd ** 2 * 1e15:.3f} measured_fJ = {measured_line * 1e15:.3f} "
              f"measured_over_hand = {measured_line / (share * vdd ** 2):.3f}")
    print(f"lines_fF = {capacitance * 1e15:.3f}")
    print(f"hand_e_lines_fJ = {hand * 1e15:.3f}")
    print(f"measured_e_lines_fJ = {figures['e_lines_fJ'] * 1e15:.3f}")
    print(f"measured_over_hand = {ratio:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
