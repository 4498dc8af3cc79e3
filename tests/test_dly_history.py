import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import keeper  # noqa: E402

NETLISTS = ROOT / "build" / "extracted"
EDGE = 50e-12
LOAD = 5e-15


def rising_delays(cell, corner_name, low, folder):
    """Rising delay of an elv_dly from a long rest, and again after A was low for `low` seconds."""
    netlist = NETLISTS / f"{cell}.spice"
    assert netlist.is_file(), f"no {netlist}; run make views first"
    corner = keeper.corners()[corner_name]
    vdd = corner["vdd"]
    first, fall = 2e-9, 10e-9
    second = fall + EDGE + low
    points = [(0, 0), (first, 0), (first + EDGE, vdd), (fall, vdd), (fall + EDGE, 0), (second, 0),
              (second + EDGE, vdd), (second + 10e-9, vdd)]
    pwl = " ".join(f"{time:.4g} {level}" for time, level in points)
    deck = (f"* {cell} after a short low phase\n{keeper.header(corner)}.include {netlist}\n"
            f"VDD VDD 0 {vdd}\nVA A 0 PWL({pwl})\nX1 A Y VDD 0 {cell}\nCL Y 0 {LOAD}\n"
            f".control\ntran 1p {second + 10e-9:.4g}\n"
            f"meas tran rested trig v(A) val={vdd / 2} rise=1 targ v(Y) val={vdd / 2} rise=1\n"
            f"meas tran after_low trig v(A) val={vdd / 2} rise=2 targ v(Y) val={vdd / 2} rise=2\n"
            ".endc\n.end\n")
    keeper.ngspice(folder, deck)
    log = (folder / "run.log").read_text()
    found = {name: float(re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE).group(1))
             for name in ("rested", "after_low")}
    return found["rested"], found["after_low"]


@pytest.mark.parametrize("cell", ["elv_dly_l1", "elv_dly_l4"])
@pytest.mark.parametrize("corner", ["tt", "ss", "sf_cold"])
@pytest.mark.parametrize("low", [20e-9, 1e-9, 0.5e-9])
def test_low_phase_keeps_the_delay(tmp_path, cell, corner, low):
    # MP3 recharges s while A is low; without it elv_dly_l4 rose 11% sooner at ss after 1 ns low
    rested, after = rising_delays(cell, corner, low, tmp_path)
    assert after == pytest.approx(rested, rel=0.02, abs=0)
