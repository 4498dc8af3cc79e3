"""Runs the elv_pipe2 testbench in Icarus on the RTL or the routed netlist.

    python3 glue/sim.py rtl       every power-up state, then the cases that must fail
    python3 glue/sim.py routed    every power-up state on 6_final.v, with no delays and then with SDF at tt and ss
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
GLUE = ROOT / "glue"
RESULTS = ROOT / "build" / "glue" / "results" / "ihp-sg13g2" / "elv_pipe2" / "base"
WORK = ROOT / "build" / "glue" / "sim"
CELLS = ["elv_dly_l1", "elv_dly_l4", "elv_c2", "elv_c2r"]
KIT_LIBERTY = {"tt": "sg13g2_stdcell_typ_1p20V_25C.lib", "ss": "sg13g2_stdcell_slow_1p08V_125C.lib"}
OUR_LIBERTY = {"tt": "elvimo_tt_1p20V_25C.lib", "ss": "elvimo_ss_1p08V_125C.lib"}

SEED = 7
TOKENS = 20
POWER_UP_STATES = range(8)  # ctl1 (bit 0), ctl2 (bit 1) and the stage 2 join (bit 2)

# Each of these breaks the protocol, the checker or the bundling, and the testbench must exit non-zero
# with the message. Without specify delays the matched delays are gone and data races its request.
NO_DELAYS = "no_delays"
MUST_FAIL = {
    NO_DELAYS: ([], "while ROUT was high|, expected"),
    "no_reset": (["+power=2", "+noreset"], "after reset AIN is 0 and ROUT is 1"),
    "early_ack": (["+early_ack"], "token"),
    "wrong_seed": ([f"+check_seed={SEED + 1}"], ", expected"),
}


class SimError(Exception):
    pass


def kit_verilog():
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise SimError("PDK_ROOT is not set")
    folder = Path(kit) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    return [folder / "sg13g2_udp.v", folder / "sg13g2_stdcell.v"]


def cell_verilog(cells):
    files = [Path(cells) / f"{cell}.v" for cell in CELLS]
    missing = [str(path) for path in files if not path.is_file()]
    if missing:
        raise SimError(f"no cell model {', '.join(missing)}")
    return files


def compile_bench(netlist, cells, name, sdf=None, delays=True):
    """Compiles the testbench with one netlist and returns the vvp file."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise SimError(f"no netlist {netlist}")
    WORK.mkdir(parents=True, exist_ok=True)
    output = WORK / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(output)] + (["-gspecify"] if delays else [])
    if sdf:
        command += ["-ginterconnect", f'-DSDF="{sdf}"']
    command += [str(GLUE / "tb_elv_pipe2.sv"), str(netlist)]
    command += [str(path) for path in cell_verilog(cells) + kit_verilog()]
    result = subprocess.run(command, capture_output=True, text=True)
    (WORK / f"{name}.compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SimError(f"iverilog failed on {netlist}, see {WORK / name}.compile.log")
    return output


def run(vvp, plusargs):
    """Runs one case and returns the exit code and the testbench's own lines."""
    result = subprocess.run(["vvp", "-n", str(vvp), *plusargs], capture_output=True, text=True)
    lines = [line for line in (result.stdout + result.stderr).splitlines() if not line.startswith("SDF WARNING")]
    return result.returncode, lines


def write_sdf(corner, results, liberty, name):
    """Writes SDF of the routed netlist with its SPEF at one corner, with each typical delay set to the max."""
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
    libraries = [kit / KIT_LIBERTY[corner], Path(liberty) / OUR_LIBERTY[corner]]
    for path in libraries + [Path(results) / "6_final.v", Path(results) / "6_final.spef"]:
        if not path.is_file():
            raise SimError(f"no {path}")
    WORK.mkdir(parents=True, exist_ok=True)
    raw = WORK / f"{name}.raw.sdf"
    script = "".join(f"read_liberty {path}\n" for path in libraries)
    script += (f"read_verilog {results}/6_final.v\nlink_design elv_pipe2\nread_spef {results}/6_final.spef\n"
               f"read_sdc {GLUE}/elv_pipe2.sdc\n"
               f"write_sdf -no_timestamp -no_version -divider . {raw}\n")
    (WORK / f"{name}.sdf.tcl").write_text(script)
    result = subprocess.run(["sta", "-no_init", "-exit", str(WORK / f"{name}.sdf.tcl")], capture_output=True, text=True)
    (WORK / f"{name}.sdf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not raw.is_file():
        raise SimError(f"sta could not write SDF, see {WORK / name}.sdf.log")
    # OpenSTA writes min::max and leaves the typical value empty, which Icarus picks
    text = re.sub(r"(-?[0-9.]+)::(-?[0-9.]+)", r"\2:\2:\2", raw.read_text())
    sdf = WORK / f"{name}.sdf"
    sdf.write_text(text)
    return sdf


def power_up_runs(vvp, label, extra=()):
    failures = 0
    for state in POWER_UP_STATES:
        code, lines = run(vvp, [f"+power={state}", f"+seed={SEED}", f"+tokens={TOKENS}", *extra])
        summary = next((line for line in lines if line.startswith("power-up")), "no summary")
        print(f"{label}: {summary}")
        if code != 0:
            failures += 1
            print("\n".join(line for line in lines if line.startswith("ERROR"))[:2000])
    return failures


def must_fail_runs(vvp, undelayed):
    failures = 0
    for case, (plusargs, message) in MUST_FAIL.items():
        code, lines = run(undelayed if case == NO_DELAYS else vvp, plusargs)
        caught = code != 0 and any(line.startswith("ERROR") and re.search(message, line) for line in lines)
        print(f"must fail, {case}: {'failed as it must' if caught else 'NOT CAUGHT'}")
        failures += not caught
    return failures


def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("netlist", choices=["rtl", "routed"])
    parser.add_argument("--cells", default=str(ROOT / "verilog"), help="folder of the row cells' Verilog")
    parser.add_argument("--results", default=os.environ.get("RESULTS", str(RESULTS)), help="ORFS results folder")
    parser.add_argument("--liberty", default=os.environ.get("ELV_LIBS", str(ROOT / "lib")),
                        help="folder of our Liberty, for the SDF")
    arguments = parser.parse_args()
    try:
        if arguments.netlist == "rtl":
            vvp = compile_bench(GLUE / "elv_pipe2.v", arguments.cells, "rtl")
            undelayed = compile_bench(GLUE / "elv_pipe2.v", arguments.cells, "rtl_undelayed", delays=False)
            failures = power_up_runs(vvp, "rtl") + must_fail_runs(vvp, undelayed)
        else:
            netlist = Path(arguments.results) / "6_final.v"
            vvp = compile_bench(netlist, arguments.cells, "routed")
            failures = power_up_runs(vvp, "routed")
            for corner in ("tt", "ss"):
                sdf = write_sdf(corner, arguments.results, arguments.liberty, f"routed_{corner}")
                vvp = compile_bench(netlist, arguments.cells, f"routed_{corner}", sdf=sdf)
                failures += power_up_runs(vvp, f"routed, SDF at {corner}", ["+strict"])
    except SimError as error:
        print(f"sim: {error}", file=sys.stderr)
        return 2
    print(f"{arguments.netlist}: {'PASS' if failures == 0 else f'FAIL, {failures} cases'}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
