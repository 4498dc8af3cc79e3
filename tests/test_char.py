import dataclasses
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest
from liberty.parser import parse_liberty

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from char import cells, characterise, cli, deck, library, measure  # noqa: E402
from char.cells import CELLS, CharError  # noqa: E402
from char.corners import Corner, corners  # noqa: E402

CASES = ROOT / "tests" / "cases"
TT = Corner("tt", "tt", 1.2, 25.0)

# Saved ngspice outputs were made with these small tables by `python3 tests/test_char.py --regenerate`, after
# `signoff extract signoff/elvimo.toml elv_dly_l1 elv_c2`.
SMALL = {
    "elv_dly_l1": dataclasses.replace(CELLS["elv_dly_l1"], slews=(0.05,), loads=(0.002, 0.01)),
    "elv_c2": dataclasses.replace(CELLS["elv_c2"], slews=(0.05,), loads=(0.002,)),
}


def saved(name):
    return CASES / f"char_{name}"


# The saved ngspice log is kept as char_log.txt, because the repository ignores *.log.
SAVED_LOG = "char_log.txt"


def restore_log(folder):
    (folder / SAVED_LOG).rename(folder / "char.log")


def copy_saved(name, tmp_path):
    folder = tmp_path / name
    shutil.copytree(saved(name), folder)
    restore_log(folder)
    return folder


def collect(name, folder):
    cell = SMALL[name]
    return characterise.collect(cell, TT, folder, deck.plan(cell, TT))


# BEHAVIOUR AND CASES

@pytest.mark.parametrize("name", ["elv_c2", "elv_c2r"])
def test_statetable_matches_behaviour(name):
    cell = CELLS[name]
    for vector in np.ndindex(*(2,) * len(cell.inputs)):
        levels = dict(zip(cell.inputs, vector))
        for stored in (0, 1):
            assert cells.statetable_next(cell, levels, {"IQ": stored}) == {"IQ": cell.next_state(levels, stored)}, (levels, stored)


def test_slice_statetables_match_behaviour():
    cell = CELLS["elv_bkfa"]
    for state in cells.explore(cell):
        for _, vector in cells.moves(cell, state.vector):
            levels = dict(zip(cell.inputs, vector))
            nodes = cells.statetable_next(cell, levels, dict(zip(("IKO", "ISO"), state.stored)))
            assert (nodes["IKO"], nodes["ISO"]) == cell.next_state(levels, state.stored), (levels, state.stored)


def test_reset_fall_has_three_side_states():
    cell = CELLS["elv_c2r"]
    found = cells.cases(cell)
    reset = [index for index, arc in enumerate(cell.arcs) if arc.related == "RN"][0]
    befores = {cells.when(cell, case.before.vector) for case in found[reset, 0]}
    assert befores == {"A&B&RN", "!A&B&RN", "A&!B&RN"}
    assert len(found[reset, 1]) == 1
    assert cells.sense(cell, reset, found) == "positive_unate"


def test_every_output_edge_needs_an_arc():
    cell = dataclasses.replace(CELLS["elv_c2r"], arcs=CELLS["elv_c2r"].arcs[:2])
    with pytest.raises(CharError, match="no arc covers RN"):
        cells.cases(cell)


def test_slice_edges_are_covered():
    cell = CELLS["elv_bkfa"]
    found = cells.cases(cell)
    covered = {(cell.arcs[arc].name, edge) for arc, edge in found}
    assert ("CE-KO", 1) in covered and ("SI-SO@!M&MB", 0) in covered and ("KI-CO@M&!MB", 1) in covered
    assert all(case.before.vector[6] != case.before.vector[7] for every in found.values() for case in every)


def test_select_pair_shares_runs():
    cell = CELLS["elv_bkfa"]
    found = cells.cases(cell)
    names = {cell.arcs[arc].name: arc for arc, _ in found}
    twins = cells.twins(found)
    assert twins[names["MB-SO"], 1] == (names["M-SO"], 1) and twins[names["MB-CO"], 0] == (names["M-CO"], 0)
    senses = {name: cells.sense(cell, arc, found) for name, arc in names.items()}
    assert senses["M-SO"] == "negative_unate" and senses["MB-SO"] == "positive_unate"
    assert not {run.arc for run in deck.plan(cell, TT)} & {names["MB-SO"], names["MB-CO"]}


def test_conditions():
    assert cells.holds("!M&MB", {"M": 0, "MB": 1})
    assert not cells.holds("(A|B)&!C", {"A": 0, "B": 0, "C": 0})
    with pytest.raises(CharError, match="names Z"):
        cells.holds("A&Z", {"A": 1})


