import math
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import bkfa_post  # noqa: E402
from post_runs import PostRun  # noqa: E402
import waves  # noqa: E402

NS = 1e-9
VDD = 1.2
STEP = 25e-12
DELAY = 0.2e-9
NAMES = ["time", "v(vdd)", "v(si)", "v(ci)", "v(a)", "v(ki)", "v(m)", "v(mb)", "v(ce)", "v(se)",
         "v(so)", "v(co)", "v(ko)", "v(xdut.sum)"]


# DECK TIMING

SUFFIXES = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def deck_params(path=ROOT / "benches" / "bkfa.sp"):
    params = {}
    for line in path.read_text().splitlines():
        if not line.lower().startswith(".param"):
            continue
        match = re.fullmatch(r"\.param\s+(\w+)\s*=\s*([0-9.]+)([munpf]?)", line.strip(), re.IGNORECASE)
        if not match:
            raise ValueError(f"{path}: cannot read '{line}'")
        name, number, suffix = match.groups()
        params[name.lower()] = float(number) * SUFFIXES[suffix.lower()]
    return params


DECK = deck_params()
SLOT = DECK["tslot"]


class Pulse:
    """One evaluation of an adding slot, in seconds from the slot start."""

    def __init__(self, number):
        self.ce = (DECK[f"ce{number}_rise"], DECK[f"ce{number}_fall"])
        self.se = (DECK[f"se{number}_rise"], DECK[f"se{number}_fall"])
        self.precharge = min(self.ce[1], self.se[1])
        self.sample = self.precharge - bkfa_post.GUARD


SE_FIRST, CE_FIRST = PULSES = (Pulse(1), Pulse(2))

# CE low and SE still high in the second evaluation
MIDDLE = (CE_FIRST.ce[1] + CE_FIRST.se[1]) / 2
HOLD = (MIDDLE - 0.05 * NS, MIDDLE + 0.05 * NS)


# IDEAL SLICE

