import sys
from pathlib import Path

import pytest

# test_bkfa_energy puts benches/ on the path and draws the ideal bench run
import test_bkfa_energy as bench

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import line_energy  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
NETLIST = CASES / "bkfa_energy_lines.spice"
FF = 1e-15
UM2 = 1e-12


def gate(model, width):
    return width * 0.13 * UM2 * line_energy.OXIDE[model]


# NETLIST

def test_oxide_capacitance_of_the_kit():
    assert line_energy.OXIDE["sg13_lv_nmos"] == pytest.approx(15.41e-3, rel=1e-3)
    assert line_energy.OXIDE["sg13_lv_pmos"] == pytest.approx(17.53e-3, rel=1e-3)


def test_capacitance_per_line():
    lines = line_energy.line_capacitance(NETLIST)
    assert lines["CE"].wiring == pytest.approx(3.7 * FF)
    assert lines["SE"].wiring == pytest.approx(3.0 * FF)
    assert lines["CE"].gates == pytest.approx(gate("sg13_lv_pmos", 0.3) + gate("sg13_lv_nmos", 0.3))
    assert lines["SE"].gates == pytest.approx(gate("sg13_lv_pmos", 0.3) + gate("sg13_lv_nmos", 0.6))
    assert (lines["CE"].devices, lines["SE"].devices) == (2, 2)


# the CE and SE pair draws their coupling twice in the row timer's order, all of it through SE
def test_coupling_counts_on_both_lines():
    lines = line_energy.line_capacitance(NETLIST)
    total = sum(line.wiring for line in lines.values())
    assert total == pytest.approx((3.6 + 2 * 0.1 + 2.5 + 0.4) * FF)
    assert lines["CE"].mutual == lines["SE"].mutual == pytest.approx(0.1 * FF)
    assert line_energy.line_share(lines, "CE") == pytest.approx(3.6 * FF + lines["CE"].gates)
    assert line_energy.line_share(lines, "SE") == pytest.approx((2.5 + 0.4 + 0.2) * FF + lines["SE"].gates)


@pytest.mark.parametrize("case, message", [
    ("bkfa_energy_lines_no_se.spice", "no extracted capacitance on SE"),
    ("bkfa_energy_lines_no_se_gate.spice", "no device gated by SE"),
    ("bkfa_energy_lines_unparsed.spice", "line 11: cannot parse 'R0 A SI 12.5'"),
    ("bkfa_energy_lines_garbled.spice", "line 8: cannot read the number '3.6e-1x'"),
    ("bkfa_energy_lines_empty.spice", "holds no subcircuit elv_bkfa"),
    ("bkfa_energy_none.spice", "cannot read"),
])
def test_broken_netlist(case, message):
    with pytest.raises(line_energy.StudyError, match=message.replace("(", r"\(")):
        line_energy.line_capacitance(CASES / case)


def test_value_suffixes():
    assert line_energy.value("0.4f", "test") == pytest.approx(0.4e-15)
    assert line_energy.value("0.13u", "test") == pytest.approx(0.13e-6)
    assert line_energy.value("1.0393e-16", "test") == pytest.approx(1.0393e-16)
    for text in ("nan", "inf", "1.2.3", "", "3fF"):
        with pytest.raises(line_energy.StudyError, match="cannot read the number"):
            line_energy.value(text, "test")


# AGREEMENT WITHIN 30%

@pytest.mark.parametrize("ratio, ok", [(1.29, True), (1.31, False), (0.71, True), (0.69, False)])
def test_agreement_limits(ratio, ok):
    lines = line_energy.line_capacitance(NETLIST)
    capacitance = sum(line.wiring + line.gates for line in lines.values())
    measured = ratio * capacitance * bench.VDD ** 2
    if ok:
        assert line_energy.compare(lines, measured, bench.VDD)[2] == pytest.approx(ratio)
    else:
        with pytest.raises(line_energy.StudyError, match="outside 30%"):
            line_energy.compare(lines, measured, bench.VDD)


# WHOLE STUDY ON THE IDEAL RUN

def ideal_run(folder, ratio):
    """The ideal bench run with its line charges set to ratio times C x VDD of the test netlist."""
    lines = line_energy.line_capacitance(NETLIST)
    charge = ratio * sum(line.wiring + line.gates for line in lines.values()) * bench.VDD
    charges = bench.Charges()
    charges.returned = 0.0
    charges.ce = {key: charge / 2 for key in charges.ce}
    charges.se = {key: charge / 2 for key in charges.se}
    bench.write(folder, bench.ideal(charges))


def test_study_agrees(tmp_path, capsys):
    ideal_run(tmp_path, 1.1)
    assert line_energy.main(["line_energy.py", str(NETLIST), str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.splitlines()[-1] == "measured_over_hand = 1.100"
    assert "CE wiring_fF = 3.700" in out
    assert "SE wiring_fF = 3.000" in out


def test_study_disagrees(tmp_path, capsys):
    ideal_run(tmp_path, 2.0)
    assert line_energy.main(["line_energy.py", str(NETLIST), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "2.00 times" in captured.err
    assert captured.out == ""


def test_study_refuses_another_corner(tmp_path, capsys):
    rows = [[row[0]] + [value * 0.9 for value in row[1:]] for row in bench.ideal()]
    bench.write(tmp_path, rows)
    assert line_energy.main(["line_energy.py", str(NETLIST), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "the run is at 1.08 V" in captured.err
    assert captured.out == ""


def test_study_refuses_missing_run(tmp_path, capsys):
    assert line_energy.main(["line_energy.py", str(NETLIST), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err
    assert captured.out == ""


def test_study_refuses_broken_netlist(tmp_path, capsys):
    ideal_run(tmp_path, 1.0)
    netlist = CASES / "bkfa_energy_lines_empty.spice"
    assert line_energy.main(["line_energy.py", str(netlist), str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "holds no subcircuit" in captured.err
    assert captured.out == ""
