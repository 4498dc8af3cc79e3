import argparse
import concurrent.futures
import os
import sys
from pathlib import Path

from . import library
from .cells import CELLS, CharError
from .characterise import characterise
from .corners import LIMITS, corners

BUDGET_SECONDS = 120  # processor time of one cell and corner


def arguments(argv):
    parser = argparse.ArgumentParser(prog="python3 -m char", description="Liberty of the elvimo cells from ngspice runs")
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice, as signoff extract writes them")
    parser.add_argument("--out", default="build/lib", help="folder for the Liberty files")
    parser.add_argument("--corner", action="append", help="a corner of the limits file (default: every one)")
    parser.add_argument("--cell", action="append", help="a cell (default: every one)")
    parser.add_argument("--work", default="build/char", help="run folders, CORNER/CELL under it")
    parser.add_argument("--lef", default="lef/{cell}.lef", help="LEF that gives each cell's area")
    parser.add_argument("--limits", default=str(LIMITS))
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(sys.argv[1:] if argv is None else argv)
    try:
        known = corners(options.limits)
        chosen = options.corner or list(known)
        if unknown := [name for name in chosen + (options.cell or []) if name not in known and name not in CELLS]:
            raise CharError(f"no corner or cell {unknown[0]}")
        names = [name for name in CELLS if not options.cell or name in options.cell]
        areas = {name: library.area(options.lef.format(cell=name), name) for name in names}
        netlists = {name: Path(options.netlists) / f"{name}.spice" for name in names}
        if missing := [str(path) for path in netlists.values() if not path.is_file()]:
            raise CharError(f"no netlist {missing[0]}")
    except CharError as error:
        print(f"char: {error}", file=sys.stderr)
        return 1

    # RUNS
    jobs = [(known[corner], name) for corner in chosen for name in names]
    done, failed = {}, []
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, options.jobs)) as pool:
        futures = {pool.submit(characterise, CELLS[name], corner, netlists[name], Path(options.work) / corner.name / name): (corner, name)
                   for corner, name in jobs}
        for future in concurrent.futures.as_completed(futures):
            corner, name = futures[future]
            try:
                result = future.result()
            except CharError as error:
                failed.append(f"{name} at {corner.name}: {error}")
                print(f"char: {name} {corner.name} failed", flush=True)
                continue
            done[corner.name, name] = result
            over = "  over the budget" * (result.seconds > BUDGET_SECONDS)
            print(f"char: {name} {corner.name} {result.runs} runs {result.seconds:.1f} s{over}", flush=True)
    if failed:
        for text in failed:
            print(f"char: {text}", file=sys.stderr)
        print(f"char: {len(failed)} of {len(jobs)} cell and corner runs failed; no Liberty written", file=sys.stderr)
        return 1

    # LIBERTY
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    for corner in chosen:
        path = out / f"{known[corner].library}.lib"
        library.write(path, known[corner], [done[corner, name] for name in names], areas, options.netlists)
        print(f"char: wrote {path}")
    return 0
