import shutil

import pytest

# test_bkfa_post puts benches/ on the path and draws the ideal waveform
import test_bkfa_post as bench
import slice_table

CO_WRONG = 23     # SI=1, CI=1, A=1, KI=0, M=1, where CO must follow KI at 0
KO_WRONG = 5      # SI=1, A=1 with M=0, where KO must stay 0


def row_rule(state):
    si, ci, a, ki, m = [(state >> bit) & 1 for bit in range(5)]
    if m:
        return [si, ci, a, ki, m, si ^ ci ^ a, ki, int(si + ci + a >= 2)]
    return [si, ci, a, ki, m, si, ci, 0]


IDEAL = [row_rule(state) for state in range(32)]


def run(tmp_path, capsys, rows):
    bench.write(tmp_path, rows)
    status = slice_table.main(["slice_table.py", str(tmp_path)])
    return status, capsys.readouterr()


def entries(text):
    rows = []
    for line in text.splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        assert len(fields) == 8 and set(fields) <= {"0", "1"}
        rows.append([int(field) for field in fields])
    return rows


def refused(status, captured, message):
    assert status == 1
    assert message in captured.err
    assert captured.out == ""


# NORMAL OPERATION

def test_ideal_slice_gives_row_rule(tmp_path, capsys):
    status, captured = run(tmp_path, capsys, bench.copy())
    assert status == 0
    assert captured.out.splitlines()[1] == "# SI CI A KI M SO CO KO"
    assert entries(captured.out) == IDEAL


@pytest.mark.parametrize("state, name, start, stop, column", [
    (CO_WRONG, "v(co)", bench.CE_FIRST.sample - 0.1 * bench.NS, bench.CE_FIRST.precharge, 6),
    (KO_WRONG, "v(ko)", bench.SLOT - 0.5 * bench.NS, bench.SLOT, 7),
])
def test_one_wrong_output(tmp_path, capsys, state, name, start, stop, column):
    rows = bench.override(bench.copy(), name, bench.at(state, start), bench.at(state, stop), 1.0)
    status, captured = run(tmp_path, capsys, rows)
    want = [list(row) for row in IDEAL]
    want[state][column] = 1
    assert status == 0
    assert entries(captured.out) == want


def test_out_of_order_evaluation_is_not_sampled(tmp_path, capsys):
    pulse = bench.SE_FIRST
    rows = bench.override(bench.copy(), "v(co)", bench.at(CO_WRONG, pulse.ce[0]), bench.at(CO_WRONG, pulse.precharge), 1.0)
    status, captured = run(tmp_path, capsys, rows)
    assert status == 0
    assert entries(captured.out) == IDEAL


# LEVELS JUST INSIDE AND JUST PAST 10% AND 90% OF VDD

@pytest.mark.parametrize("share, bit", [(0.09, 0), (0.11, None), (0.89, None), (0.91, 1)])
def test_output_level(tmp_path, capsys, share, bit):
    start, stop = bench.CE_FIRST.sample - 0.1 * bench.NS, bench.CE_FIRST.precharge
    rows = bench.override(bench.copy(), "v(co)", bench.at(CO_WRONG, start), bench.at(CO_WRONG, stop), share)
    status, captured = run(tmp_path, capsys, rows)
    if bit is None:
        refused(status, captured, f"CO at {share:.2f} of VDD")
        return
    want = [list(row) for row in IDEAL]
    want[CO_WRONG][6] = bit
    assert status == 0
    assert entries(captured.out) == want


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, capsys):
    refused(slice_table.main(["slice_table.py", str(tmp_path)]), capsys.readouterr(), "cannot read")


def test_no_run_folder(capsys):
    assert slice_table.main(["slice_table.py"]) == 2
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case, message", [
    ("bkfa_garbled.dat", "line 4 is not numeric"),
    ("bkfa_nan.dat", "nan in v(so)"),
])
def test_broken_file(tmp_path, capsys, case, message):
    shutil.copy(bench.CASES / case, tmp_path / "bkfa.dat")
    refused(slice_table.main(["slice_table.py", str(tmp_path)]), capsys.readouterr(), message)


def test_missing_state(tmp_path, capsys):
    rows = [row for row in bench.copy() if row[0] < 31 * bench.SLOT]
    refused(*run(tmp_path, capsys, rows), "31 of 32")
