import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import energy_estimate  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
CENSUS = CASES / "census_4x4_md15_mr5.txt"


def run_folder(tmp_path, figures, corner="tt"):
    post_log = tmp_path / "spec" / "bkfa_energy" / corner / "post.log"
    post_log.parent.mkdir(parents=True)
    shutil.copy(CASES / figures, post_log)
    return tmp_path


def estimate(capsys, *arguments):
    status = energy_estimate.main(["energy_estimate.py", *map(str, arguments)])
    out, err = capsys.readouterr()
    return status, out, err


def figures_of(out):
    pairs = (line.split(" = ") for line in out.splitlines())
    return {name: None if value == "not given" else float(value) for name, value in pairs}


def refused(capsys, words, *arguments):
    status, out, err = estimate(capsys, *arguments)
    assert status == 1
    assert out == ""
    for word in words:
        assert word in err


# HAND-WORKED CASE
# MD=15 MR=5 in 4x4 has six slices at 001 and two at 101, eight adding slices, five SI pulses and two
# CI pulses: logic 6*10 + 2*20 = 100 fJ, lines 8*5 = 40 fJ, bypass 5*3 + 2*7 = 29 fJ. Two adding slices
# see KI = 1, so the carry term is 2*11 = 22 fJ at the next slice's CI input.

def test_hand_worked_pair(tmp_path, capsys):
    status, out, err = estimate(capsys, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"),
                                "--corner", "tt")
    assert status == 0, err
    assert out == ("logic_pJ = 0.100\nlines_pJ = 0.040\nbypass_pJ = 0.029\ncarry_pJ = 0.022\n"
                   "mr_toggles = not given\nmd_rises = not given\ntotal_pJ = 0.191\n")


# The 4x4 census has two adding rows of four slices and four rows in all, so a row and a diagonal both
# span four slices: three MR changes cost 3*4*9 = 108 fJ and two MD rises 2*4*2.5 = 20 fJ.
def test_hand_worked_toggles_and_a_rises(tmp_path, capsys):
    status, out, err = estimate(capsys, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"),
                                "--corner", "tt", "--mr-toggles", "3", "--md-rises", "2")
    assert status == 0, err
    assert out == ("logic_pJ = 0.100\nlines_pJ = 0.040\nbypass_pJ = 0.029\ncarry_pJ = 0.022\n"
                   "toggle_pJ = 0.108\na_rise_pJ = 0.020\ntotal_pJ = 0.319\n")


@pytest.mark.parametrize("option, value, given, missing", [
    ("--mr-toggles", "0.5", {"toggle_pJ": 0.018}, "md_rises"),
    ("--md-rises", "1.5", {"a_rise_pJ": 0.015}, "mr_toggles"),
])
def test_one_count_given(tmp_path, capsys, option, value, given, missing):
    status, out, err = estimate(capsys, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"),
                                "--corner", "tt", option, value)
    assert status == 0, err
    figures = figures_of(out)
    assert figures[missing] is None
    for name, energy in given.items():
        assert figures[name] == pytest.approx(energy)
        assert figures["total_pJ"] == pytest.approx(0.191 + energy)


# a row follows adding_slices / adding_rows and a diagonal the rows of a product, so they differ here
def test_row_and_diagonal_spans():
    census = {**energy_estimate.read_file(CENSUS), "adding_slices": 12, "state_s000": 4, "adding_rows": 2,
              "bypassing_rows": 3}
    energy = energy_estimate.read_file(CASES / "census_energy_figures.txt")
    result = energy_estimate.estimate(census, energy, counts={"mr_toggles": 1, "md_rises": 1})
    assert result["toggle_pJ"] == pytest.approx(6 * 9 / 1000)
    assert result["a_rise_pJ"] == pytest.approx(5 * 2.5 / 1000)


@pytest.mark.parametrize("count, figure", [("mr_toggles", "e_toggle_fJ"), ("md_rises", "e_a_rise_fJ")])
def test_count_without_its_figure(count, figure):
    energy = energy_estimate.read_file(CASES / "census_energy_figures.txt")
    del energy[figure]
    census = energy_estimate.read_file(CENSUS)
    assert energy_estimate.estimate(census, energy)["total_pJ"] == pytest.approx(0.191)
    with pytest.raises(energy_estimate.EstimateError, match=f"{figure} missing from the slice figures"):
        energy_estimate.estimate(census, energy, counts={count: 1})


