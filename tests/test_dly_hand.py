import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "study" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


dly_hand = load("dly_hand")
StudyError = dly_hand.StudyError
PS = 1e-12


def delays(rise, fall):
    return {"rise": rise * PS, "fall": fall * PS}


# JUDGING

@pytest.mark.parametrize("measured, passes", [(149.9, True), (150.1, False), (66.7, True), (66.6, False)])
def test_ratio_just_inside_and_past_the_limit(measured, passes):
    failures = dly_hand.judge(100 * PS, delays(measured, 10))
    assert (failures == []) == passes
    if not passes:
        assert "outside a factor of 1.5" in failures[0]


@pytest.mark.parametrize("rise, fall, passes", [(100, 90, True), (90, 100, False), (100, 100, False)])
def test_falling_delay_must_be_the_shorter(rise, fall, passes):
    failures = dly_hand.judge(rise * PS, delays(rise, fall))
    assert (failures == []) == passes
    if not passes:
        assert "not shorter" in failures[0]


def test_both_failures_reported():
    assert len(dly_hand.judge(100 * PS, delays(200, 300))) == 2


@pytest.mark.parametrize("estimated, rise, fall", [(0, 100, 50), (100, -1, 50), (100, 100, 0)])
def test_zero_or_negative_delay_fails(estimated, rise, fall):
    assert dly_hand.judge(estimated * PS, delays(rise, fall)) == ["a delay is zero or negative"]


# ESTIMATE

def test_alpha_fit_recovers_the_law():
    gates = [1.2, 0.9, 0.6]
    alpha, threshold = dly_hand.alpha_fit(gates, [2e-4 * (gate - 0.35) ** 1.4 for gate in gates])
    assert alpha == pytest.approx(1.4, rel=1e-6)
    assert threshold == pytest.approx(0.35, abs=1e-6)


@pytest.mark.parametrize("currents, message", [
    ([3e-5, 3e-5, 1e-5], "do not fall"),
    ([3e-5, 2e-5, 0.0], "do not fall"),
    ([3e-5, 2e-5, 1.9e-5], "no threshold"),
])
def test_alpha_fit_refuses(currents, message):
    with pytest.raises(StudyError, match=message):
        dly_hand.alpha_fit([1.2, 0.9, 0.6], currents)


def test_estimate():
    # 3 fF at 10 uA: 180 ps to VDD/2 and a 360 ps ramp; alpha 2 and V_T = VDD/4 give a quarter of
    # the ramp, 6 fF at 100 uA another 36 ps
    fall, inverter = dly_hand.estimate(1.2, 3e-15, 10e-6, 6e-15, 100e-6, 2.0, 0.3)
    assert fall == pytest.approx(180 * PS)
    assert inverter == pytest.approx(90 * PS + 36 * PS)


# NETLISTS AND KIT

@pytest.fixture
def kit():
    return dly_hand.Kit("tt", CASES / "dly_kit")


def test_kit_parameters(kit):
    assert kit.oxide("n") == pytest.approx(0.01)
    assert kit.overlap("p", 1.0) == pytest.approx(2e-10)
    assert kit.overlap("p", 0.0) == pytest.approx(1e-10)
    assert kit.junction("n", 1e-13, 1.4e-6, 0.4e-6) == pytest.approx(1e-16 + 1e-16 + 0.8e-16, rel=1e-9, abs=0)
    assert dly_hand.Kit("ss", CASES / "dly_kit").oxide("p") == pytest.approx(0.005)


def test_kit_without_the_corner():
    with pytest.raises(StudyError, match="no section mos_ff"):
        dly_hand.Kit("ff", CASES / "dly_kit")


def test_kit_folder_missing(tmp_path):
    with pytest.raises(StudyError, match="cannot read the kit"):
        dly_hand.Kit("tt", tmp_path)


def test_extracted_netlist(kit):
    netlist = dly_hand.Netlist(CASES / "dly_extracted.spice")
    x, ((long_width, long_length), (pull_width, pull_length)) = dly_hand.stage(netlist)
    assert x == "x.1"
    assert (long_width, long_length) == pytest.approx((0.3e-6, 4e-6))
    assert (pull_width, pull_length) == pytest.approx((0.45e-6, 0.13e-6))
    node = dly_hand.node_capacitance(netlist, kit, x, "Y")
    assert node["wires"] == pytest.approx(0.6e-15)
    assert node["gates"] == pytest.approx(1.2e-15)
    assert node["diffusion"] == pytest.approx(0.66e-15)
    output = dly_hand.node_capacitance(netlist, kit, "Y", x)
    assert output == pytest.approx({"wires": 0.7e-15, "gates": 0.0, "diffusion": 0.765e-15})


def test_cdl_takes_the_kit_diffusion(kit):
    netlist = dly_hand.Netlist(ROOT / "netlists" / "elv_dly_l1.cdl")
    device = next(device for device in netlist.devices if device.name == "MNL")
    assert device.diffusion["drain"] == pytest.approx((0.15e-6 * 0.34e-6, 2 * (0.15e-6 + 0.34e-6)))
    assert "XMNL x VDD s VSS sg13_lv_nmos" in netlist.spice()


@pytest.mark.parametrize("case, message", [
    ("dly_no_long.cdl", "no always-on nMOS on x"),
    ("dly_garbled.cdl", "'0.1S5u' is not a number"),
    ("dly_no_ends.cdl", "has no .ends"),
    ("dly_nokit.cdl", "cannot read"),
])
def test_bad_netlist(case, message):
    with pytest.raises(StudyError, match=message):
        dly_hand.stage(dly_hand.Netlist(CASES / case))


def test_netlist_of_another_cell():
    with pytest.raises(StudyError, match="no subcircuit elv_dly_l4"):
        dly_hand.Netlist(ROOT / "netlists" / "elv_dly_l1.cdl", "elv_dly_l4")


