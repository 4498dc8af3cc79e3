import importlib.util
import shutil
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("bkfa_post", ROOT / "benches" / "bkfa_post.py")
bkfa_post = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bkfa_post)

VDD = 1.2
SLOT = 12e-9
STEP = 25e-12
DELAY = 0.2e-9
NAMES = ["time", "v(vdd)", "v(si)", "v(ci)", "v(a)", "v(ki)", "v(m)", "v(mb)", "v(ce)", "v(se)",
         "v(so)", "v(co)", "v(ko)", "v(xdut.sum)"]

# the deck's schedule in an adding slot, in ns from the slot start
CE_HIGH = [(1.0, 5.0), (6.5, 9.5)]
SE_HIGH = [(2.0, 4.5), (7.5, 10.0)]


# IDEAL SLICE

def inputs(t):
    slot = int(t // SLOT)
    return [(slot >> bit) & 1 for bit in range(5)]


def lines_high(t, windows):
    offset = (t % SLOT) * 1e9
    return int(inputs(t)[4] == 1 and any(start <= offset < stop for start, stop in windows))


def ideal(t):
    si, ci, a, ki, m = inputs(t)
    ce, se = lines_high(t, CE_HIGH), lines_high(t, SE_HIGH)
    late = max(t - DELAY, 0.0)
    lsi, lci, la, lki, lm = inputs(late)
    lce, lse = lines_high(late, CE_HIGH), lines_high(late, SE_HIGH)
    carry = int((lce or lse) and lsi + lci + la >= 2) if lm else 0
    total = int(lse and (lsi ^ lci ^ la)) if lm else 0
    so = total if lm else lsi
    co = lki if lm else lci
    return [1, si, ci, a, ki, m, 1 - m, ce, se, so, co, carry, total]


def waves(slots=32):
    count = int(round(slots * SLOT / STEP)) + 1
    rows = []
    for index in range(count):
        t = index * STEP
        rows.append([t] + [VDD * bit for bit in ideal(min(t, slots * SLOT - STEP))])
    return rows


BASE = waves()


def at_ns(slot, offset):
    return (slot * SLOT) * 1e9 + offset


def override(rows, name, start_ns, stop_ns, share):
    column = NAMES.index(name)
    for row in rows:
        if start_ns * 1e-9 <= row[0] < stop_ns * 1e-9:
            row[column] = share * VDD
    return rows


def write(folder, rows):
    lines = [" ".join(f"{name:>14}" for name in NAMES)]
    lines += [" ".join(f"{value:14.7e}" for value in row) for row in rows]
    (folder / "bkfa.dat").write_text("\n".join(lines) + "\n")


def run(tmp_path, capsys, rows):
    write(tmp_path, rows)
    status = bkfa_post.main(["bkfa_post", str(tmp_path)])
    captured = capsys.readouterr()
    figures = {}
    for line in captured.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return status, figures, captured


def copy():
    return [list(row) for row in BASE]


# NORMAL OPERATION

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
    rows = override(copy(), "v(ko)", at_ns(23, 4.0), at_ns(23, 5.5), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


# slot 4 is A=1 alone with M=0, so SO follows SI at 0
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_bypassed_so_level(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(so)", at_ns(4, 11.0), at_ns(4, 12.0), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


# slot 17 evaluates SO to 1 and CE falls first in its second cycle
@pytest.mark.parametrize("share, wrong", [(0.91, 0), (0.89, 1)])
def test_so_dip_before_se_falls(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(so)", at_ns(17, 9.7), at_ns(17, 9.8), share)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == wrong
    assert figures["so_excursion_pct"] == pytest.approx(100 * (1 - share), abs=0.01)


# slot 16 evaluates SO to 0, and a false 1 is the hazard of a carry node precharging under SE
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_so_rise_before_se_falls(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(so)", at_ns(16, 9.7), at_ns(16, 9.8), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


def test_so_fall_after_se_is_precharge(tmp_path, capsys):
    rows = override(copy(), "v(so)", at_ns(17, 10.02), at_ns(17, 10.1), 0.0)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == 0


@pytest.mark.parametrize("name", ["v(ko)", "v(xdut.sum)"])
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_precharged_level(tmp_path, capsys, name, share, wrong):
    rows = override(copy(), name, at_ns(23, 11.5), at_ns(23, 12.0), share)
    assert run(tmp_path, capsys, rows)[1]["wrong_outputs"] == wrong


# slot 3 is SI=1, CI=1 with M=0, where a carry would move KO if the row were not dormant
@pytest.mark.parametrize("share, wrong", [(0.09, 0), (0.11, 1)])
def test_dormant_ko(tmp_path, capsys, share, wrong):
    rows = override(copy(), "v(ko)", at_ns(3, 5.0), at_ns(3, 5.2), share)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == wrong
    assert figures["dormant_ko_pct"] == pytest.approx(100 * share, abs=0.01)


def test_one_combination_counts_once(tmp_path, capsys):
    rows = override(copy(), "v(ko)", at_ns(23, 4.0), at_ns(23, 5.5), 0.5)
    rows = override(rows, "v(ko)", at_ns(23, 9.0), at_ns(23, 9.5), 0.5)
    rows = override(rows, "v(xdut.sum)", at_ns(23, 11.5), at_ns(23, 12.0), 0.5)
    status, figures, captured = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 1
    assert captured.out.count("wrong at SI 1 CI 1 A 1 KI 0 M 1") == 3


# WORST OF SEVERAL, IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(0.7, 0.8), (0.8, 0.7)])
def test_worst_so_excursion(tmp_path, capsys, first, second):
    rows = override(copy(), "v(so)", at_ns(17, 9.7), at_ns(17, 9.8), first)
    rows = override(rows, "v(so)", at_ns(18, 9.7), at_ns(18, 9.8), second)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 2
    assert figures["so_excursion_pct"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("ko, total", [(0.3, 0.2), (0.2, 0.3)])
def test_worst_precharge_residue(tmp_path, capsys, ko, total):
    rows = override(copy(), "v(ko)", at_ns(20, 11.5), at_ns(20, 12.0), ko)
    rows = override(rows, "v(xdut.sum)", at_ns(24, 11.5), at_ns(24, 12.0), total)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 2
    assert figures["precharge_residue_pct"] == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("first, second", [(0.4, 0.2), (0.2, 0.4)])
def test_worst_ko_delay(tmp_path, capsys, first, second):
    # KO held low longer after CE rises in two adding slots with a carry
    rows = override(copy(), "v(ko)", at_ns(19, 1.0), at_ns(19, 1.0 + DELAY * 1e9 + first), 0.0)
    rows = override(rows, "v(ko)", at_ns(27, 6.5), at_ns(27, 6.5 + DELAY * 1e9 + second), 0.0)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert figures["wrong_outputs"] == 0
    assert figures["ko_delay_ps"] == pytest.approx(1e3 * (DELAY * 1e9 + 0.4), abs=40)


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, capsys):
    assert bkfa_post.main(["bkfa_post", str(tmp_path)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bkfa_post.main(["bkfa_post"]) == 1


@pytest.mark.parametrize("case, message", [
    ("bkfa_garbled.dat", "not numeric"),
    ("bkfa_missing_column.dat", "no column v(ko)"),
    ("bkfa_short_row.dat", "fields"),
    ("bkfa_time_backwards.dat", "does not increase"),
    ("bkfa_header_only.dat", "no waveform"),
])
def test_broken_file(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / "bkfa.dat")
    assert bkfa_post.main(["bkfa_post", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert "wrong_outputs" not in captured.out


def test_missing_combinations(tmp_path, capsys):
    rows = [row for row in copy() if row[0] < 31 * SLOT]
    status, _, captured = run(tmp_path, capsys, rows)
    assert status == 1
    assert "31 of 32" in captured.err


def test_eval_edge_in_dormant_slot(tmp_path, capsys):
    rows = override(copy(), "v(ce)", at_ns(5, 1.0), at_ns(5, 5.0), 1.0)
    status, _, captured = run(tmp_path, capsys, rows)
    assert status == 1
    assert "dormant" in captured.err


def test_input_between_rails(tmp_path, capsys):
    rows = override(copy(), "v(a)", at_ns(9, 11.0), at_ns(9, 12.0), 0.5)
    status, _, captured = run(tmp_path, capsys, rows)
    assert status == 1
    assert "input a" in captured.err


def test_complementary_select(tmp_path, capsys):
    rows = override(copy(), "v(mb)", at_ns(20, 0.5), at_ns(20, 12.0), 1.0)
    status, _, captured = run(tmp_path, capsys, rows)
    assert status == 1
    assert "M and MB" in captured.err
