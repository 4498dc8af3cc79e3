import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dly_hand  # noqa: E402
import keeper  # noqa: E402
from dly_hand import EDGE, FALL_AT, LOAD, RISE_AT, STOP, StudyError, liberty_tables  # noqa: E402

OURS = {"tt": "lib/elvimo_tt_1p20V_25C.lib", "ss": "lib/elvimo_ss_1p08V_125C.lib"}
KIT = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
KIT_CELL = "sg13g2_dlygate4sd3_1"
# cell, its inputs and its output
CELLS = [("elv_dly_l1", ("A",), "Y"), ("elv_dly_l4", ("A",), "Y"), ("elv_c2", ("A", "B"), "Q"),
         (KIT_CELL, ("A",), "X")]
ENERGY_TOLERANCE = 0.2  # ngspice against Liberty, either way
SETTLE = 0.1e-9         # s before each edge where the leakage current is read


def kit_folder():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise StudyError("PDK_ROOT is not set")
    return Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"


# LIBERTY FIGURES
# Every library is read at a 50 ps rail-to-rail ramp in its own slew measure and at 5 fF. A cell with
# two inputs gives the slower input's delays and the larger input's energy.

def figures(library, cell, inputs, output):
    slew = EDGE * 1e9 * library.slew_share
    load = LOAD * 1e12
    found = {"area": library.area(cell), "rise": 0.0, "fall": 0.0, "energy": 0.0}
    for related in inputs:
        delays = dly_hand.from_liberty(library, cell, related, output)
        for edge in ("rise", "fall"):
            found[edge] = max(found[edge], delays[edge])
        tables = library.energies(cell, related, output)
        if not tables["rise"] or not tables["fall"]:
            raise StudyError(f"{library.path}: {cell} has no rise_power and fall_power from {related} to {output}")
        pair = sum(max(table.at(slew, load) for table in tables[edge]) for edge in ("rise", "fall"))
        found["energy"] = max(found["energy"], pair * library.energy_unit() * 1e-15)
    return found


def table(libraries):
    """Markdown rows of every cell at tt and ss."""
    lines = ["| Cell | Area (um2) | Rise tt (ps) | Fall tt (ps) | Rise ss (ps) | Fall ss (ps) | "
             "Energy tt (fJ) | Energy ss (fJ) |", "|---|---|---|---|---|---|---|---|"]
    for cell, inputs, output in CELLS:
        corners = {corner: figures(libraries[corner][cell == KIT_CELL], cell, inputs, output) for corner in ("tt", "ss")}
        if abs(corners["tt"]["area"] - corners["ss"]["area"]) > 1e-6:
            raise StudyError(f"{cell} has area {corners['tt']['area']} at tt and {corners['ss']['area']} at ss")
        cells = [cell, f"{corners['tt']['area']:.2f}"]
        cells += [f"{corners[corner][edge] * 1e12:.0f}" for corner in ("tt", "ss") for edge in ("rise", "fall")]
        cells += [f"{corners[corner]['energy'] * 1e15:.2f}" for corner in ("tt", "ss")]
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines)


# ENERGY FROM NGSPICE
# The supply charge of a rise and a fall, times VDD, less the load's C*V^2 and the leakage over the
# two windows, is the internal energy of one rise and one fall as Liberty defines it.

def energy_lines(vdd):
    return "\n".join([
        f"meas tran q_rise integ i(Vdd) from={RISE_AT} to={FALL_AT}",
        f"meas tran q_fall integ i(Vdd) from={FALL_AT} to={STOP}",
        f"meas tran i_high find i(Vdd) at={FALL_AT - SETTLE}",
        f"meas tran i_low find i(Vdd) at={STOP - SETTLE}"])


def internal_energy(found, vdd, load):
    """Energy of a rise and a fall from the measures; ngspice gives a sourcing supply a negative current."""
    charge = -(found["q_rise"] + found["q_fall"])
    leakage = -(found["i_high"] * (FALL_AT - RISE_AT) + found["i_low"] * (STOP - FALL_AT))
    return (charge - leakage) * vdd - load * vdd ** 2


