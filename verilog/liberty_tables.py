import bisect
import math
from pathlib import Path

from liberty.parser import parse_liberty
from liberty.types import EscapedString

TIME_UNITS = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}  # to ns
CAPACITANCE_UNITS = {"ff": 1e-3, "pf": 1.0}  # to pF
SLEW_VARIABLES = {"input_net_transition", "input_transition_time"}
LOAD_VARIABLES = {"total_output_net_capacitance"}
# Delay arcs, as against setup, hold, recovery, removal and pulse-width constraints
DELAY_TYPES = {"combinational", "combinational_rise", "combinational_fall", "rising_edge", "falling_edge",
               "clear", "preset", "three_state_enable", "three_state_disable"}


class LibertyError(Exception):
    pass


def text(value):
    return value.value if isinstance(value, EscapedString) else str(value)


# TABLES

class Table:
    """One lookup table, its indices in ns and pF and its values in the library's own unit."""

    def __init__(self, name, slews, loads, values):
        self.name = name
        self.slews = slews
        self.loads = loads
        self.values = values

    @property
    def low(self):
        return min(min(row) for row in self.values)

    @property
    def high(self):
        return max(max(row) for row in self.values)

    def at(self, slew, load):
        """Bilinear interpolation inside the index; a point outside it is refused."""
        if self.slews is None:
            return self.values[0][0]
        row, row_weight = bracket(self.slews, slew, f"{self.name}: input transition {slew:g} ns")
        column, column_weight = bracket(self.loads, load, f"{self.name}: load {load:g} pF")
        value = 0.0
        for i, wi in ((row, 1 - row_weight), (row + 1, row_weight)):
            for j, wj in ((column, 1 - column_weight), (column + 1, column_weight)):
                if wi and wj:
                    value += wi * wj * self.values[i][j]
        return value


def bracket(index, point, what):
    """Position of point in index: the lower neighbour and the weight of the upper one."""
    tolerance = 1e-9 * max(abs(index[0]), abs(index[-1]), 1e-12)
    if not index[0] - tolerance <= point <= index[-1] + tolerance:
        raise LibertyError(f"{what} lies outside the index {index[0]:g} to {index[-1]:g}")
    if len(index) == 1:
        return 0, 0.0
    position = min(max(bisect.bisect_right(index, point) - 1, 0), len(index) - 2)
    weight = (point - index[position]) / (index[position + 1] - index[position])
    return position, min(max(weight, 0.0), 1.0)


def numbers(strings, what):
    found = []
    for string in strings:
        for field in text(string).replace("\\", " ").split(","):
            try:
                number = float(field)
            except ValueError:
                raise LibertyError(f"{what}: '{field.strip()}' is not a number")
            if not math.isfinite(number):
                raise LibertyError(f"{what}: '{field.strip()}' is not finite")
            found.append(number)
    return found


# LIBRARY

