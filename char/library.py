import re
from pathlib import Path

import numpy as np
from liberty.types import Attribute, EscapedString, Group

from .cells import CharError
from .deck import GROUND, SUPPLY
from .measure import DELAY_SHARE, SLEW_HIGH, SLEW_LOW

NS, PF, PJ, PW = 1e-9, 1e-12, 1e-12, 1e-12  # the library's units of time, capacitance, energy and leakage
EDGES = ("fall", "rise")


def rounded(value, digits=5):
    return float(f"{value:.{digits}g}")


def quoted(text):
    return EscapedString(text)


# HEADER

def header(corner):
    library = Group("library", [corner.library])
    for key, value in [("delay_model", "table_lookup"), ("time_unit", quoted("1ns")), ("voltage_unit", quoted("1V")),
                       ("current_unit", quoted("1uA")), ("pulling_resistance_unit", quoted("1kohm")),
                       ("leakage_power_unit", quoted("1pW")), ("nom_process", 1), ("nom_voltage", corner.vdd),
                       ("nom_temperature", corner.temp), ("default_operating_conditions", corner.library)]:
        library[key] = value
    for share, names in ((DELAY_SHARE, ("input_threshold_pct", "output_threshold_pct")),
                         (SLEW_LOW, ("slew_lower_threshold_pct",)), (SLEW_HIGH, ("slew_upper_threshold_pct",))):
        for name in names:
            for edge in ("rise", "fall"):
                library[f"{name}_{edge}"] = round(100 * share)
    library["slew_derate_from_library"] = 1
    library.attributes += [Attribute("capacitive_load_unit", [1, "pf"]), Attribute("voltage_map", [SUPPLY, corner.vdd]),
                           Attribute("voltage_map", [GROUND, 0])]
    conditions = Group("operating_conditions", [corner.library])
    conditions["process"], conditions["voltage"], conditions["temperature"] = 1, corner.vdd, corner.temp
    library.groups.append(conditions)
    return library


def templates(library, cells):
    """{(slews, loads): suffix} of the table templates that the cells need, added to the library."""
    names = {}
    for slews, loads in dict.fromkeys((cell.slews, cell.loads) for cell in cells):
        names[slews, loads] = f"{len(slews)}x{len(loads)}" + (f"_{len(names) + 1}" if names else "")
        for kind, stem, first in (("lu_table_template", "delay", "input_net_transition"),
                                  ("power_lut_template", "energy", "input_transition_time")):
            template = Group(kind, [f"{stem}_{names[slews, loads]}"])
            template["variable_1"], template["variable_2"] = first, "total_output_net_capacitance"
            template.set_array("index_1", np.array(slews))
            template.set_array("index_2", np.array(loads))
            library.groups.append(template)
    return names


def table(kind, template, cell, values, scale):
    group = Group(kind, [template])
    group.set_array("index_1", np.array(cell.slews))
    group.set_array("index_2", np.array(cell.loads))
    group.set_array("values", np.vectorize(rounded)(np.asarray(values) / scale))
    return group


# CELLS

def area(lef, name):
    """Width times height of the macro in a LEF file, in square um."""
    try:
        text = Path(lef).read_text(errors="replace")
    except OSError as error:
        raise CharError(f"cannot read {lef}: {error.strerror}")
    macro = re.search(rf"(?s)\bMACRO\s+{re.escape(name)}\b(.*?)\bEND\s+{re.escape(name)}\b", text)
    size = macro and re.search(r"\bSIZE\s+([\d.]+)\s+BY\s+([\d.]+)", macro[1])
    if not size:
        raise CharError(f"{lef} has no SIZE for MACRO {name}")
    return float(size[1]) * float(size[2])


def cell_group(done, square_um, suffixes):
    cell = done.cell
    group = Group("cell", [cell.name])
    group["area"] = rounded(square_um, 6)
    group["cell_leakage_power"] = rounded(max(watts for _, watts in done.leakage) / PW)  # the largest state's
    for condition, value in done.leakage:
        leakage = Group("leakage_power", [])
        leakage["value"] = rounded(value / PW)
        leakage["when"] = quoted(condition)
        group.groups.append(leakage)
    for name, kind in ((SUPPLY, "primary_power"), (GROUND, "primary_ground")):
        pin = Group("pg_pin", [name])
        pin["voltage_name"], pin["pg_type"] = name, kind
        group.groups.append(pin)
    for names, node, rows in cell.statetables:
        statetable = Group("statetable", [quoted(" ".join(names)), quoted(node)])
        statetable["table"] = quoted(", ".join(rows))
        group.groups.append(statetable)
    for _, node, _ in cell.statetables:
        inner = Group("pin", [node])
        inner["direction"], inner["internal_node"] = "internal", quoted(node)
        group.groups.append(inner)
    delay_template = f"delay_{suffixes[cell.slews, cell.loads]}"
    energy_template = f"energy_{suffixes[cell.slews, cell.loads]}"
    for name in cell.inputs:
        pin = Group("pin", [name])
        pin["direction"] = "input"
        pin["related_power_pin"], pin["related_ground_pin"] = SUPPLY, GROUND
        pin["capacitance"] = rounded(done.capacitance[name] / PF)
        pin["max_transition"] = cell.slews[-1]
        group.groups.append(pin)
    for name in cell.outputs:
        pin = Group("pin", [name])
        pin["direction"] = "output"
        pin["related_power_pin"], pin["related_ground_pin"] = SUPPLY, GROUND
        kind, function = cell.functions[name]
        pin[kind] = quoted(function)
        pin["max_capacitance"] = cell.loads[-1]
        for arc in (arc for arc in done.arcs if arc.timing.output == name):
            timing = Group("timing", [])
            timing["related_pin"] = quoted(arc.timing.related)
            timing["timing_sense"] = arc.sense
            timing["timing_type"] = "combinational"
            if arc.timing.when:
                timing["when"] = quoted(arc.timing.when)
            power = Group("internal_power", [])
            power["related_pin"] = quoted(arc.timing.related)
            if arc.timing.when:
                power["when"] = quoted(arc.timing.when)
            for edge in sorted(arc.delay, reverse=True):
                timing.groups.append(table(f"cell_{EDGES[edge]}", delay_template, cell, arc.delay[edge], NS))
                timing.groups.append(table(f"{EDGES[edge]}_transition", delay_template, cell, arc.slew[edge], NS))
                power.groups.append(table(f"{EDGES[edge]}_power", energy_template, cell, arc.energy[edge], PJ))
            pin.groups += [timing, power]
        group.groups.append(pin)
    return group


def write(path, corner, characterised, areas, source):
    """One Liberty file for a corner, cells in the order given; the first line says what made it."""
    library = header(corner)
    suffixes = templates(library, [done.cell for done in characterised])
    library.groups += [cell_group(done, areas[done.cell.name], suffixes) for done in characterised]
    text = f"/* Generated by char/ of elvimo from {source}; do not edit. */\n{library}\n"
    Path(path).write_text(text)
    return text