# PLAN LIMITS

def test_slew_index_must_rise():
    cell = dataclasses.replace(CELLS["elv_dly_l1"], slews=(0.05, 0.05))
    with pytest.raises(CharError, match="slew index"):
        deck.plan(cell, TT)


def test_load_index_must_be_positive():
    cell = dataclasses.replace(CELLS["elv_dly_l1"], loads=(0.0, 0.01))
    with pytest.raises(CharError, match="load index"):
        deck.plan(cell, TT)


def test_slowest_slew_must_fit_between_edges():
    # the measured ramp of the C-element starts half a ramp before it crosses, after one pre_step
    fits = 2 * deck.SLEW_SHARE * CELLS["elv_c2"].pre_step_ns * 0.999
    deck.plan(dataclasses.replace(CELLS["elv_c2"], slews=(fits,), loads=(0.002,)), TT)
    quick = dataclasses.replace(CELLS["elv_c2"], pre_step_ns=deck.QUICK_NS / deck.SLEW_SHARE / 2 * 0.999)
    with pytest.raises(CharError, match="overlap"):
        deck.plan(dataclasses.replace(quick, slews=(0.05,), loads=(0.002,)), TT)


def test_run_count_limit(monkeypatch):
    cell = dataclasses.replace(CELLS["elv_dly_l1"], slews=(0.05,), loads=(0.002, 0.01))
    monkeypatch.setattr(deck, "MOST_RUNS", 4)
    assert len(deck.plan(cell, TT)) == 4
    monkeypatch.setattr(deck, "MOST_RUNS", 3)
    with pytest.raises(CharError, match="4 runs planned"):
        deck.plan(cell, TT)


# SAVED OUTPUTS

def test_saved_delay_cell(tmp_path):
    done = collect("elv_dly_l1", copy_saved("elv_dly_l1", tmp_path))
    arc, = done.arcs
    assert arc.sense == "positive_unate"
    assert arc.delay[1].shape == (1, 2)
    assert (arc.delay[1] > arc.delay[0]).all()  # the rising edge is the starved one
    assert (np.diff(arc.delay[1]) > 0).all() and (np.diff(arc.slew[0]) > 0).all()
    assert 50e-12 < arc.delay[1][0, 0] < 500e-12
    assert 0.2e-15 < done.capacitance["A"] < 5e-15
    assert [condition for condition, _ in done.leakage] == ["!A", "A"]


def test_saved_c_element(tmp_path):
    done = collect("elv_c2", copy_saved("elv_c2", tmp_path))
    assert {(arc.timing.related, arc.sense) for arc in done.arcs} == {("A", "positive_unate"), ("B", "positive_unate")}
    conditions = [condition for condition, _ in done.leakage]
    assert len(conditions) == 6 and "!A&B&Q" in conditions and "!A&B&!Q" in conditions


def test_missing_output(tmp_path):
    folder = copy_saved("elv_dly_l1", tmp_path)
    (folder / "run2.txt").unlink()
    with pytest.raises(CharError, match="no ngspice output .*run2.txt"):
        collect("elv_dly_l1", folder)


def test_garbled_output(tmp_path):
    folder = copy_saved("elv_dly_l1", tmp_path)
    shutil.copy(CASES / "char_garbled.txt", folder / "run1.txt")
    with pytest.raises(CharError, match="run1.txt line 3 is not numeric"):
        collect("elv_dly_l1", folder)


def test_cut_short_output(tmp_path):
    folder = copy_saved("elv_dly_l1", tmp_path)
    lines = (folder / "run3.txt").read_text().splitlines()
    (folder / "run3.txt").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(CharError, match="ngspice stopped at"):
        collect("elv_dly_l1", folder)


def test_ngspice_error_in_log(tmp_path):
    folder = copy_saved("elv_dly_l1", tmp_path)
    with open(folder / "char.log", "a") as log:
        log.write("Error: timestep too small; time = 1e-9\n")
    with pytest.raises(CharError, match="ngspice failed"):
        collect("elv_dly_l1", folder)


def test_missing_leakage_print(tmp_path):
    folder = copy_saved("elv_dly_l1", tmp_path)
    log = folder / "char.log"
    log.write_text("\n".join(line for line in log.read_text().splitlines() if "x1.vvdd" not in line))
    with pytest.raises(CharError, match=r"printed no i\(v.x1.vvdd\)"):
        collect("elv_dly_l1", folder)


