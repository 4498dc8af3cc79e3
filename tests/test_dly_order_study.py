import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "study"))

import dly_order  # noqa: E402
from keeper import StudyError  # noqa: E402


def test_both_delays_read():
    log = "rise_delay          =  6.771709e-10 targ=  1.7e-09\nfall_delay =  1.15e-10 targ= 5.1e-09\n"
    assert dly_order.delays(log) == {"rise_delay": 6.771709e-10, "fall_delay": 1.15e-10}


def test_missing_delay_fails():
    with pytest.raises(StudyError, match="no fall_delay"):
        dly_order.delays("rise_delay = 1e-10\nfall_delay failed\n")


def test_negative_delay_fails():
    with pytest.raises(StudyError, match="not a delay"):
        dly_order.delays("rise_delay = -2e-12\nfall_delay = 1e-10\n")


def test_long_device_order():
    on_x = dly_order.netlist(4, True)
    on_vss = dly_order.netlist(4, False)
    assert "XMNL x VDD s VSS sg13_lv_nmos w=0.15u l=4u" in on_x
    assert "XMNL s VDD VSS VSS sg13_lv_nmos w=0.15u l=4u" in on_vss
