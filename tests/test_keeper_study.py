import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("keeper", ROOT / "study" / "keeper.py")
keeper = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(keeper)

VOLTAGES = [0.01 * step for step in range(121)]
INVERTER = [1.2 if volts < 0.6 else 0.0 for volts in VOLTAGES]  # trips between 0.59 and 0.60 V


def hold(keeper_amps):
    return VOLTAGES, ([keeper_amps] * len(VOLTAGES), INVERTER)


def pull(amps):
    return VOLTAGES, ([-amps] * len(VOLTAGES), INVERTER)


# JUDGING

def test_ratio_at_trip():
    result = keeper.judge("case", hold(10e-6), [({"SI": 1}, pull(25e-6))])
    assert result["trip"] == pytest.approx(0.595, abs=0.006)
    assert result["ratio"] == pytest.approx(2.5)


@pytest.mark.parametrize("first, second", [(20e-6, 30e-6), (30e-6, 20e-6)])
def test_weakest_pull_down(first, second):
    result = keeper.judge("case", hold(10e-6), [({"SI": 1}, pull(first)), ({"CI": 1}, pull(second))])
    assert result["stack"] == pytest.approx(20e-6)
    assert result["inputs"] == ({"SI": 1} if first < second else {"CI": 1})


def test_keeper_current_read_at_trip():
    # the keeper current falls with the node voltage, so a wrong trip shows in the ratio
    currents = [20e-6 * (1.2 - volts) for volts in VOLTAGES]
    result = keeper.judge("case", (VOLTAGES, (currents, INVERTER)), [({"A": 1}, pull(12e-6))])
    assert result["keeper"] == pytest.approx(20e-6 * (1.2 - result["trip"]), rel=1e-3)


@pytest.mark.parametrize("keeper_amps, pull_amps", [(-1e-6, 20e-6), (10e-6, -1e-6), (0.0, 20e-6)])
def test_wrong_sign_refused(keeper_amps, pull_amps):
    with pytest.raises(keeper.StudyError, match="wrong sign"):
        keeper.judge("case", hold(keeper_amps), [({"SI": 1}, pull(pull_amps))])


def test_no_pull_down_refused():
    with pytest.raises(keeper.StudyError, match="no pull-down"):
        keeper.judge("case", hold(10e-6), [])


def test_inverter_that_never_trips_refused():
    flat = (VOLTAGES, ([10e-6] * len(VOLTAGES), [1.3] * len(VOLTAGES)))
    with pytest.raises(keeper.StudyError, match="never crosses"):
        keeper.judge("case", flat, [({"SI": 1}, pull(20e-6))])


@pytest.mark.parametrize("volts", [-0.001, 1.201])
def test_interpolation_just_outside_sweep(volts):
    with pytest.raises(keeper.StudyError, match="outside"):
        keeper.interpolate(VOLTAGES, VOLTAGES, volts)


# SWEEP FILES

def test_sweep_file(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text(" 0.0 1e-6 0.0 1.2\n 0.1 2e-6 0.1 1.1\n")
    assert keeper.read_table(path, 2) == ([0.0, 0.1], [[1e-6, 2e-6], [1.2, 1.1]])


@pytest.mark.parametrize("text, message", [
    ("0.0 1e-6 0.0\n0.1 2e-6 0.1 1.1\n", "fields"),
    ("0.0 1e-6 0.0 x\n0.1 2e-6 0.1 1.1\n", "not numeric"),
    ("0.0 nan 0.0 1.2\n0.1 2e-6 0.1 1.1\n", "not finite"),
    ("0.0 inf 0.0 1.2\n0.1 2e-6 0.1 1.1\n", "not finite"),
    ("0.0 1e-6 0.0 1.2\n", "no sweep"),
    ("", "no sweep"),
])
def test_broken_sweep_refused(tmp_path, text, message):
    path = tmp_path / "sweep.dat"
    path.write_text(text)
    with pytest.raises(keeper.StudyError, match=message):
        keeper.read_table(path, 2)


def test_missing_sweep_refused(tmp_path):
    with pytest.raises(keeper.StudyError, match="cannot read"):
        keeper.read_table(tmp_path / "sweep.dat", 2)


@pytest.mark.parametrize("text", ["1 2 3\n", "0 x\n", "0 nan\n", ""])
def test_broken_point_refused(tmp_path, text):
    path = tmp_path / "op.dat"
    path.write_text(text)
    with pytest.raises(keeper.StudyError):
        keeper.read_point(path)


# NETLISTS

def test_opened_slice():
    ports, subcircuit = keeper.opened_slice(CASES / "keeper_slice.spice", "xs")
    assert ports[0] == "SI" and "xs" not in ports
    assert subcircuit.splitlines()[0].endswith(" xs keeper_gate")
    assert subcircuit.count(" keeper_gate ") == 2
    assert keeper.keeper_length(CASES / "keeper_slice.spice", "xs") == pytest.approx(0.65)
    assert keeper.keeper_length(CASES / "keeper_slice.spice", "xc") == pytest.approx(0.26)


def test_slice_with_one_keeper_refused(tmp_path):
    text = (CASES / "keeper_slice.spice").read_text().replace("X1 VDD sum ks", "X1 VDD SE ks")
    (tmp_path / "slice.spice").write_text(text)
    with pytest.raises(keeper.StudyError, match="found 1"):
        keeper.opened_slice(tmp_path / "slice.spice", "xs")


def test_slice_without_end_refused(tmp_path):
    text = "\n".join(line for line in (CASES / "keeper_slice.spice").read_text().splitlines() if line != ".ends")
    (tmp_path / "slice.spice").write_text(text)
    with pytest.raises(keeper.StudyError, match="no complete"):
        keeper.opened_slice(tmp_path / "slice.spice", "xs")


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(keeper.StudyError, match="cannot read"):
        keeper.opened_slice(tmp_path / "none.spice", "xc")


def test_unknown_corner_refused(capsys):
    assert keeper.main(["keeper.py", str(CASES / "keeper_slice.spice"), "--corner", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err


def test_discharging_states():
    sums = [(state["SI"], state["CI"], state["A"]) for state in keeper.NODES["xs"]["pulls"]]
    carries = [(state["SI"], state["CI"], state["A"]) for state in keeper.NODES["xc"]["pulls"]]
    assert sorted(sums) == [(0, 0, 1), (0, 1, 0), (1, 0, 0), (1, 1, 1)]
    assert sorted(carries) == [(0, 1, 1), (1, 0, 1), (1, 1, 0)]
    assert all(state["SE"] == 0 and state["CE"] == 1 for state in keeper.NODES["xc"]["pulls"])


@pytest.mark.parametrize("line, refused", [
    ("Warning: Model issue on line 4037 : Unknown model type psp103va - ignored", True),
    ("doAnalyses: TRAN:  Timestep too small", True),
    ("Error on line 9 or its substitute:", True),
    ("Note: No compatibility mode selected!", False),
])
def test_ngspice_log_errors(line, refused):
    assert bool(keeper.NGSPICE_ERRORS.search(f"Circuit: fight\n{line}\n")) == refused