def test_leakage_state_lost(tmp_path):
    folder = copy_saved("elv_c2", tmp_path)
    log = folder / "char.log"
    log.write_text(log.read_text().replace("v(x4.q) = ", "v(x4.q) = 0.6 *"))
    with pytest.raises(CharError, match="state 4 did not hold Q"):
        collect("elv_c2", folder)


# MEASURES

def wave_rows(run, output):
    """A simple output edge in the columns of wrdata for elv_dly_l1: time, v(y), i(vvdd), i(va)."""
    time = np.linspace(run.start, run.stop, 200)
    return np.column_stack([time, output(time), np.full_like(time, -1e-11), np.zeros_like(time)])


def run_of(edge):
    return [run for run in deck.plan(SMALL["elv_dly_l1"], TT) if run.edge == edge][0]


def write(tmp_path, rows):
    path = tmp_path / "wave.txt"
    np.savetxt(path, rows)
    return path


def ramp_to(run, level, edge):
    def output(time):
        share = np.clip((time - run.edge_at) / 100e-12, 0, 1)
        return 1.2 * (share * level if edge else 1 - share * (1 - level))
    return output


def test_never_crosses(tmp_path):
    run = run_of(1)
    path = write(tmp_path, wave_rows(run, ramp_to(run, 0.49, 1)))
    with pytest.raises(CharError, match="never crosses 50 %"):
        measure.measure(SMALL["elv_dly_l1"], run, path, 1.2)


@pytest.mark.parametrize("level, short", [(0.975, True), (0.985, False)])
def test_end_near_rail(tmp_path, level, short):
    run = run_of(1)
    path = write(tmp_path, wave_rows(run, ramp_to(run, level, 1)))
    if short:
        with pytest.raises(CharError, match="short of its rail"):
            measure.measure(SMALL["elv_dly_l1"], run, path, 1.2)
    else:
        assert measure.measure(SMALL["elv_dly_l1"], run, path, 1.2).delay > 0


def test_reaches_rail(tmp_path):
    run = run_of(0)
    path = write(tmp_path, wave_rows(run, ramp_to(run, 0.0, 0)))
    result = measure.measure(SMALL["elv_dly_l1"], run, path, 1.2)
    assert result.delay == pytest.approx(50e-12, abs=2e-12)
    assert result.slew == pytest.approx(60e-12, abs=2e-12)


@pytest.mark.parametrize("start, wrong", [(0.885, True), (0.915, False)])
def test_start_near_rail(tmp_path, start, wrong):
    run = run_of(0)
    fall = ramp_to(run, 0.0, 0)
    path = write(tmp_path, wave_rows(run, lambda time: fall(time) * start))
    if wrong:
        with pytest.raises(CharError, match="starts at 1.062 V, not at its high rail"):
            measure.measure(SMALL["elv_dly_l1"], run, path, 1.2)
    else:
        assert measure.measure(SMALL["elv_dly_l1"], run, path, 1.2).delay > 0


@pytest.mark.parametrize("late, unsettled", [(1.2e-15, True), (0.8e-15, False)])
def test_supply_settles(tmp_path, late, unsettled):
    # 50 fJ in the edge, then a late pulse just over or under the 1 fJ the tail may hold
    run = run_of(0)
    rows = wave_rows(run, ramp_to(run, 0.0, 0))
    time, current = rows[:, 0], rows[:, 2]
    step = time[1] - time[0]
    current[(time > run.edge_at) & (time <= run.edge_at + 10 * step)] -= 50e-15 / 1.2 / (10 * step)
    current[-21:-11] -= late / 1.2 / (10 * step)
    path = write(tmp_path, rows)
    if unsettled:
        with pytest.raises(CharError, match="has not settled"):
            measure.measure(SMALL["elv_dly_l1"], run, path, 1.2)
    else:
        assert measure.measure(SMALL["elv_dly_l1"], run, path, 1.2).energy == pytest.approx(50.8e-15, rel=0.03, abs=0)


@pytest.mark.xfail(strict=True, reason="the last sample of the supply current is taken as leakage, so switching "
                   "current still flowing at the end of a run is taken off the energy over the whole run "
                   "(design review 40, miss:char:standing_current)")
