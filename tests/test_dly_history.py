import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "study"))

import keeper  # noqa: E402

NETLIST = ROOT / "build" / "extracted" / "elv_dly_l4.spice"
EDGE = 50e-12
LOAD = 5e-15


def rising_delays(corner_name, low, folder):
    """Rising delay of elv_dly_l4 from a long rest, and again after A was low for `low` seconds."""
    assert NETLIST.is_file(), f"no {NETLIST}; run make views first"
    corner = keeper.corners()[corner_name]
    vdd = corner["vdd"]
    first, fall = 2e-9, 10e-9
    second = fall + EDGE + low
    points = [(0, 0), (first, 0), (first + EDGE, vdd), (fall, vdd), (fall + EDGE, 0), (second, 0),
              (second + EDGE, vdd), (second + 10e-9, vdd)]
    pwl = " ".join(f"{time:.4g} {level}" for time, level in points)
    deck = (f"* elv_dly_l4 after a short low phase\n{keeper.header(corner)}.include {NETLIST}\n"
            f"VDD VDD 0 {vdd}\nVA A 0 PWL({pwl})\nX1 A Y VDD 0 elv_dly_l4\nCL Y 0 {LOAD}\n"
            f".control\ntran 1p {second + 10e-9:.4g}\n"
            f"meas tran rested trig v(A) val={vdd / 2} rise=1 targ v(Y) val={vdd / 2} rise=1\n"
            f"meas tran after_low trig v(A) val={vdd / 2} rise=2 targ v(Y) val={vdd / 2} rise=2\n"
            ".endc\n.end\n")
    keeper.ngspice(folder, deck)
    log = (folder / "run.log").read_text()
    found = {name: float(re.search(rf"^\s*{name}\s*=\s*(\S+)", log, re.MULTILINE).group(1))
             for name in ("rested", "after_low")}
    return found["rested"], found["after_low"]


def test_long_low_phase_gives_the_rested_delay(tmp_path):
    rested, after = rising_delays("ss", 20e-9, tmp_path)
    assert after == pytest.approx(rested, rel=0.02, abs=0)


@pytest.mark.xfail(strict=True, reason="node s recharges slowly through MNL while A is low, so the rising delay "
                   "after a 1 ns low phase is about 11% short at ss (design review 37, miss:dly:short_low_phase)")
def test_short_low_phase_keeps_the_delay(tmp_path):
    rested, after = rising_delays("ss", 1e-9, tmp_path)
    assert after == pytest.approx(rested, rel=0.02, abs=0)
