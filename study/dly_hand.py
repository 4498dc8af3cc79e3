import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "verilog"))

import keeper  # noqa: E402
import liberty_tables  # noqa: E402

TOLERANCE = 1.5        # measured over estimated rising delay, either way
LOAD = 5e-15           # F, on Y
EDGE = 50e-12          # s, input ramp from rail to rail
RISE_AT, FALL_AT, STOP = 1e-9, 6e-9, 11e-9   # s, input edges and end of the transient
EPSILON_0 = 8.854e-12  # F/m
DIFFUSION = 0.34e-6    # m, z1 of the kit's transistor subcircuits, used where a netlist gives no ad or pd
FIT_GATES = (1.0, 0.75, 0.5)                 # |Vgs| over VDD of the alpha-power fit, at |Vds| = VDD
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
CARDS = {"n": "sg13g2_lv_nmos", "p": "sg13g2_lv_pmos"}
CARD_PARAMETERS = ("toxo", "epsroxo", "toxovo", "lov", "cjorbot", "cjorsti", "cjorgat")
SUFFIXES = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[kmunpfa])?$", re.IGNORECASE)
EXPRESSION = re.compile(r"^[\w.+\-*/() ]+$")

StudyError = keeper.StudyError


def si_value(text, what):
    match = NUMBER.match(text.strip())
    if not match:
        raise StudyError(f"{what}: '{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


# KIT MODEL
# The capacitance terms take the oxide, overlap and junction parameters of the kit's PSP cards,
# scaled by the corner's factors, because mos_ss thickens the oxide and deepens the junctions.

def models_folder():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    return Path(kit) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


def corner_factors(text, process):
    section = re.search(rf"^\.LIB mos_{process}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not section:
        raise StudyError(f"cornerMOSlv.lib has no section mos_{process}")
    return {name: float(value) for name, value in
            re.findall(r"^\s*\.param\s+(\w+)\s*=\s*([-+0-9.eE]+)", section.group(1), re.MULTILINE)}


def card(text, name):
    match = re.search(rf"^\.model\s+{name}\s+\S+(.*?)(?=^\.model|\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise StudyError(f"sg13g2_moslv_parm.lib has no model {name}")
    pairs = re.findall(r"(\w+)\s*=\s*('[^']*'|\S+)", match.group(1))
    return {key.lower(): value.strip("'") for key, value in pairs}


class Kit:
    def __init__(self, process, folder=None):
        folder = Path(folder) if folder else models_folder()
        try:
            corner = (folder / "cornerMOSlv.lib").read_text()
            cards = (folder / "sg13g2_moslv_parm.lib").read_text()
        except OSError as error:
            raise StudyError(f"cannot read the kit's models: {error}")
        self.factors = corner_factors(corner, process)
        self.cards = {kind: card(cards, f"{name}_psp") for kind, name in CARDS.items()}
        for kind, found in self.cards.items():
            missing = [key for key in CARD_PARAMETERS if key not in found]
            if missing:
                raise StudyError(f"model {CARDS[kind]}_psp has no {', '.join(missing)}")

    def parameter(self, kind, name, pre_layout=1.0):
        expression = self.cards[kind][name]
        if not EXPRESSION.match(expression):
            raise StudyError(f"{name} = {expression} of {CARDS[kind]} is not read here")
        names = {**self.factors, "pre_layout": pre_layout}
        try:
            return float(eval(expression, {"__builtins__": {}}, names))
        except Exception as error:
            raise StudyError(f"{name} = {expression} of {CARDS[kind]}: {error}")

    def oxide(self, kind):
        """Gate oxide capacitance per area."""
        return self.parameter(kind, "epsroxo") * EPSILON_0 / self.parameter(kind, "toxo")

    def overlap(self, kind, pre_layout):
        """Gate to drain (or source) overlap capacitance per width."""
        return (self.parameter(kind, "epsroxo") * EPSILON_0 * self.parameter(kind, "lov", pre_layout)
                / self.parameter(kind, "toxovo"))

    def junction(self, kind, area, perimeter, width):
        """Zero-bias junction capacitance. With swjuncap = 3, PSP takes the gate edge out of the perimeter."""
        return (self.parameter(kind, "cjorbot") * area + self.parameter(kind, "cjorsti") * (perimeter - width)
                + self.parameter(kind, "cjorgat") * width)


# NETLIST

def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


class Device:
    def __init__(self, name, nets, model, parameters, where):
        self.name = name
        self.drain, self.gate, self.source, self.bulk = nets
        self.kind = MODELS[model]
        values = {key: si_value(value, where) for key, value in parameters.items()}
        if "w" not in values or "l" not in values:
            raise StudyError(f"{where}: no w or l")
        if values.get("m", 1) != 1 or values.get("ng", 1) != 1:
            raise StudyError(f"{where}: m or ng other than 1 is not read here")
        self.width, self.length = values["w"], values["l"]
        self.pre_layout = values.get("pre_layout", 1.0)
        default_area, default_perimeter = self.width * DIFFUSION, 2 * (self.width + DIFFUSION)
        self.diffusion = {"drain": (values.get("ad", default_area), values.get("pd", default_perimeter)),
                          "source": (values.get("as", default_area), values.get("ps", default_perimeter))}

    def terminals(self):
        return {"drain": self.drain, "source": self.source}


class Netlist:
    """One subcircuit: its ports, transistors and capacitors, with nets joined through resistors."""

    def __init__(self, path, cell=None):
        self.path = Path(path)
        try:
            text = self.path.read_text()
        except OSError as error:
            raise StudyError(f"cannot read {path}: {error.strerror}")
        self.body, self.ports, self.cell = [], None, None
        for line in logical_lines(text):
            fields = line.split()
            if self.ports is None:
                if fields[0].lower() == ".subckt" and len(fields) > 2 and (cell is None or fields[1] == cell):
                    self.cell, self.ports = fields[1], fields[2:]
                    self.body.append(line)
            elif not self.body[-1].lower().startswith(".ends"):
                self.body.append(line)
        if self.ports is None:
            raise StudyError(f"{path} holds no subcircuit {cell or ''}".rstrip())
        if not self.body[-1].lower().startswith(".ends"):
            raise StudyError(f"{path}: subcircuit {self.cell} has no .ends")
        self.devices, capacitors, self.joined = [], [], {}
        for line in self.body[1:-1]:
            fields = line.split()
            kind = fields[0][0].upper()
            if kind in "MX":
                self.devices.append(self.device(fields))
            elif kind == "C" and len(fields) >= 4:
                capacitors.append((fields[1], fields[2], si_value(fields[3], f"{path} {fields[0]}")))
            elif kind == "R" and len(fields) >= 4:
                self.joined[self.net(fields[1])] = self.net(fields[2])
            else:
                raise StudyError(f"{path}: line '{line}' is not read here")
        for device in self.devices:
            device.drain, device.gate, device.source = map(self.net, (device.drain, device.gate, device.source))
        self.capacitors = [(self.net(first), self.net(second), value) for first, second, value in capacitors]

    def net(self, name):
        while name in self.joined:
            name = self.joined[name]
        return name

    def device(self, fields):
        where = f"{self.path} {fields[0]}"
        if len(fields) < 6 or fields[5] not in MODELS:
            raise StudyError(f"{where}: not a transistor of {', '.join(MODELS)}")
        parameters = {}
        for field in fields[6:]:
            if "=" not in field:
                raise StudyError(f"{where}: '{field}' is not a parameter")
            key, value = field.split("=", 1)
            parameters[key.lower()] = value
        return Device(fields[0], fields[1:5], fields[5], parameters, where)

    def spice(self):
        """The subcircuit for ngspice, whose kit transistors are subcircuits and so need X lines."""
        return "\n".join("X" + line if line[0] in "Mm" else line for line in self.body) + "\n"


# NODE CAPACITANCE
# A node carries its capacitors (coupling counted once), the oxide capacitance C_ox*W*L of every gate
# on it with the overlaps at both ends, and the junction and overlap of every drain or source on it.
# An overlap whose far side swings the other way (the output inverter between x and Y) counts twice.
# The long device adds only its drain junction and overlap: while x falls from VDD to VDD/2 its channel
# is pinched off at the drain, so its channel charge stays with the source.

def wire_capacitance(netlist, net):
    return sum(value for first, second, value in netlist.capacitors if (first == net) != (second == net))


def node_capacitance(netlist, kit, node, opposite):
    terms = {"wires": wire_capacitance(netlist, node), "gates": 0.0, "diffusion": 0.0}
    for device in netlist.devices:
        overlap = kit.overlap(device.kind, device.pre_layout) * device.width
        if device.gate == node:
            far = sum(2 if net == opposite else 1 for net in device.terminals().values())
            terms["gates"] += kit.oxide(device.kind) * device.width * device.length + far * overlap
        for terminal, net in device.terminals().items():
            if net == node:
                area, perimeter = device.diffusion[terminal]
                terms["diffusion"] += (kit.junction(device.kind, area, perimeter, device.width)
                                       + (2 if device.gate == opposite else 1) * overlap)
    return terms


def stage(netlist):
    """Node x, the long devices on it and the output pull-up."""
    missing = {"A", "Y", "VDD", "VSS"} - set(netlist.ports)
    if missing:
        raise StudyError(f"{netlist.path}: {netlist.cell} has no port {', '.join(sorted(missing))}")
    output = [device for device in netlist.devices if "Y" in device.terminals().values()]
    gates = {device.gate for device in output}
    if {device.kind for device in output} != {"n", "p"} or len(gates) != 1:
        raise StudyError(f"{netlist.path}: no output inverter on Y with a single input net")
    x = gates.pop()
    if x in netlist.ports:
        raise StudyError(f"{netlist.path}: the output inverter is driven from port {x}")
    long = [device for device in netlist.devices
            if device.kind == "n" and device.gate == "VDD" and x in device.terminals().values()]
    pull_up = [device for device in output if device.kind == "p"]
    for devices, what in ((long, "always-on nMOS on x"), (pull_up, "output pMOS")):
        if not devices or len({device.length for device in devices}) != 1:
            raise StudyError(f"{netlist.path}: no {what} of one length")
    return x, [(sum(device.width for device in devices), devices[0].length) for devices in (long, pull_up)]


# ESTIMATE
# x falls to VDD/2 on the long device's current, t_x = C_x * (VDD/2) / I_on. The output inverter
# then follows Sakurai and Newton's alpha-power delay for a ramp input (IEEE JSSC 25(2), 1990),
# t = (1/2 - (1 - V_T/VDD)/(1 + alpha)) * t_T + C_Y * VDD / (2 * I_D0), with t_T the rail-to-rail ramp of
# x at the same current, C_x * VDD / I_on, and alpha and V_T fitted to three saturated currents of the
# pull-up.

def alpha_fit(gates, currents):
    (g1, g2, g3), (i1, i2, i3) = gates, currents
    if not (g1 > g2 > g3 > 0 and i1 > i2 > i3 > 0):
        raise StudyError(f"currents {currents} do not fall with the gate voltage")

    def mismatch(threshold):
        return (math.log(i1 / i2) * math.log((g2 - threshold) / (g3 - threshold))
                - math.log(i2 / i3) * math.log((g1 - threshold) / (g2 - threshold)))

    low, high = 0.0, g3 * (1 - 1e-9)
    if mismatch(low) * mismatch(high) > 0:
        raise StudyError(f"no threshold between 0 and {g3:.3f} V fits the currents {currents}")
    for _ in range(100):
        middle = (low + high) / 2
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    threshold = (low + high) / 2
    return math.log(i1 / i2) / math.log((g1 - threshold) / (g2 - threshold)), threshold


def estimate(vdd, node, on_current, output, pull_up, alpha, threshold):
    """Rising delay of Y, as the fall of x to VDD/2 and the output inverter's delay."""
    fall = node * (vdd / 2) / on_current
    ramp = node * vdd / on_current
    inverter = (0.5 - (1 - threshold / vdd) / (1 + alpha)) * ramp + output * vdd / (2 * pull_up)
    return fall, inverter


# MEASURED DELAY

def ramp_deck(corner, netlist, load, extra=""):
    vdd = corner["vdd"]
    nets = {"A": "a", "VDD": "vdd", "VSS": "0"}
    outputs = [port for port in netlist.ports if port not in nets]
    if len(outputs) != 1:
        raise StudyError(f"{netlist.path}: {netlist.cell} has ports {' '.join(outputs)} besides A, VDD and VSS")
    nets[outputs[0]] = "y"
    edges = f"0 0 {RISE_AT} 0 {RISE_AT + EDGE} {vdd} {FALL_AT} {vdd} {FALL_AT + EDGE} 0"
    lines = [f"{netlist.cell} at a {EDGE * 1e12:g} ps ramp and {load * 1e15:g} fF", keeper.header(corner).rstrip(),
             netlist.spice().rstrip(), f"Vdd vdd 0 {vdd}", f"Va a 0 pwl({edges})",
             "Xdut " + " ".join(nets[port] for port in netlist.ports) + f" {netlist.cell}", f"Cload y 0 {load}",
             ".control", f"tran 1p {STOP}",
             f"meas tran t_rise trig v(a) val={vdd / 2} rise=1 targ v(y) val={vdd / 2} rise=1",
             f"meas tran t_fall trig v(a) val={vdd / 2} fall=1 targ v(y) val={vdd / 2} fall=1", extra, ".endc", ".end"]
    return "\n".join(line for line in lines if line) + "\n"


def measures(log, names):
    """Values that ngspice's meas printed as 'name = value' in a run log."""
    try:
        text = Path(log).read_text()
    except OSError as error:
        raise StudyError(f"cannot read {log}: {error.strerror}")
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.MULTILINE)
        if len(values) != 1:
            raise StudyError(f"{log}: {len(values)} values of {name}, expected one")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise StudyError(f"{log}: {name} = {values[0]} is not a number")
        if not math.isfinite(found[name]):
            raise StudyError(f"{log}: {name} is not finite")
    return found


def simulated(corner, netlist, folder):
    keeper.ngspice(folder, ramp_deck(corner, netlist, LOAD))
    found = measures(folder / "run.log", ("t_rise", "t_fall"))
    return {"rise": found["t_rise"], "fall": found["t_fall"]}


def from_liberty(library, cell, related="A", output="Y"):
    """Slowest rise and fall in s at the ramp and load of the simulation, in the library's slew measure."""
    slew = EDGE * 1e9 * library.slew_share
    tables = library.delays(cell, related, output)
    found = {}
    for edge in ("rise", "fall"):
        if not tables[edge]:
            raise StudyError(f"{library.path}: {cell} has no cell_{edge} from {related} to {output}")
        found[edge] = max(table.at(slew, LOAD * 1e12) for table in tables[edge]) * library.time * 1e-9
    return found


# JUDGING

def judge(estimated, measured):
    """Failures: a rising delay outside TOLERANCE of the estimate, a falling delay not the shorter."""
    if estimated <= 0 or measured["rise"] <= 0 or measured["fall"] <= 0:
        return ["a delay is zero or negative"]
    failures = []
    ratio = measured["rise"] / estimated
    if not 1 / TOLERANCE <= ratio <= TOLERANCE:
        failures.append(f"the rising delay is {ratio:.2f} times the estimate, outside a factor of {TOLERANCE}")
    if measured["fall"] >= measured["rise"]:
        failures.append(f"the falling delay {measured['fall'] * 1e12:.0f} ps is not shorter than the rising "
                        f"{measured['rise'] * 1e12:.0f} ps")
    return failures


def check(netlist, corner_name, folder, library=None):
    corner = keeper.corners()[corner_name]
    vdd = corner["vdd"]
    kit = Kit(corner["process"])
    x, ((long_width, long_length), (pull_width, pull_length)) = stage(netlist)
    node = node_capacitance(netlist, kit, x, "Y")
    output = node_capacitance(netlist, kit, "Y", x)
    output["load"] = LOAD
    run = folder / f"{corner_name}_{netlist.cell}"
    on_current = keeper.device_current(corner, run / "long", "n", long_width * 1e6, long_length * 1e6, vdd, vdd / 2)
    currents = [keeper.device_current(corner, run / f"pull_up{index}", "p", pull_width * 1e6, pull_length * 1e6,
                                      share * vdd, vdd)
                for index, share in enumerate(FIT_GATES)]
    alpha, threshold = alpha_fit([share * vdd for share in FIT_GATES], currents)
    fall, inverter = estimate(vdd, sum(node.values()), on_current, sum(output.values()), currents[0], alpha, threshold)
    measured = from_liberty(library, netlist.cell) if library else simulated(corner, netlist, run / "tran")
    return {"x": x, "node": node, "output": output, "on_current": on_current, "alpha": alpha, "threshold": threshold,
            "fall": fall, "inverter": inverter, "estimate": fall + inverter, "measured": measured,
            "failures": judge(fall + inverter, measured)}


def report(corner, cell, found, source):
    def femtofarads(terms):
        return " ".join(f"{name} {value * 1e15:.2f}" for name, value in terms.items())

    print(f"{corner} {cell} c_x_fF = {sum(found['node'].values()) * 1e15:.2f} ({femtofarads(found['node'])}) "
          f"c_y_fF = {sum(found['output'].values()) * 1e15:.2f} ({femtofarads(found['output'])})")
    print(f"{corner} {cell} i_on_uA = {found['on_current'] * 1e6:.2f} alpha = {found['alpha']:.2f} "
          f"vt_V = {found['threshold']:.3f}")
    ratio = found["measured"]["rise"] / found["estimate"]
    print(f"{corner} {cell} t_x_ps = {found['fall'] * 1e12:.0f} t_inverter_ps = {found['inverter'] * 1e12:.0f} "
          f"estimate_ps = {found['estimate'] * 1e12:.0f} {source}_rise_ps = {found['measured']['rise'] * 1e12:.0f} "
          f"{source}_fall_ps = {found['measured']['fall'] * 1e12:.0f} ratio = {ratio:.2f} "
          f"{'FAIL' if found['failures'] else 'PASS'}")
    for failure in found["failures"]:
        print(f"{corner} {cell}: {failure}", file=sys.stderr)


def main(argv):
    parser = argparse.ArgumentParser(prog="dly_hand.py")
    parser.add_argument("netlists", nargs="+", help="elv_dly netlists, extracted or CDL")
    parser.add_argument("--corner", action="append", help="corner of the specification (default: all)")
    parser.add_argument("--lib", action="append", help="compare with this Liberty, one per corner, not ngspice")
    parser.add_argument("--work", default="build/study/dly_hand", help="run folders")
    options = parser.parse_args(argv[1:])
    failed = False
    try:
        names = options.corner or list(keeper.corners())
        libraries = {}
        for path in options.lib or []:
            library = liberty_tables.Library(path)
            libraries[liberty_tables.corner_of(library, keeper.corners())] = library
        for name in names:
            if name not in keeper.corners():
                raise StudyError(f"no corner {name} in {keeper.LIMITS}")
            if options.lib and name not in libraries:
                raise StudyError(f"no Liberty of corner {name}")
        for path in options.netlists:
            netlist = Netlist(path)
            print(f"{netlist.cell}: {path}")
            for name in names:
                found = check(netlist, name, Path(options.work), libraries.get(name))
                report(name, netlist.cell, found, "liberty" if options.lib else "ngspice")
                failed |= bool(found["failures"])
    except (StudyError, liberty_tables.LibertyError) as error:
        print(f"dly_hand.py: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