def test_energy_with_current_left_at_the_end(tmp_path):
    # 50 fJ in the edge, then 2 uA of the same edge still flowing over the last tenth of the run
    run = run_of(0)
    rows = wave_rows(run, ramp_to(run, 0.0, 0))
    time, current = rows[:, 0], rows[:, 2]
    step = time[1] - time[0]
    current[(time > run.edge_at) & (time <= run.edge_at + 10 * step)] -= 50e-15 / 1.2 / (10 * step)
    late = time >= time[-1] - 0.1 * (time[-1] - time[0])
    current[late] -= 2e-6
    path = write(tmp_path, rows)
    drawn = 50e-15 + 1.2 * 2e-6 * (time[late][-1] - time[late][0])
    assert measure.measure(SMALL["elv_dly_l1"], run, path, 1.2).energy == pytest.approx(drawn, rel=0.05, abs=0)


# WORST CASES

def fake_results(runs, delays):
    """Results for every run, with the delay of each side state given by its case index."""
    return {run: measure.Result(delays[run.case], 10e-12 * (run.case + 1), 1e-15, {pin: 1e-15 for pin in run.moved})
            for run in runs}


@pytest.mark.parametrize("delays", [(300e-12, 200e-12, 250e-12), (200e-12, 300e-12, 250e-12), (200e-12, 250e-12, 300e-12)])
def test_slowest_side_state(monkeypatch, tmp_path, delays):
    cell = dataclasses.replace(CELLS["elv_c2r"], slews=(0.05,), loads=(0.002,))
    runs = deck.plan(cell, TT)
    results = fake_results(runs, delays)
    monkeypatch.setattr(characterise, "measure", lambda cell, run, path, vdd: results[run])
    monkeypatch.setattr(characterise, "leakage", lambda cell, text, vdd: [((1,), {}, 1e-10)])
    monkeypatch.setattr(characterise, "check_log", lambda text, where: None)
    (tmp_path / "char.log").write_text("")
    done = characterise.collect(cell, TT, tmp_path, runs)
    reset = [arc for arc in done.arcs if arc.timing.related == "RN"][0]
    slowest = int(np.argmax(delays))
    assert reset.delay[0][0, 0] == max(delays)
    assert reset.slew[0][0, 0] == pytest.approx(10e-12 * (slowest + 1), rel=1e-9, abs=0)


@pytest.mark.parametrize("check, fails", [(1.025, True), (1.02, False), (0.97, False)])
def test_stand_in_must_be_slowest(monkeypatch, tmp_path, check, fails):
    cell = dataclasses.replace(CELLS["elv_bkfa"], slews=(0.1,), loads=(0.008,))
    runs = deck.plan(cell, TT)
    checked = [run for run in runs if run.case != run.stands_for][0]
    results = {run: measure.Result(300e-12 * (check if run is checked else 1), 50e-12, 1e-15, {pin: 1e-15 for pin in run.moved})
               for run in runs}
    monkeypatch.setattr(characterise, "measure", lambda cell, run, path, vdd: results[run])
    monkeypatch.setattr(characterise, "leakage", lambda cell, text, vdd: [((0,) * 8, {}, 1e-10)])
    monkeypatch.setattr(characterise, "check_log", lambda text, where: None)
    (tmp_path / "char.log").write_text("")
    if fails:
        with pytest.raises(CharError, match="more than the 300.0 ps of the side state that stands for it"):
            characterise.collect(cell, TT, tmp_path, runs)
    else:
        characterise.collect(cell, TT, tmp_path, runs)


def small_done(leakage):
    cell = SMALL["elv_c2"]
    shape = (1, 1)
    arcs = [characterise.Arc(timing, "positive_unate", {edge: np.full(shape, 1e-10) for edge in (0, 1)},
                             {edge: np.full(shape, 5e-11) for edge in (0, 1)}, {edge: np.full(shape, 2e-15) for edge in (0, 1)})
            for timing in cell.arcs]
    return characterise.Characterised(cell, TT, arcs, {"A": 1e-15, "B": 2e-15}, leakage)


@pytest.mark.parametrize("watts", [(40e-12, 90e-12), (90e-12, 40e-12)])
def test_cell_leakage_is_the_largest(tmp_path, watts):
    done = small_done([("!A&!B&!Q", watts[0]), ("A&B&Q", watts[1])])
    text = library.write(tmp_path / "lib.lib", TT, [done], {"elv_c2": 4.0824}, "tests")
    cell = parse_liberty(text.split("\n", 1)[1]).get_groups("cell")[0]
    assert float(cell["cell_leakage_power"]) == pytest.approx(90.0)


# LIBERTY

