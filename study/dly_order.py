import argparse
import re
import sys
from pathlib import Path

import keeper
from keeper import StudyError

LENGTHS = (1, 2, 4)  # um
LOAD_FF = 5
EDGE_PS = 50


def netlist(length, long_on_x):
    """elv_dly's schematic with the long nMOS on x (as drawn) or on VSS (the first schematic)."""
    if long_on_x:
        pull_down = (f"XMNL x VDD s VSS sg13_lv_nmos w=0.15u l={length}u\n"
                     "XMN1 s A VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n")
    else:
        pull_down = ("XMN1 x A s VSS sg13_lv_nmos w=0.15u l=0.13u\n"
                     f"XMNL s VDD VSS VSS sg13_lv_nmos w=0.15u l={length}u\n")
    return (".subckt dly A Y VDD VSS\n"
            "XMP1 x A VDD VDD sg13_lv_pmos w=0.30u l=0.13u\n" + pull_down +
            "XMP2 Y x VDD VDD sg13_lv_pmos w=0.45u l=0.13u\n"
            "XMN2 Y x VSS VSS sg13_lv_nmos w=0.30u l=0.13u\n"
            ".ends\n")


def deck(corner, length, long_on_x):
    vdd = corner["vdd"]
    edge = EDGE_PS * 1e-12
    return (f"* elv_dly device order\n{keeper.header(corner)}{netlist(length, long_on_x)}"
            f"VDD VDD 0 {vdd}\n"
            f"VA A 0 PWL(0 0 1n 0 {1e-9 + edge} {vdd} 5n {vdd} {5e-9 + edge} 0 10n 0)\n"
            f"X1 A Y VDD 0 dly\nCL Y 0 {LOAD_FF}f\n"
            ".control\ntran 1p 10n\n"
            f"meas tran rise_delay trig v(A) val={vdd / 2} rise=1 targ v(Y) val={vdd / 2} rise=1\n"
            f"meas tran fall_delay trig v(A) val={vdd / 2} fall=1 targ v(Y) val={vdd / 2} fall=1\n"
            ".endc\n.end\n")


def delays(log):
    """The two measured delays in s, from an ngspice log."""
    found = {}
    for name in ("rise_delay", "fall_delay"):
        match = re.search(rf"^\s*{name}\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE)
        if not match:
            raise StudyError(f"the log has no {name}")
        found[name] = float(match.group(1))
        if found[name] <= 0:
            raise StudyError(f"{name} is {found[name]:g} s, not a delay")
    return found


def main(argv):
    parser = argparse.ArgumentParser(prog="dly_order.py")
    parser.add_argument("--work", default="build/study_dly_order", help="run folders")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args(argv[1:])
    try:
        corner = keeper.corners()[options.corner]
        print(f"corner {options.corner}, {LOAD_FF} fF load, {EDGE_PS} ps input edges")
        print("| L (um) | long nMOS on | rising-input delay (ps) | falling-input delay (ps) |")
        print("|---|---|---|---|")
        for long_on_x in (False, True):
            for length in LENGTHS:
                folder = Path(options.work) / f"{'x' if long_on_x else 'vss'}_l{length}"
                keeper.ngspice(folder, deck(corner, length, long_on_x))
                found = delays((folder / "run.log").read_text())
                print(f"| {length} | {'x' if long_on_x else 'VSS'} | {found['rise_delay'] * 1e12:.0f} | "
                      f"{found['fall_delay'] * 1e12:.0f} |")
    except (StudyError, KeyError) as error:
        print(f"dly_order.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