def test_count_without_its_figure_on_the_command_line(capsys):
    given = [f"--figure=e_add_s{state}_fJ=1" for state in energy_estimate.STATES]
    given += ["--figure=e_lines_fJ=5", "--figure=e_bypass_si_fJ=3", "--figure=e_bypass_ci_fJ=7",
              "--figure=e_next_ci_fJ=11", "--figure=e_a_rise_fJ=2"]
    refused(capsys, ["e_toggle_fJ missing from --figure"], CENSUS, *given, "--mr-toggles", "4")


def test_census_without_rows():
    energy = energy_estimate.read_file(CASES / "census_energy_figures.txt")
    census = energy_estimate.read_file(CENSUS)
    with pytest.raises(energy_estimate.EstimateError, match="counts 0 adding rows"):
        energy_estimate.estimate({**census, "adding_rows": 0}, energy)
    del census["bypassing_rows"]
    with pytest.raises(energy_estimate.EstimateError, match="bypassing_rows missing from the census"):
        energy_estimate.estimate(census, energy)


@pytest.mark.parametrize("option, value, words", [
    ("--mr-toggles", "four", ["--mr-toggles is 'four', not a number"]),
    ("--mr-toggles", "4x", ["--mr-toggles is '4x', not a number"]),
    ("--md-rises", "nan", ["--md-rises is nan, expected a count"]),
    ("--md-rises", "inf", ["--md-rises is inf, expected a count"]),
    ("--md-rises", "-0.001", ["--md-rises is -0.001, expected a count"]),
    ("--mr-toggles", "", ["--mr-toggles is '', not a number"]),
])
def test_garbled_count(tmp_path, capsys, option, value, words):
    refused(capsys, words, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"), "--corner", "tt",
            f"{option}={value}")


@pytest.mark.parametrize("figure", ["e_toggle_fJ", "e_a_rise_fJ"])
def test_negative_select_figure(tmp_path, capsys, figure):
    refused(capsys, [f"{figure} = -0.001 is negative"], CENSUS, "--run",
            run_folder(tmp_path, "census_energy_figures.txt"), "--corner", "tt", "--figure", f"{figure}=-0.001",
            "--mr-toggles", "4", "--md-rises", "2")


def test_zero_counts_are_taken(tmp_path, capsys):
    status, out, _ = estimate(capsys, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"),
                              "--corner", "tt", "--mr-toggles", "0", "--md-rises", "0")
    assert status == 0
    assert figures_of(out)["toggle_pJ"] == 0
    assert figures_of(out)["a_rise_pJ"] == 0


def test_figures_on_the_command_line(capsys):
    given = [f"--figure=e_add_s{state}_fJ={10 if state == '001' else 20 if state == '101' else 1000}"
             for state in energy_estimate.STATES]
    status, out, err = estimate(capsys, CENSUS, *given, "--figure", "e_lines_fJ=5", "--figure",
                                "e_bypass_si_fJ=3", "--figure", "e_bypass_ci_fJ=7", "--figure", "e_next_ci_fJ=11")
    assert status == 0, err
    assert figures_of(out)["total_pJ"] == pytest.approx(0.191)


def test_command_line_overrides_the_run(tmp_path, capsys):
    folder = run_folder(tmp_path, "census_energy_figures.txt", "ss")
    status, out, _ = estimate(capsys, CENSUS, "--run", folder, "--corner", "ss", "--figure", "e_lines_fJ=6")
    assert status == 0
    assert figures_of(out)["lines_pJ"] == pytest.approx(0.048)
    assert figures_of(out)["total_pJ"] == pytest.approx(0.199)


@pytest.mark.parametrize("si, ci, bypass", [(3, 7, 0.029), (7, 3, 0.041)])
def test_si_and_ci_pulses_in_both_orders(si, ci, bypass):
    energy = energy_estimate.read_file(CASES / "census_energy_figures.txt")
    energy.update(e_bypass_si_fJ=si, e_bypass_ci_fJ=ci)
    result = energy_estimate.estimate(energy_estimate.read_file(CENSUS), energy)
    assert result["bypass_pJ"] == pytest.approx(bypass)


def test_states_are_weighted_by_the_census():
    energy = energy_estimate.read_file(CASES / "census_energy_figures.txt")
    census = energy_estimate.read_file(CENSUS)
    energy["e_add_s001_fJ"], energy["e_add_s101_fJ"] = 20, 10
    assert energy_estimate.estimate(census, energy)["logic_pJ"] == pytest.approx(0.140)


def test_averages_over_pairs():
    census = {**energy_estimate.read_file(CENSUS), "pairs": 4}
    result = energy_estimate.estimate(census, energy_estimate.read_file(CASES / "census_energy_figures.txt"))
    assert result["total_pJ"] == pytest.approx(0.191 / 4)