def test_liberty_form(tmp_path):
    done = small_done([("!A&!B&!Q", 40e-12)])
    text = library.write(tmp_path / "lib.lib", TT, [done], {"elv_c2": 4.0824}, "build/extracted")
    assert text.startswith("/* Generated by char/ of elvimo from build/extracted; do not edit. */\n")
    whole = parse_liberty(text.split("\n", 1)[1])
    assert whole.args == ["elvimo_tt_1p20V_25C"]
    assert float(whole["slew_lower_threshold_pct_rise"]) == 20 and float(whole["input_threshold_pct_fall"]) == 50
    cell = whole.get_groups("cell")[0]
    assert cell.get_groups("statetable")[0]["table"].value.startswith("L L : - : L")
    pin = [pin for pin in cell.get_groups("pin") if pin.args[0] == "Q"][0]
    assert pin["state_function"].value == "IQ"
    timing = pin.get_groups("timing")[0]
    assert timing.get_groups("cell_rise")[0].get_array("values")[0, 0] == pytest.approx(0.1)
    assert pin.get_groups("internal_power")[0].get_groups("rise_power")[0].get_array("values")[0, 0] == pytest.approx(0.002)
    assert [float(pin["capacitance"]) for pin in cell.get_groups("pin") if pin.args[0] in "AB"] == [0.001, 0.002]


def test_corners_and_names():
    found = corners()
    assert [corner.library for corner in found.values()] == ["elvimo_tt_1p20V_25C", "elvimo_ss_1p08V_125C", "elvimo_sf_1p08V_n40C"]


def test_area_from_lef():
    assert library.area(CASES / "char_lef" / "elv_dly_l1.lef", "elv_dly_l1") == pytest.approx(3.36 * 3.78)
    with pytest.raises(CharError, match="no SIZE"):
        library.area(CASES / "char_lef" / "elv_dly_l1.lef", "elv_c2")


# COMMAND LINE

def replay(monkeypatch, broken=None):
    """Characterise from the saved outputs instead of ngspice; broken(folder) may spoil them first."""
    def simulate(cell, corner, netlist, folder):
        shutil.copytree(saved(cell.name), folder, dirs_exist_ok=True)
        restore_log(folder)
        if broken:
            broken(folder)
        return deck.plan(cell, corner), 1.0
    monkeypatch.setattr(characterise, "simulate", simulate)
    monkeypatch.setattr(cli, "CELLS", {name: SMALL[name] for name in ("elv_dly_l1", "elv_c2")})


def command(tmp_path):
    return ["--netlists", str(CASES / "char_netlists"), "--out", str(tmp_path / "lib"), "--work", str(tmp_path / "work"),
            "--lef", str(CASES / "char_lef" / "{cell}.lef"), "--corner", "tt"]


def test_command_writes_liberty(monkeypatch, tmp_path, capsys):
    replay(monkeypatch)
    assert cli.main(command(tmp_path)) == 0
    text = (tmp_path / "lib" / "elvimo_tt_1p20V_25C.lib").read_text()
    assert [cell.args[0] for cell in parse_liberty(text.split("\n", 1)[1]).get_groups("cell")] == ["elv_dly_l1", "elv_c2"]
    assert "char: elv_c2 tt 4 runs 1.0 s" in capsys.readouterr().out


def test_command_writes_nothing_when_a_run_fails(monkeypatch, tmp_path, capsys):
    replay(monkeypatch, lambda folder: (folder / "run0.txt").unlink() if folder.name == "elv_c2" else None)
    assert cli.main(command(tmp_path)) == 1
    assert not (tmp_path / "lib").exists()
    assert "elv_c2 at tt: no ngspice output" in capsys.readouterr().err


def test_command_refuses_unknown_corner(tmp_path, capsys):
    assert cli.main(command(tmp_path) + ["--corner", "ff_hot"]) == 1
    assert "no corner or cell ff_hot" in capsys.readouterr().err


def regenerate():
    """Run ngspice on the extracted netlists with the small tables, and keep what the tests read."""
    for name, cell in SMALL.items():
        folder = saved(name)
        shutil.rmtree(folder, ignore_errors=True)
        characterise.characterise(cell, TT, ROOT / "build" / "extracted" / f"{name}.spice", folder)
        for extra in [*folder.glob("*.sp"), *folder.glob("*.cir"), folder / ".spiceinit"]:
            extra.unlink()
        (folder / "char.log").rename(folder / SAVED_LOG)


if __name__ == "__main__" and sys.argv[1:] == ["--regenerate"]:
    regenerate()
