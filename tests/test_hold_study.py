import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import hold  # noqa: E402

CORNER = {"name": "tt", "process": "tt", "vdd": 1.2, "temp": 25}


def test_held_nodes():
    assert hold.held_nodes((0, 0, 0)) == ["xs", "xc"]
    assert hold.held_nodes((1, 0, 0)) == ["xc"]
    assert hold.held_nodes((1, 1, 0)) == ["xs"]
    assert hold.held_nodes((1, 1, 1)) == []


@pytest.mark.parametrize("first, second", [(1.0, 1.1), (1.1, 1.0)])
def test_least_held_level_in_both_orders(first, second):
    runs = [("hold", (0, 0, 0), {"xs": first, "xc": 1.2}), ("hold", (1, 1, 0), {"xs": second, "xc": 0.0})]
    share, _, bits, node = hold.judge(runs, 1.2)
    assert share == pytest.approx(1.0 / 1.2)
    assert node == "xs"
    assert bits == ((0, 0, 0) if first < second else (1, 1, 0))


def test_discharged_nodes_are_not_judged():
    # xc is meant to fall with a carry and xs with a sum of 1
    runs = [("hold", (1, 1, 1), {"xs": 0.0, "xc": 0.0}), ("hold", (1, 0, 0), {"xs": 0.0, "xc": 1.1})]
    assert hold.judge(runs, 1.2)[0] == pytest.approx(1.1 / 1.2)


def test_no_held_node_refused():
    with pytest.raises(hold.StudyError, match="no run holds"):
        hold.judge([("hold", (1, 1, 1), {"xs": 0.0, "xc": 0.0})], 1.2)


def test_level_read_after_settling():
    time = [0.0, 1e-9, 3e-9, 4e-9]
    assert hold.lowest(time, [0.0, 0.5, 1.1, 1.15], hold.SETTLE) == 1.1
    with pytest.raises(hold.StudyError, match="no sample"):
        hold.lowest(time, [0.0, 0.5, 1.1, 1.15], 5e-9)


def test_decks(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    sharing = hold.deck(CORNER, tmp_path / "slice.spice", (1, 1, 0), True)
    assert "v(xdut.xc)=0 " in sharing and "v(xdut.ns1)=0" in sharing
    assert f"tran {hold.SHARING[0]} {hold.SHARING[1]}" in sharing
    held = hold.deck(CORNER, tmp_path / "slice.spice", (0, 0, 0), False)
    assert ".ic" not in held and "PWL" in held
    assert f"tran {hold.HOLD[0]} {hold.HOLD[1]}" in held


def test_unknown_corner_refused(capsys):
    assert hold.main(["hold.py", "none.spice", "--corner", "nokit_corner"]) == 1
    assert "no corner nokit_corner" in capsys.readouterr().err