# the carry term follows adding_ki_high and the next slice's CI, not its SI
@pytest.mark.parametrize("high, carry", [(2, 0.022), (3, 0.033)])
def test_carry_term_follows_ki(high, carry):
    census = {**energy_estimate.read_file(CENSUS), "adding_ki_high": high}
    result = energy_estimate.estimate(census, energy_estimate.read_file(CASES / "census_energy_figures.txt"))
    assert result["carry_pJ"] == pytest.approx(carry)


# REFUSALS
def test_missing_figure(tmp_path, capsys):
    refused(capsys, ["e_bypass_ci_fJ missing from", "post.log"], CENSUS, "--run",
            run_folder(tmp_path, "census_energy_missing.txt"), "--corner", "tt")


def test_missing_figure_on_the_command_line(capsys):
    refused(capsys, ["e_add_s000_fJ", "e_bypass_ci_fJ missing from --figure"], CENSUS, "--figure",
            "e_lines_fJ=5")


def test_garbled_figure_line(tmp_path, capsys):
    refused(capsys, ["post.log:11:", "e_lines_fJ = 5 fJ"], CENSUS, "--run",
            run_folder(tmp_path, "census_energy_garbled.txt"), "--corner", "tt")


def test_garbled_census_line(tmp_path, capsys):
    refused(capsys, ["census_garbled.txt:21:", "state_s101: 2"], CASES / "census_garbled.txt", "--run",
            run_folder(tmp_path, "census_energy_figures.txt"), "--corner", "tt")


@pytest.mark.parametrize("given, words", [
    ("e_lines_fJ=nan", ["e_lines_fJ is nan"]),
    ("e_lines_fJ=inf", ["e_lines_fJ is inf"]),
    ("e_lines_fJ=5x", ["e_lines_fJ is '5x', not a number"]),
    ("e_lines_fJ", ["expected 'name = value'"]),
    ("e_lines_fJ=", ["expected 'name = value'"]),
    ("e_lines_fJ=-0.001", ["e_lines_fJ = -0.001 is negative"]),
])
def test_bad_figure_value(tmp_path, capsys, given, words):
    refused(capsys, words, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"), "--corner", "tt",
            "--figure", given)


def test_zero_figure_is_taken(tmp_path, capsys):
    status, out, _ = estimate(capsys, CENSUS, "--run", run_folder(tmp_path, "census_energy_figures.txt"),
                              "--corner", "tt", "--figure", "e_lines_fJ=0")
    assert status == 0
    assert figures_of(out)["lines_pJ"] == 0


def test_repeated_figure():
    with pytest.raises(energy_estimate.EstimateError, match="text:2: pairs is given twice"):
        energy_estimate.read_figures(["pairs = 1", "pairs = 1"], "text")


def test_census_without_pairs():
    census = energy_estimate.read_file(CENSUS)
    energy = energy_estimate.read_file(CASES / "census_energy_figures.txt")
    with pytest.raises(energy_estimate.EstimateError, match="counts 0 pairs"):
        energy_estimate.estimate({**census, "pairs": 0}, energy)
    del census["pairs"]
    with pytest.raises(energy_estimate.EstimateError, match="pairs missing from the census"):
        energy_estimate.estimate(census, energy)


def test_census_states_that_do_not_add_up():
    census = {**energy_estimate.read_file(CENSUS), "state_s000": 1}
    with pytest.raises(energy_estimate.EstimateError, match="add up to 9, not adding_slices = 8"):
        energy_estimate.estimate(census, energy_estimate.read_file(CASES / "census_energy_figures.txt"))


def test_missing_files(tmp_path, capsys):
    figures = ["--run", run_folder(tmp_path, "census_energy_figures.txt"), "--corner", "tt"]
    refused(capsys, ["cannot read", "nokit_census.txt"], CASES / "nokit_census.txt", *figures)
    refused(capsys, ["cannot read", "sf_cold"], CENSUS, "--run", tmp_path, "--corner", "sf_cold")
    refused(capsys, ["cannot read"], CASES, *figures)


def test_run_needs_its_corner(tmp_path, capsys):
    refused(capsys, ["--run and --corner go together"], CENSUS, "--run", tmp_path)
    refused(capsys, ["--run and --corner go together"], CENSUS, "--corner", "tt")


def test_empty_census(capsys):
    refused(capsys, ["pairs", "missing from", "census_empty.txt"], CASES / "census_empty.txt", "--figure",
            "e_lines_fJ=5")