class Library:
    def __init__(self, path):
        self.path = Path(path)
        try:
            source = self.path.read_text()
        except OSError as error:
            raise LibertyError(f"cannot read {path}: {error.strerror}")
        try:
            self.group = parse_liberty(source)
        except Exception as error:  # the parser raises its own types and plain ones
            raise LibertyError(f"{path} does not parse: {error}")
        if self.group.group_name != "library" or not self.group.args:
            raise LibertyError(f"{path} holds no library group")
        self.name = text(self.group.args[0])
        self.time = self.unit("time_unit", TIME_UNITS)
        load = self.group.get("capacitive_load_unit")
        if not isinstance(load, list) or len(load) != 2 or text(load[1]).lower() not in CAPACITANCE_UNITS:
            raise LibertyError(f"{path}: capacitive_load_unit {load} is not read here")
        self.capacitance = float(load[0]) * CAPACITANCE_UNITS[text(load[1]).lower()]
        self.voltage = self.number("nom_voltage")
        self.temperature = self.number("nom_temperature")
        self.templates = {text(group.args[0]): group for group in self.group.get_groups("lu_table_template")}
        self.templates.update({text(group.args[0]): group for group in self.group.get_groups("power_lut_template")})

    def unit(self, key, units):
        value = self.group.get(key)
        if value is None or text(value) not in units:
            raise LibertyError(f"{self.path}: {key} {value} is not read here")
        return units[text(value)]

    def number(self, key, group=None):
        group = group or self.group
        value = group.get(key)
        try:
            return float(text(value))
        except (TypeError, ValueError):
            raise LibertyError(f"{self.path}: {key} of {text(group.args[0]) if group.args else group.group_name} "
                               f"is missing or not a number")

    def threshold(self, key):
        return self.number(key) / 100

    @property
    def slew_share(self):
        """Share of the swing that the library's transition figure spans, for rising edges."""
        return self.threshold("slew_upper_threshold_pct_rise") - self.threshold("slew_lower_threshold_pct_rise")

    def cell(self, name):
        cells = self.group.get_groups("cell", name)
        if not cells:
            raise LibertyError(f"{self.path} has no cell {name}")
        if len(cells) > 1:
            raise LibertyError(f"{self.path} has {len(cells)} cells named {name}")
        return cells[0]

    def area(self, name):
        return self.number("area", self.cell(name))

    def pin(self, cell, name):
        pins = [pin for pin in self.cell(cell).get_groups("pin") if text(pin.args[0]) == name]
        if len(pins) != 1:
            raise LibertyError(f"{self.path}: {cell} has {len(pins)} pins named {name}, expected one")
        return pins[0]

    # TABLES OF A GROUP

    def table(self, group, what):
        name = f"{self.path.name} {what} {group.group_name}"
        template = text(group.args[0]) if group.args else ""
        values = group.get_attributes("values")
        if len(values) != 1:
            raise LibertyError(f"{name}: {len(values)} values attributes, expected one")
        rows = [numbers([row], name) for row in values[0]]
        if template == "scalar":
            if len(rows) != 1 or len(rows[0]) != 1:
                raise LibertyError(f"{name}: a scalar table holds more than one value")
            return Table(name, None, None, rows)
        if template not in self.templates:
            raise LibertyError(f"{name}: no template {template}")
        variables, indices = [], []
        for number in ("1", "2"):
            variable = self.templates[template].get(f"variable_{number}")
            index = group.get_attributes(f"index_{number}") or self.templates[template].get_attributes(f"index_{number}")
            if variable is None or len(index) != 1:
                raise LibertyError(f"{name}: variable_{number} or index_{number} is missing")
            index = numbers(index[0], name)
            if any(later <= earlier for earlier, later in zip(index, index[1:])):
                raise LibertyError(f"{name}: index_{number} does not rise")
            variables.append(text(variable))
            indices.append(index)
        if len(rows) != len(indices[0]) or any(len(row) != len(indices[1]) for row in rows):
            raise LibertyError(f"{name}: values are not {len(indices[0])} by {len(indices[1])}")
        if variables[0] in LOAD_VARIABLES and variables[1] in SLEW_VARIABLES:
            indices.reverse()
            rows = [list(column) for column in zip(*rows)]
        elif not (variables[0] in SLEW_VARIABLES and variables[1] in LOAD_VARIABLES):
            raise LibertyError(f"{name}: template {template} is not input transition by load")
        slews = [slew * self.time for slew in indices[0]]
        loads = [load * self.capacitance for load in indices[1]]
        return Table(name, slews, loads, rows)

    # ARCS

    def delays(self, cell, related, output):
        """The cell_rise and cell_fall tables of every delay arc from related to output."""
        found = {"rise": [], "fall": []}
        for timing in self.pin(cell, output).get_groups("timing"):
            pins = text(timing.get("related_pin", "")).split()
            kind = text(timing.get("timing_type", "combinational"))
            if related not in pins or kind not in DELAY_TYPES:
                continue
            for edge in found:
                for group in timing.get_groups(f"cell_{edge}"):
                    found[edge].append(self.table(group, f"{cell} {related}->{output}"))
        return found

    def energies(self, cell, related, output):
        """rise_power and fall_power tables of the internal_power groups of output for related."""
        found = {"rise": [], "fall": []}
        for power in self.pin(cell, output).get_groups("internal_power"):
            if related not in text(power.get("related_pin", "")).split():
                continue
            for edge in found:
                for group in power.get_groups(f"{edge}_power"):
                    found[edge].append(self.table(group, f"{cell} {related}->{output}"))
        return found

    def energy_unit(self):
        """Internal energy of one transition in fJ per table unit: load unit times voltage unit squared."""
        if text(self.group.get("voltage_unit", "1V")) != "1V":
            raise LibertyError(f"{self.path}: voltage_unit is not 1V")
        return self.capacitance * 1e3


def corner_of(library, corners):
    """Name of the corner whose supply and temperature the library states."""
    matches = [name for name, corner in corners.items()
               if abs(corner["vdd"] - library.voltage) < 0.005 and abs(corner["temp"] - library.temperature) < 0.5]
    if len(matches) != 1:
        raise LibertyError(f"{library.path} at {library.voltage:g} V and {library.temperature:g} C matches "
                           f"{len(matches)} corners, expected one")
    return matches[0]

