import argparse
import math
import re
import sys
from pathlib import Path

STATES = [f"{state:03b}" for state in range(8)]  # SI CI A
SLICE_FIGURES = [f"e_add_s{state}_fJ" for state in STATES] + ["e_lines_fJ", "e_next_ci_fJ", "e_bypass_si_fJ",
                                                               "e_bypass_ci_fJ"]
CENSUS_FIGURES = ["pairs", "adding_slices", "adding_ki_high", "bypass_si_pulses", "bypass_ci_pulses"] + [
    f"state_s{state}" for state in STATES]
SELECT_FIGURES = {"mr_toggles": "e_toggle_fJ", "md_rises": "e_a_rise_fJ"}
LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class EstimateError(Exception):
    pass


# NAME = VALUE FILES
def read_figures(lines, source):
    figures = {}
    for number, line in enumerate(lines, 1):
        line = line.rstrip("\n")
        if not line.strip() or line.startswith("#"):
            continue
        match = LINE.match(line)
        if not match:
            raise EstimateError(f"{source}:{number}: expected 'name = value', got '{line}'")
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise EstimateError(f"{source}:{number}: {name} is '{text}', not a number")
        if not math.isfinite(value):
            raise EstimateError(f"{source}:{number}: {name} is {text}")
        if name in figures:
            raise EstimateError(f"{source}:{number}: {name} is given twice")
        figures[name] = value
    return figures


def read_file(path):
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise EstimateError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    return read_figures(text.splitlines(), path)


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise EstimateError(f"{', '.join(missing)} missing from {source}")


# ESTIMATE
# Every adding slice draws its state's logic energy and one cycle of CE and SE. A bypassed slice draws
# energy only for each SI or CI input at 1, which rises at evaluation and falls at precharge. An adding
# slice with KI at 1 passes it to CO, and the neighbour's KO inverter charges the next row's CI through
# the mux. The bench measures the slice at KI = 0, so that charge is counted here at the next slice's CI
# input.
# Each MR bit that changes toggles M and MB over the slices of its row, and each MD bit that rises charges
# A over the slices of its diagonal, one in every row. Both counts depend on the operand sequence, so they
# are given per product and a term is left out when its count is not.

def estimate(census, energy, census_source="the census", energy_source="the slice figures", counts=None):
    counts = {name: value for name, value in (counts or {}).items() if value is not None}
    require(census, CENSUS_FIGURES + ["adding_rows", "bypassing_rows"], census_source)
    require(energy, SLICE_FIGURES + [SELECT_FIGURES[name] for name in counts], energy_source)
    pairs = census["pairs"]
    if pairs < 1:
        raise EstimateError(f"the census counts {pairs:g} pairs")
    states = sum(census[f"state_s{state}"] for state in STATES)
    if states != census["adding_slices"]:
        raise EstimateError(f"the census states add up to {states:g}, not adding_slices = "
                            f"{census['adding_slices']:g}")
    if census["adding_rows"] < 1:
        raise EstimateError(f"the census counts {census['adding_rows']:g} adding rows")
    for name in SLICE_FIGURES + [SELECT_FIGURES[name] for name in counts]:
        if energy[name] < 0:
            raise EstimateError(f"{name} = {energy[name]:g} is negative")

    logic = sum(census[f"state_s{state}"] * energy[f"e_add_s{state}_fJ"] for state in STATES)
    lines = census["adding_slices"] * energy["e_lines_fJ"]
    bypass = (census["bypass_si_pulses"] * energy["e_bypass_si_fJ"]
              + census["bypass_ci_pulses"] * energy["e_bypass_ci_fJ"])
    carry = census["adding_ki_high"] * energy["e_next_ci_fJ"]
    result = {name: value / pairs / 1000 for name, value in
              (("logic_pJ", logic), ("lines_pJ", lines), ("bypass_pJ", bypass), ("carry_pJ", carry))}

    slices_per_row = census["adding_slices"] / census["adding_rows"]
    rows = (census["adding_rows"] + census["bypassing_rows"]) / pairs
    spans = {"mr_toggles": ("toggle_pJ", slices_per_row), "md_rises": ("a_rise_pJ", rows)}
    for count, (name, slices) in spans.items():
        if count in counts:
            result[name] = counts[count] * slices * energy[SELECT_FIGURES[count]] / 1000
        else:
            result[count] = None
    result["total_pJ"] = sum(value for value in result.values() if value is not None)
    return result


# COMMAND LINE
def given_figure(text):
    name, _, value = text.partition("=")
    return read_figures([f"{name.strip()} = {value.strip()}"], f"--figure {text}")


def given_count(text, option):
    try:
        value = float(text)
    except ValueError:
        raise EstimateError(f"{option} is '{text}', not a number")
    if not math.isfinite(value) or value < 0:
        raise EstimateError(f"{option} is {text}, expected a count of 0 or more")
    return value


def main(argv):
    parser = argparse.ArgumentParser(prog="energy_estimate.py")
    parser.add_argument("census", help="the output of elv_model census 8")
    parser.add_argument("--run", help="a signoff run folder of the bkfa_energy bench")
    parser.add_argument("--corner", help="the corner of that run whose figures are read")
    parser.add_argument("--figure", action="append", default=[], metavar="NAME=VALUE",
                        help="a slice figure in fJ, taken over the run's")
    parser.add_argument("--mr-toggles", metavar="N",
                        help="MR bits that change per product, each toggling M and MB of its row. For "
                             "independent uniformly random operands in sequence a bit changes with "
                             "probability 1/2, 4 per product in the 8x8. Without it the term is left out")
    parser.add_argument("--md-rises", metavar="N",
                        help="MD bits that rise per product, each charging A on its diagonal. For "
                             "independent uniformly random operands in sequence a bit rises with "
                             "probability 1/4, 2 per product in the 8x8. Without it the term is left out")
    options = parser.parse_args(argv[1:])
    try:
        census = read_file(options.census)
        energy, sources = {}, []
        if options.run or options.corner:
            if not (options.run and options.corner):
                raise EstimateError("--run and --corner go together")
            post_log = Path(options.run) / "spec" / "bkfa_energy" / options.corner / "post.log"
            energy = read_file(post_log)
            sources.append(str(post_log))
        for text in options.figure:
            energy.update(given_figure(text))
        if options.figure:
            sources.append("--figure")
        counts = {name: given_count(text, option) for name, text, option in (
            ("mr_toggles", options.mr_toggles, "--mr-toggles"), ("md_rises", options.md_rises, "--md-rises"))
            if text is not None}
        result = estimate(census, energy, options.census, " and ".join(sources) or "the command line", counts)
    except EstimateError as error:
        print(f"energy_estimate.py: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = not given" if value is None else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