def inputs(t):
    slot = int(t // SLOT)
    return [(slot >> bit) & 1 for bit in range(5)]


def line_high(t, line):
    offset = t % SLOT
    windows = [getattr(pulse, line) for pulse in PULSES]
    return int(inputs(t)[4] == 1 and any(start <= offset < stop for start, stop in windows))


def ideal(t):
    si, ci, a, ki, m = inputs(t)
    ce, se = line_high(t, "ce"), line_high(t, "se")
    late = max(t - DELAY, 0.0)
    lsi, lci, la, lki, lm = inputs(late)
    lce, lse = line_high(late, "ce"), line_high(late, "se")
    carry = int((lce or lse) and lsi + lci + la >= 2) if lm else 0
    total = int(lse and (lsi ^ lci ^ la)) if lm else 0
    so = total if lm else lsi
    co = lki if lm else lci
    return [1, si, ci, a, ki, m, 1 - m, ce, se, so, co, carry, total]


def ideal_rows(slots=32):
    count = int(round(slots * SLOT / STEP)) + 1
    rows = []
    for index in range(count):
        t = index * STEP
        rows.append([t] + [VDD * bit for bit in ideal(min(t, slots * SLOT - STEP))])
    return rows


BASE = ideal_rows()


def copy():
    return [list(row) for row in BASE]


def at(slot, offset):
    return slot * SLOT + offset


POST = PostRun(bkfa_post, NAMES, VDD)
override, write, run, refused = POST.override, POST.write, POST.run, POST.refused


# NORMAL OPERATION

def test_deck_lowers_each_line_first_once():
    assert SE_FIRST.se[1] < SE_FIRST.ce[1]
    assert CE_FIRST.ce[1] < CE_FIRST.se[1]


def test_ideal_slice_passes(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, copy())
    assert status == 0
    assert figures["wrong_outputs"] == 0
    assert figures["ko_delay_ps"] == pytest.approx(200, abs=40)
    assert figures["so_delay_ps"] == pytest.approx(200, abs=40)


def test_expected_row_rule():
    assert bkfa_post.expected(1, 1, 0, 0, 1) == {"so": 0, "co": 0, "ko": 1}
    assert bkfa_post.expected(1, 1, 1, 1, 1) == {"so": 1, "co": 1, "ko": 1}
    assert bkfa_post.expected(1, 0, 1, 1, 0) == {"so": 1, "co": 0, "ko": 0}
    assert bkfa_post.expected(0, 1, 1, 0, 0) == {"so": 0, "co": 1, "ko": 0}


# LEVELS JUST INSIDE AND JUST PAST 10% OF VDD

# slot 23 is SI=1, CI=1, A=1, KI=0, M=1, so KO and SO evaluate to 1
@pytest.mark.parametrize("share, wrong", [(0.91, 0), (0.89, 1)])
def test_evaluated_ko_level(tmp_path, capsys, share, wrong):
    start, stop = SE_FIRST.precharge - 0.5 * NS, SE_FIRST.precharge + NS
    rows = override(copy(), "v(ko)", at(23, start), at(23, stop), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


# slot 4 is A=1 alone with M=0, so SO follows SI at 0
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_bypassed_so_level(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(so)", at(4, SLOT - NS), at(4, SLOT), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


# slot 17 evaluates SO to 1
@pytest.mark.parametrize("share, wrong", [(0.91, 0), (0.89, 1)])
def test_so_dip_before_se_falls(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(so)", at(17, HOLD[0]), at(17, HOLD[1]), share)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == wrong
    assert figures["so_excursion_pct"] == pytest.approx(100 * (1 - share), abs=0.01)


# slot 16 evaluates SO to 0, and a false 1 is the hazard of a carry node precharging under SE
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_so_rise_before_se_falls(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(so)", at(16, HOLD[0]), at(16, HOLD[1]), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


def test_so_fall_after_se_is_precharge(tmp_path, capsys):
    fall = CE_FIRST.se[1]
    rows = override(copy(), "v(so)", at(17, fall + 0.02 * NS), at(17, fall + 0.1 * NS), 0.0)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == 0


@pytest.mark.parametrize("name", ["v(ko)", "v(xdut.sum)"])
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_precharged_level(tmp_path, capsys, name, share, wrong):
    rows = override(copy(), name, at(23, SLOT - 0.5 * NS), at(23, SLOT), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


# slot 3 is SI=1, CI=1 with M=0, where a carry would move KO if the row were not dormant
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_dormant_ko(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(ko)", at(3, SLOT / 2), at(3, SLOT / 2 + 0.2 * NS), share)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == wrong
    assert figures["dormant_ko_pct"] == pytest.approx(100 * share, abs=0.01)


def test_one_combination_counts_once(tmp_path, capsys):
    rows = copy()
    for pulse in PULSES:
        rows = override(rows, "v(ko)", at(23, pulse.precharge - 0.5 * NS), at(23, pulse.precharge), 0.5)
    rows = override(rows, "v(xdut.sum)", at(23, SLOT - 0.5 * NS), at(23, SLOT), 0.5)
    status, figures, captured = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 1
    assert captured.out.count("wrong at SI 1 CI 1 A 1 KI 0 M 1") == 3


# SUPPLY JUST INSIDE AND JUST PAST ITS LIMITS

@pytest.mark.parametrize("vdd, status", [(0.49, 1), (0.51, 0), (1.99, 0), (2.01, 1)])
def test_supply_limits(tmp_path, capsys, vdd, status):
    rows = [[row[0]] + [value * vdd / VDD for value in row[1:]] for row in BASE]
    result, figures, captured = run(tmp_path, capsys, rows)
    assert result == status
    if status:
        assert "supply reads" in captured.err
    else:
        assert figures["wrong_outputs"] == 0


# WORST OF SEVERAL, IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(0.7, 0.8), (0.8, 0.7)])
def test_worst_so_excursion(tmp_path, capsys, first, second):
    rows = override(copy(), "v(so)", at(17, HOLD[0]), at(17, HOLD[1]), first)
    rows = override(rows, "v(so)", at(18, HOLD[0]), at(18, HOLD[1]), second)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 2
    assert figures["so_excursion_pct"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("ko, total", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_precharge_residue(tmp_path, capsys, ko, total):
    rows = override(copy(), "v(ko)", at(20, SLOT - 0.5 * NS), at(20, SLOT), ko)
    rows = override(rows, "v(xdut.sum)", at(24, SLOT - 0.5 * NS), at(24, SLOT), total)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 2
    assert figures["precharge_residue_pct"] == pytest.approx(30, abs=0.01)


# slots 3 and 7 are dormant with a carry among SI, CI and A
@pytest.mark.parametrize("first, second", [(0.07, 0.04), (0.04, 0.07)])
def test_worst_dormant_ko(tmp_path, capsys, first, second):
    rows = override(copy(), "v(ko)", at(3, SLOT / 2), at(3, SLOT / 2 + 0.2 * NS), first)
    rows = override(rows, "v(ko)", at(7, SLOT / 2), at(7, SLOT / 2 + 0.2 * NS), second)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 0
    assert figures["dormant_ko_pct"] == pytest.approx(7, abs=0.01)


# the output held low for longer after its eval line rises, once in each precharge order
@pytest.mark.parametrize("output, line, slots, figure", [
    ("v(ko)", "ce", (19, 27), "ko_delay_ps"),
    ("v(so)", "se", (17, 18), "so_delay_ps"),
])
@pytest.mark.parametrize("extra", [(0.4, 0.2), (0.2, 0.4)])
def test_worst_delay(tmp_path, capsys, output, line, slots, figure, extra):
    rows = copy()
    for slot, pulse, more in zip(slots, PULSES, extra):
        rise = getattr(pulse, line)[0]
        rows = override(rows, output, at(slot, rise), at(slot, rise + DELAY + more * NS), 0.0)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 0
    assert figures[figure] == pytest.approx(1e3 * (DELAY / NS + 0.4), abs=40)


# PRECHARGE ORDERS

# slot 20 is an adding slot, and each of its evaluations is removed or reordered in turn
@pytest.mark.parametrize("pulse, order", [(SE_FIRST, "SE"), (CE_FIRST, "CE")])
def test_dropped_order(tmp_path, capsys, pulse, order):
    start, stop = pulse.ce[0] - 0.1 * NS, max(pulse.ce[1], pulse.se[1]) + 0.1 * NS
    rows = override(copy(), "v(ce)", at(20, start), at(20, stop), 0.0)
    rows = override(rows, "v(se)", at(20, start), at(20, stop), 0.0)
    refused(tmp_path, capsys, rows, f"no evaluation at SI 0 CI 0 A 1 KI 0 M 1 lowers {order} first")


@pytest.mark.parametrize("pulse, line, order", [(SE_FIRST, "v(se)", "SE"), (CE_FIRST, "v(ce)", "CE")])
def test_reordered_evaluation(tmp_path, capsys, pulse, line, order):
    # the line that falls first is held high past the other one
    stop = max(pulse.ce[1], pulse.se[1]) + 0.2 * NS
    rows = override(copy(), line, at(20, pulse.precharge - 0.1 * NS), at(20, stop), 1.0)
    refused(tmp_path, capsys, rows, f"no evaluation at SI 0 CI 0 A 1 KI 0 M 1 lowers {order} first")


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, capsys):
    POST.missing_file(tmp_path, capsys)


def test_no_run_folder(monkeypatch, capsys):
    POST.no_run_folder(monkeypatch, capsys)


@pytest.mark.parametrize("case, message", [
    ("bkfa_garbled.dat", "not numeric"),
    ("bkfa_missing_column.dat", "no column v(ko)"),
    ("bkfa_short_row.dat", "fields"),
    ("bkfa_time_backwards.dat", "does not increase"),
    ("bkfa_header_only.dat", "no waveform"),
    ("bkfa_nan.dat", "line 3 has nan in v(so)"),
    ("bkfa_inf.dat", "line 4 has inf in time"),
])
def test_broken_file(tmp_path, capsys, case, message):
    POST.broken_file(tmp_path, capsys, CASES / case, message)


def test_binary_file(tmp_path, capsys):
    (tmp_path / "bkfa.dat").write_bytes(bytes(range(256)))
    assert bkfa_post.main(["bkfa_post", str(tmp_path)]) == 1
    assert "is not text" in capsys.readouterr().err


# a nan SO fails no level comparison, so it would count as right if it were read
@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_non_finite_so(tmp_path, capsys, value):
    rows = copy()
    column = NAMES.index("v(so)")
    for row in rows:
        if at(16, 0) <= row[0] < at(17, 0):
            row[column] = value
    refused(tmp_path, capsys, rows, "in v(so)")


def test_missing_combinations(tmp_path, capsys):
    rows = [row for row in copy() if row[0] < 31 * SLOT]
    refused(tmp_path, capsys, rows, "31 of 32")


# slot 3 read with CI at 0 repeats the state of slot 1
def test_repeated_combination(tmp_path, capsys):
    rows = override(copy(), "v(ci)", at(3, 0), at(4, 0), 0.0)
    refused(tmp_path, capsys, rows, "SI 1 CI 0 A 0 KI 0 M 0 in two slots")


def test_eval_edge_in_dormant_slot(tmp_path, capsys):
    rows = override(copy(), "v(ce)", at(5, SE_FIRST.ce[0]), at(5, SE_FIRST.ce[1]), 1.0)
    refused(tmp_path, capsys, rows, "dormant")


def test_input_between_rails(tmp_path, capsys):
    rows = override(copy(), "v(a)", at(9, SLOT - NS), at(9, SLOT), 0.5)
    refused(tmp_path, capsys, rows, "A at 0.50 of VDD")


def test_complementary_select(tmp_path, capsys):
    rows = override(copy(), "v(mb)", at(20, 0.5 * NS), at(20, SLOT), 1.0)
    refused(tmp_path, capsys, rows, "M and MB")


# WAVEFORM READER

def test_reader_keeps_only_requested_columns(tmp_path):
    write(tmp_path, BASE[:40])
    found = waves.read_waves(tmp_path / "bkfa.dat", {"vdd": "v(vdd)", "out": "v(so)"})
    assert set(found.signals) == {"vdd", "out"}
    assert found.vdd == pytest.approx(VDD)


def test_reader_refuses_missing_supply_column(tmp_path):
    write(tmp_path, BASE[:40])
    with pytest.raises(waves.BenchError, match="no supply"):
        waves.read_waves(tmp_path / "bkfa.dat", {"out": "v(so)"})