def simulated_energy(corner, netlist, folder):
    vdd = corner["vdd"]
    keeper.ngspice(folder, dly_hand.ramp_deck(corner, netlist, LOAD, energy_lines(vdd)))
    found = dly_hand.measures(folder / "run.log", ("q_rise", "q_fall", "i_high", "i_low"))
    return internal_energy(found, vdd, LOAD)


def judge_energy(liberty, ngspice):
    ratio = ngspice / liberty if liberty > 0 else float("inf")
    if ngspice <= 0 or not 1 - ENERGY_TOLERANCE <= ratio <= 1 + ENERGY_TOLERANCE:
        return ratio, [f"ngspice gives {ngspice * 1e15:.2f} fJ against {liberty * 1e15:.2f} fJ in Liberty, "
                       f"outside {100 * ENERGY_TOLERANCE:.0f}%"]
    return ratio, []


def main(argv):
    parser = argparse.ArgumentParser(prog="dly_compare.py")
    parser.add_argument("--lib", action="append", help="our Liberty of tt and of ss (default: lib/)")
    parser.add_argument("--kit-lib", action="append", help="the kit's Liberty of tt and of ss")
    parser.add_argument("--check", default="elv_dly_l4", help="cell whose energy is run in ngspice")
    parser.add_argument("--netlist", help="its netlist (default: build/extracted/CELL.spice, the kit's for kit cells)")
    parser.add_argument("--corner", default="tt", help="corner of the energy run")
    parser.add_argument("--work", default="build/study/dly_compare", help="run folder")
    options = parser.parse_args(argv[1:])
    try:
        known = keeper.corners()
        libraries = {}
        for ours, paths in ((True, options.lib or [keeper.ROOT / path for path in OURS.values()]),
                            (False, options.kit_lib or [kit_folder() / "lib" / name for name in KIT.values()])):
            for path in paths:
                library = liberty_tables.Library(path)
                libraries.setdefault(liberty_tables.corner_of(library, known), {})[not ours] = library
        for corner in ("tt", "ss"):
            for kit in (False, True):
                if kit not in libraries.get(corner, {}):
                    raise StudyError(f"no {'kit' if kit else 'elvimo'} Liberty of corner {corner}")
        print(f"At a {EDGE * 1e12:g} ps rail-to-rail input ramp and {LOAD * 1e15:g} fF; energy is the internal "
              f"energy of one rise plus one fall, and elv_c2 gives its slower or larger input.\n")
        print(table(libraries))

        cells = {cell: (inputs, output) for cell, inputs, output in CELLS}
        if options.check not in cells or options.corner not in libraries:
            raise StudyError(f"no energy check of {options.check} at {options.corner}")
        kit = options.check == KIT_CELL
        default = kit_folder() / "spice" / "sg13g2_stdcell.spice" if kit else keeper.ROOT / "build" / "extracted" / f"{options.check}.spice"
        netlist = dly_hand.Netlist(options.netlist or default, options.check)
        inputs, output = cells[options.check]
        if len(inputs) != 1:
            raise StudyError(f"the energy run drives one input, and {options.check} has {len(inputs)}")
        liberty = figures(libraries[options.corner][kit], options.check, inputs, output)["energy"]
        ngspice = simulated_energy(known[options.corner], netlist, Path(options.work) / f"{options.corner}_{options.check}")
        ratio, failures = judge_energy(liberty, ngspice)
        print(f"\nEnergy check of {options.check} at {options.corner} from {netlist.path}: Liberty "
              f"{liberty * 1e15:.2f} fJ, ngspice {ngspice * 1e15:.2f} fJ (supply charge times VDD, less the load's "
              f"C*V^2 and the leakage), ratio {ratio:.2f}, {'within' if not failures else 'outside'} "
              f"{100 * ENERGY_TOLERANCE:.0f}%.")
        for failure in failures:
            print(f"dly_compare.py: {failure}", file=sys.stderr)
        return 1 if failures else 0
    except (StudyError, liberty_tables.LibertyError) as error:
        print(f"dly_compare.py: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