# MEASURED DELAYS

def test_run_log():
    assert dly_hand.measures(CASES / "dly_run.txt", ("t_rise", "t_fall")) == {"t_rise": 2.140476e-10,
                                                                              "t_fall": 1.071099e-10}


@pytest.mark.parametrize("case, message", [
    ("dly_run_no_rise.txt", "0 values of t_rise"),
    ("dly_run_garbled.txt", "is not a number"),
    ("dly_run_nokit.txt", "cannot read"),
])
def test_bad_run_log(case, message):
    with pytest.raises(StudyError, match=message):
        dly_hand.measures(CASES / case, ("t_rise", "t_fall"))


def test_liberty_at_the_ramp_and_load():
    library = dly_hand.liberty_tables.Library(CASES / "specify_tt.lib")
    # 20/80 of a 50 ps ramp is 30 ps, halfway between the first two slews at the 5 fF column
    assert dly_hand.from_liberty(library, "elv_dly_l1") == pytest.approx({"rise": 220 * PS, "fall": 120 * PS})


def test_liberty_without_the_cell():
    library = dly_hand.liberty_tables.Library(CASES / "specify_missing_cell.lib")
    with pytest.raises(dly_hand.liberty_tables.LibertyError, match="no cell elv_c2r"):
        dly_hand.from_liberty(library, "elv_c2r", "A", "Q")


# WHOLE RUN

def test_cdl_at_tt(tmp_path, capsys):
    status = dly_hand.main(["dly_hand.py", str(ROOT / "netlists" / "elv_dly_l1.cdl"), "--corner", "tt",
                            "--work", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "tt elv_dly_l1 t_x_ps" in out and out.rstrip().endswith("PASS")


def test_missing_liberty_corner(tmp_path, capsys):
    status = dly_hand.main(["dly_hand.py", str(ROOT / "netlists" / "elv_dly_l1.cdl"), "--corner", "ss",
                            "--lib", str(CASES / "specify_tt.lib"), "--work", str(tmp_path)])
    assert status == 1
    assert "no Liberty of corner ss" in capsys.readouterr().err


# COMPARISON WITH THE KIT'S DELAY CELL

dly_compare = load("dly_compare")
OUR_LIBS = [CASES / "specify_tt.lib", CASES / "specify_ss.lib"]


def our_library(name="specify_tt.lib"):
    return dly_hand.liberty_tables.Library(CASES / name)


def test_figures_of_one_input():
    found = dly_compare.figures(our_library(), "elv_dly_l4", ("A",), "Y")
    # cell_fall is written first in this cell; 30 ps lies halfway between the first two slews
    assert found["rise"] == pytest.approx(670 * PS) and found["fall"] == pytest.approx(130 * PS)
    assert found["energy"] == pytest.approx((6.5 + 3.5) * 1e-15)
    assert found["area"] == pytest.approx(2.8804)


def test_figures_take_the_slower_and_the_larger_input():
    # B rises slower, A falls slower in its second timing group, and B has the larger energy
    found = dly_compare.figures(our_library(), "elv_c2", ("A", "B"), "Q")
    assert found["rise"] == pytest.approx(115 * PS) and found["fall"] == pytest.approx(160 * PS)
    assert found["energy"] == pytest.approx((2.5 + 4.5) * 1e-15)


def test_figures_in_other_units():
    # the ss case is written in ps and fF
    found = dly_compare.figures(our_library("specify_ss.lib"), "elv_dly_l1", ("A",), "Y")
    assert found["rise"] == pytest.approx(1.7 * 220 * PS) and found["energy"] == pytest.approx(1.3 * 7e-15)


def test_figures_without_energy():
    with pytest.raises(StudyError, match="no rise_power and fall_power"):
        dly_compare.figures(our_library("dly_no_power.lib"), "elv_dly_l4", ("A",), "Y")


def test_internal_energy():
    found = {"q_rise": -2e-14, "q_fall": -1e-14, "i_high": -1e-10, "i_low": -1e-10}
    assert dly_compare.internal_energy(found, 1.2, 5e-15) == pytest.approx((3e-14 - 1e-18) * 1.2 - 5e-15 * 1.44)


@pytest.mark.parametrize("ngspice, passes", [(11.99, True), (12.01, False), (8.01, True), (7.99, False), (0.0, False)])
def test_energy_just_inside_and_past_the_limit(ngspice, passes):
    _, failures = dly_compare.judge_energy(10e-15, ngspice * 1e-15)
    assert (failures == []) == passes


def test_comparison_with_the_kit_cell(tmp_path, capsys):
    status = dly_compare.main(["dly_compare.py", *(item for lib in OUR_LIBS for item in ("--lib", str(lib))),
                               "--check", dly_compare.KIT_CELL, "--work", str(tmp_path)])
    out = capsys.readouterr().out
    assert status == 0, out
    assert "| elv_dly_l4 | 2.88 | 670 | 130 | 1139 | 221 | 10.00 | 13.00 |" in out
    assert f"| {dly_compare.KIT_CELL} | 16.33 |" in out
    assert "within 20%" in out


def test_comparison_without_our_ss_library(tmp_path, capsys):
    status = dly_compare.main(["dly_compare.py", "--lib", str(OUR_LIBS[0]), "--work", str(tmp_path)])
    assert status == 1
    assert "no elvimo Liberty of corner ss" in capsys.readouterr().err


def test_comparison_with_a_missing_netlist(tmp_path, capsys):
    status = dly_compare.main(["dly_compare.py", *(item for lib in OUR_LIBS for item in ("--lib", str(lib))),
                               "--netlist", str(CASES / "dly_nokit.spice"), "--work", str(tmp_path)])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err
