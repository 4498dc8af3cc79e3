import sys
from pathlib import Path

import pytest

# test_bkfa_post puts benches/ on the path and draws the ideal waveform
import test_bkfa_post as bench

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import precharge  # noqa: E402
import waves  # noqa: E402

NS = 1e-9
CARRY_SLOTS = [s for s in range(16, 32) if bin(s & 7).count("1") >= 2]  # M=1 and two of SI, CI, A


def trace(rows):
    """The ideal slice with xc as the complement of KO, so xc is back when the ideal KO falls."""
    names = bench.NAMES + ["v(xdut.xc)"]
    ko = bench.NAMES.index("v(ko)")
    columns = list(zip(*[row + [bench.VDD - row[ko]] for row in rows]))
    signals = {key: list(columns[names.index(column)]) for key, column in precharge.COLUMNS.items()}
    return waves.Waves(list(columns[0]), signals)


def late(rows, slot, pulse, extra):
    """Holds xc low for extra seconds past the ideal precharge of one evaluation."""
    later = max(pulse.ce[1], pulse.se[1])
    start = bench.at(slot, later)
    return bench.override(rows, "v(ko)", start, start + bench.DELAY + extra, 1.0)


def test_ideal_precharge():
    times = precharge.precharge_times(trace(bench.copy()))
    assert len(times) == 2 * len(CARRY_SLOTS)
    for duration, inputs, _, order in times:
        assert sum(inputs) >= 2
        assert order in ("SE", "CE")
        # the ideal KO falls DELAY after the later line, plus up to two steps of the waveform
        assert duration == pytest.approx(bench.DELAY + bench.STEP, abs=1.5 * bench.STEP)


@pytest.mark.parametrize("first, second", [(0.3 * NS, 0.1 * NS), (0.1 * NS, 0.3 * NS)])
def test_longest_and_shortest_in_both_orders(first, second):
    rows = late(bench.copy(), 19, bench.SE_FIRST, first)
    rows = late(rows, 27, bench.CE_FIRST, second)
    times = precharge.precharge_times(trace(rows))
    longest = max(times)[0]
    assert longest == pytest.approx(bench.DELAY + 0.3 * NS, abs=2 * bench.STEP)
    assert min(times)[0] < bench.DELAY + 0.1 * NS


def test_time_runs_from_the_later_line():
    times = precharge.precharge_times(trace(late(bench.copy(), 19, bench.CE_FIRST, 0.2 * NS)))
    found = [duration for duration, _, start, _ in times if start > bench.at(19, bench.CE_FIRST.ce[0] - 0.1 * NS)
             and start < bench.at(20, 0)]
    assert found == [pytest.approx(bench.DELAY + 0.2 * NS, abs=2 * bench.STEP)]


def test_carry_node_that_never_discharges_refused():
    pulse = bench.SE_FIRST
    rows = bench.override(bench.copy(), "v(ko)", bench.at(19, 0), bench.at(19, pulse.ce[1] + 0.1 * NS), 0.0)
    with pytest.raises(precharge.StudyError, match="never discharged"):
        precharge.precharge_times(trace(rows))


def test_carry_node_that_never_returns_refused():
    pulse = bench.SE_FIRST
    rows = bench.override(bench.copy(), "v(ko)", bench.at(19, pulse.ce[1]), bench.at(19, bench.CE_FIRST.ce[0]),
                          1.0)
    with pytest.raises(precharge.StudyError, match="not back"):
        precharge.precharge_times(trace(rows))


def test_missing_run_refused(tmp_path, capsys):
    status = precharge.main(["precharge.py", "none.spice", str(tmp_path), "--corner", "tt"])
    assert status == 1
    assert "cannot read" in capsys.readouterr().err


def test_wrong_corner_supply_refused(tmp_path, capsys):
    rows = bench.copy()
    names = bench.NAMES + ["v(xdut.xc)"]
    ko = bench.NAMES.index("v(ko)")
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row + [bench.VDD - row[ko]]) for row in rows]
    (tmp_path / "bkfa.dat").write_text("\n".join(lines) + "\n")
    status = precharge.main(["precharge.py", "none.spice", str(tmp_path), "--corner", "ss"])
    assert status == 1
    assert "runs at 1.20 V" in capsys.readouterr().err
