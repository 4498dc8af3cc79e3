import math
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study"))

import bypass_elmore  # noqa: E402
import bypass_post  # noqa: E402
import keeper  # noqa: E402
import waves  # noqa: E402

NS = 1e-9
VDD = 1.2
STEP = 0.02 * NS
RAMP = 1.0 * NS         # an output's full swing
EDGE = 0.05 * NS
CE_RISE, SE_RISE, CE_FALL, SE_FALL, STOP = 1 * NS, 2 * NS, 26 * NS, 26.5 * NS, 51 * NS
PORTS = "SI CI A KI CE SE M MB SO CO KO VDD VSS".split()
NAMES = ["time", "v(vdd)", "v(ce)", "v(se)"] + [f"v({bypass_post.net(point, output)})"
                                                for point in bypass_post.POINTS for output in bypass_post.OUTPUTS]

# settling after the CE edge in ns, by point, output and edge
SETTLE = {
    (0, "so", "rise"): 3.0, (0, "co", "rise"): 2.5, (0, "so", "fall"): 2.0, (0, "co", "fall"): 2.2,
    (1, "so", "rise"): 4.5, (1, "co", "rise"): 4.0, (1, "so", "fall"): 3.0, (1, "co", "fall"): 3.3,
    (3, "so", "rise"): 5.8, (3, "co", "rise"): 5.5, (3, "so", "fall"): 4.0, (3, "co", "fall"): 4.4,
    (7, "so", "rise"): 6.5, (7, "co", "rise"): 6.2, (7, "so", "fall"): 4.6, (7, "co", "fall"): 5.0,
}


# SYNTHETIC CHAIN

def line(t, rise, fall):
    """An eval line that crosses 50% at rise and at fall."""
    start, stop = rise - EDGE / 2, fall - EDGE / 2
    if t < start or t >= stop + EDGE:
        return 0.0
    if t < start + EDGE:
        return VDD * (t - start) / EDGE
    if t < stop:
        return VDD
    return VDD * (1 - (t - stop) / EDGE)


def output(t, rise, fall, high=1.0, low=0.0):
    """A ramp of RAMP that passes 90% rise ns after the CE rise and 10% fall ns after the CE fall."""
    up = CE_RISE + rise * NS - 0.9 * RAMP
    down = CE_FALL + fall * NS - 0.9 * RAMP
    level = min(high, max(0.0, (t - up) / RAMP))
    if t >= down:
        level = min(level, max(low, 1 - (t - down) / RAMP))
    return VDD * level


def chain(settle=None, high=None, low=None):
    settle = {**SETTLE, **(settle or {})}
    high, low = high or {}, low or {}
    rows = []
    for index in range(int(round(STOP / STEP)) + 1):
        t = index * STEP
        row = [t, VDD, line(t, CE_RISE, CE_FALL), line(t, SE_RISE, SE_FALL)]
        for point in bypass_post.POINTS:
            for name in bypass_post.OUTPUTS:
                key = bypass_post.net(point, name)
                row.append(output(t, settle[point, name, "rise"], settle[point, name, "fall"],
                                  high.get(key, 1.0), low.get(key, 0.0)))
        rows.append(row)
    return rows


def override(rows, name, start, stop, share):
    column = NAMES.index(name)
    for row in rows:
        if start <= row[0] < stop:
            row[column] = share * VDD
    return rows


def write(folder, rows):
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    (folder / bypass_post.DATA).write_text("\n".join(lines) + "\n")


def trace(rows):
    columns = list(zip(*rows))
    signals = {key: list(columns[NAMES.index(column)]) for key, column in bypass_post.COLUMNS.items()}
    return waves.Waves(list(columns[0]), signals)


def run(tmp_path, capsys, rows):
    write(tmp_path, rows)
    status = bypass_post.main(["bypass_post", str(tmp_path)])
    captured = capsys.readouterr()
    figures = {}
    for text in captured.out.splitlines():
        name, value = text.split(" = ")
        figures[name] = float(value)
    return status, figures, captured


def refused(tmp_path, capsys, rows, message):
    status, _, captured = run(tmp_path, capsys, rows)
    assert status == 1
    assert message in captured.err
    assert captured.out == ""


# NORMAL OPERATION

def test_ideal_chains(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, chain())
    assert status == 0
    for point in bypass_post.POINTS:
        for edge in bypass_post.EDGES:
            later = max(SETTLE[point, name, edge] for name in bypass_post.OUTPUTS)
            assert figures[f"t_{edge}{point}_ns"] == pytest.approx(later, abs=0.005)
    assert figures["t_settle0_ns"] == pytest.approx(3.0, abs=0.005)
    assert figures["t_settle7_ns"] == pytest.approx(6.5, abs=0.005)
    assert figures["tb_rise1_ns"] == pytest.approx(4.5 - 3.0, abs=0.005)
    assert figures["tb_fall3_ns"] == pytest.approx((4.4 - 2.2) / 3, abs=0.005)
    assert figures["tb_row1_ns"] == pytest.approx(4.5 - 3.0, abs=0.005)
    assert figures["tb_row3_ns"] == pytest.approx((5.8 - 3.0) / 3, abs=0.005)
    assert figures["tb_row7_ns"] == pytest.approx((6.5 - 3.0) / 7, abs=0.005)
    assert figures["tb_row_ns"] == figures["tb_row1_ns"]


# LATER OUTPUT AND LATER EDGE, IN BOTH ORDERS

@pytest.mark.parametrize("point", bypass_post.POINTS)
@pytest.mark.parametrize("edge", bypass_post.EDGES)
@pytest.mark.parametrize("so, co", [(9.0, 8.0), (8.0, 9.0)])
def test_later_output(tmp_path, capsys, point, edge, so, co):
    status, figures, _ = run(tmp_path, capsys, chain({(point, "so", edge): so, (point, "co", edge): co}))
    assert status == 0
    assert figures[f"t_{edge}{point}_ns"] == pytest.approx(9.0, abs=0.005)


@pytest.mark.parametrize("rise, fall, later", [(9.0, 8.0, 9.0), (8.0, 9.0, 9.0)])
def test_later_edge(tmp_path, capsys, rise, fall, later):
    status, figures, _ = run(tmp_path, capsys, chain({(7, "co", "rise"): rise, (7, "so", "fall"): fall}))
    assert status == 0
    assert figures["t_rise7_ns"] == pytest.approx(rise, abs=0.005)
    assert figures["t_fall7_ns"] == pytest.approx(fall, abs=0.005)
    assert figures["t_settle7_ns"] == pytest.approx(later, abs=0.005)


# Each chain in turn is made the slowest per row, so the worst must follow it and every other chain must
# keep its own figure.
@pytest.mark.parametrize("slowest, settle", [(1, 5.0), (3, 9.0), (7, 16.0)])
def test_slowest_chain_per_row(tmp_path, capsys, slowest, settle):
    status, figures, _ = run(tmp_path, capsys, chain({(1, "so", "rise"): 4.0, (slowest, "so", "rise"): settle}))
    assert status == 0
    expected = {1: 4.0, 3: 5.8, 7: 6.5, slowest: settle}
    for length in bypass_post.CHAINS:
        assert figures[f"t_settle{length}_ns"] == pytest.approx(expected[length], abs=0.005)
        assert figures[f"tb_row{length}_ns"] == pytest.approx((expected[length] - 3.0) / length, abs=0.005)
    assert figures["tb_row_ns"] == figures[f"tb_row{slowest}_ns"]
    assert all(figures["tb_row_ns"] > figures[f"tb_row{length}_ns"] for length in bypass_post.CHAINS
               if length != slowest)


# the adding slice's own outputs set every increment
def test_adding_slice_sets_increments(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, chain({(0, "so", "rise"): 4.0, (0, "co", "fall"): 3.0}))
    assert status == 0
    assert figures["t_settle0_ns"] == pytest.approx(4.0, abs=0.005)
    assert figures["tb_rise7_ns"] == pytest.approx((6.5 - 4.0) / 7, abs=0.005)
    assert figures["tb_fall7_ns"] == pytest.approx((5.0 - 3.0) / 7, abs=0.005)
    assert figures["tb_row1_ns"] == pytest.approx(4.5 - 4.0, abs=0.005)


# A chain that settles before the adding slice of the longest chain gives a negative increment, which
# is printed as measured.
def test_negative_increment(tmp_path, capsys):
    early = {(1, "so", "rise"): 2.0, (1, "co", "rise"): 1.8, (1, "so", "fall"): 1.5, (1, "co", "fall"): 1.6}
    status, figures, _ = run(tmp_path, capsys, chain(early))
    assert status == 0
    assert figures["tb_row1_ns"] == pytest.approx(2.0 - 3.0, abs=0.005)
    assert figures["tb_row_ns"] == figures["tb_row3_ns"]


# the output leaves the band once and comes back, so the later entry counts
def test_last_entry_counts(tmp_path, capsys):
    rows = override(chain(), "v(ch7_so7)", CE_RISE + 9 * NS, CE_RISE + 10 * NS, 0.85)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert status == 0
    assert figures["t_rise7_ns"] == pytest.approx(10.0, abs=STEP / NS)


# FINAL LEVEL JUST INSIDE AND JUST PAST 10% OF THE RAIL

@pytest.mark.parametrize("level, name, share, figure, settled, message", [
    ("high", "ch7_so7", 0.91, "t_rise7_ns", 6.5, None),
    ("high", "ch7_so7", 0.89, None, None, "CH7_SO7 ends at 0.89 of VDD after the CE rise, not within 10% of VDD"),
    ("low", "ch7_co7", 0.09, "t_fall7_ns", 5.0, None),
    ("low", "ch7_co7", 0.11, None, None, "CH7_CO7 ends at 0.11 of VDD after the CE fall, not within 10% of VSS"),
    ("high", "ch1_co1", 0.89, None, None, "CH1_CO1 ends at 0.89 of VDD after the CE rise"),
    ("low", "ch3_so3", 0.11, None, None, "CH3_SO3 ends at 0.11 of VDD after the CE fall"),
    ("high", "ch7_co0", 0.89, None, None, "CH7_CO0 ends at 0.89 of VDD after the CE rise"),
])
def test_final_level(tmp_path, capsys, level, name, share, figure, settled, message):
    status, figures, captured = run(tmp_path, capsys, chain(**{level: {name: share}}))
    if message:
        assert status == 1
        assert message in captured.err
        assert captured.out == ""
    else:
        assert status == 0
        assert figures[figure] == pytest.approx(settled, abs=0.01)


# Evaluation is judged up to GUARD before the CE fall. The synthetic output is at 90% when it settles
# and climbs 10% of VDD per 0.1 ns, so a settling 0.05 ns past the guard leaves it at 85%.
@pytest.mark.parametrize("before, passes", [(0.15, True), (0.05, False)])
def test_settling_against_guard(tmp_path, capsys, before, passes):
    late = (CE_FALL - CE_RISE) / NS - before
    status, figures, captured = run(tmp_path, capsys, chain({(3, "co", "rise"): late}))
    if passes:
        assert status == 0
        assert figures["t_rise3_ns"] == pytest.approx(late, abs=0.005)
    else:
        assert status == 1
        assert "CH3_CO3 ends at 0.85 of VDD after the CE rise" in captured.err
        assert captured.out == ""


# EDGES THAT MUST BE THERE

def test_output_high_before_evaluation(tmp_path, capsys):
    rows = override(chain(), "v(ch1_co1)", 0.0, CE_RISE + 0.5 * NS, 1.0)
    refused(tmp_path, capsys, rows, "CH1_CO1 already at 1.00 of VDD at the CE rise")


def test_output_low_before_precharge(tmp_path, capsys):
    rows = override(chain(), "v(ch3_so3)", CE_FALL - 0.05 * NS, CE_FALL + 0.5 * NS, 0.0)
    refused(tmp_path, capsys, rows, "CH3_SO3 already at 0.00 of VDD at the CE fall")


def test_se_falling_first(tmp_path, capsys):
    rows = override(chain(), "v(se)", CE_FALL - 1 * NS, SE_FALL + NS, 0.0)
    refused(tmp_path, capsys, rows, "out of the timer's order")


def test_se_rising_first(tmp_path, capsys):
    rows = override(chain(), "v(se)", CE_RISE - 0.5 * NS, SE_RISE + EDGE, 1.0)
    refused(tmp_path, capsys, rows, "out of the timer's order")


def test_second_evaluation(tmp_path, capsys):
    rows = override(chain(), "v(ce)", 40 * NS, 42 * NS, 1.0)
    refused(tmp_path, capsys, rows, "2 CE rises, expected one")


def test_no_evaluation(tmp_path, capsys):
    rows = override(chain(), "v(ce)", 0.0, STOP + NS, 0.0)
    refused(tmp_path, capsys, rows, "0 CE rises, expected one")


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, capsys):
    assert bypass_post.main(["bypass_post", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "cannot read" in captured.err
    assert captured.out == ""


def test_no_run_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert bypass_post.main(["bypass_post"]) == 1
    assert "no run folder" in capsys.readouterr().err


@pytest.mark.parametrize("case, message", [
    ("bypass_empty.dat", "holds no waveform"),
    ("bypass_header_only.dat", "holds no waveform"),
    ("bypass_garbled.dat", "line 4 is not numeric"),
    ("bypass_nan.dat", "line 3 has nan in v(ch7_so7)"),
    ("bypass_missing_column.dat", "no column v(ch7_co7)"),
])
def test_broken_file(tmp_path, capsys, case, message):
    shutil.copy(CASES / case, tmp_path / bypass_post.DATA)
    assert bypass_post.main(["bypass_post", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert message in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_output(tmp_path, capsys, value):
    rows = chain()
    rows[100][NAMES.index("v(ch3_co3)")] = value
    refused(tmp_path, capsys, rows, "in v(ch3_co3)")


# DECK AGAINST THE POST-PROCESSOR

def read_deck():
    slices, wires, probes = [], set(), []
    for text in (ROOT / "benches" / "bypass.sp").read_text().splitlines():
        fields = text.split()
        if fields[:1] and fields[0].startswith("X") and fields[-1] == "elv_bkfa":
            slices.append(dict(zip(PORTS, fields[1:-1])))
        elif fields[:1] and fields[0].startswith("C") and fields[2:] == ["0", "{cwire}"]:
            wires.add(fields[1])
        elif fields[:1] == ["wrdata"]:
            probes = fields[2:]
    return slices, wires, probes


def driving(slices, net):
    found = [pins for pins in slices if net in (pins["SO"], pins["CO"])]
    assert len(found) == 1, f"{net} has {len(found)} drivers"
    return found[0]


def loading(slices, net):
    return [pins for pins in slices if net in (pins["SI"], pins["CI"])]


# Each measured net must sit behind exactly as many bypassed slices as its point says, on a link with
# the wire capacitance, and ahead of the loading slice alone, or ahead of the rest of the longest chain
# for the adding slice's own outputs.
@pytest.mark.parametrize("point", bypass_post.POINTS)
@pytest.mark.parametrize("output", bypass_post.OUTPUTS)
def test_deck_measures_each_point(point, output):
    slices, wires, probes = read_deck()
    net = bypass_post.net(point, output)
    into, out_of = ("SI", "SO") if output == "so" else ("CI", "CO")
    assert f"v({net})" in probes
    assert net in wires

    passed, pins = 0, driving(slices, net)
    while pins["M"] == "0":
        passed += 1
        pins = driving(slices, pins[into])
    assert passed == point
    assert (pins["M"], pins["CE"], pins["SE"]) == ("vdd", "ce", "se")

    following, current = 0, net
    while True:
        taken = loading(slices, current)
        assert len(taken) == 1 and taken[0]["M"] == "0"
        current = taken[0][out_of]
        if not loading(slices, current):
            break
        following += 1
    assert following == (bypass_post.CHAINS[-1] if point == 0 else 0)


# ELMORE ESTIMATE

def test_ladder():
    capacitance = {"in": 3.0, "out": 1.0}
    # nodes of 3 + 1 + 0.5 and the loading slice's 1 past them
    assert bypass_elmore.elmore(2.0, capacitance, 0.5, 1) == pytest.approx(2.0 * 5.5)
    assert bypass_elmore.elmore(2.0, capacitance, 0.5, 2) == pytest.approx(2.0 * 10.0 + 2.0 * 5.5)
    assert bypass_elmore.elmore(1.0, capacitance, 0.0, 7) == pytest.approx(4 * 28 + 7)


@pytest.mark.parametrize("edge", bypass_post.EDGES)
def test_resistance_of_two_resistors(monkeypatch, tmp_path, edge):
    ohms = 20e3

    def resistor(corner, folder, kind, width, length, gate, drain, source=0.0):
        assert gate == pytest.approx(corner["vdd"])
        return (drain - source) / ohms

    monkeypatch.setattr(keeper, "device_current", resistor)
    found = bypass_elmore.gate_resistance("ss", edge, tmp_path)
    assert found == pytest.approx(ohms / 2, rel=0.005)


@pytest.mark.parametrize("so, co, output", [(7.0, 6.0, "so"), (6.0, 7.0, "co")])
def test_measured_picks_the_settling_output(so, co, output):
    found = bypass_elmore.measured(trace(chain({(7, "so", "rise"): so, (7, "co", "rise"): co})))
    launch = SETTLE[0, output, "rise"] * NS - 0.4 * RAMP
    assert found[:2] == (output, "rise")
    assert found[2] == pytest.approx(7.0 * NS, abs=5e-12)
    assert found[3] == pytest.approx(launch, abs=5e-12)


def test_measured_picks_the_later_edge():
    found = bypass_elmore.measured(trace(chain({(7, "co", "fall"): 8.0})))
    assert found[:2] == ("co", "fall")
    assert found[3] == pytest.approx(SETTLE[0, "co", "fall"] * NS - 0.4 * RAMP, abs=5e-12)


def test_ratio_of_chain_to_estimate():
    capacitance = {"in": 7e-15, "out": 2e-15}
    tau = bypass_elmore.elmore(10e3, capacitance, 0.5e-15, 7)
    found = bypass_elmore.compare(trace(chain()), 10e3, capacitance, 0.5e-15)
    chain_delay = 6.5 * NS - (SETTLE[0, "so", "rise"] * NS - 0.4 * RAMP)
    assert found["tau"] == pytest.approx(tau)
    assert found["ratio"] == pytest.approx(chain_delay / (math.log(10) * tau), rel=1e-3)


@pytest.mark.parametrize("ratio, passes", [(1.49, True), (1.51, False), (0.67, True), (0.66, False)])
def test_tolerance(ratio, passes):
    if passes:
        bypass_elmore.judge({"ratio": ratio})
    else:
        with pytest.raises(bypass_elmore.StudyError, match="outside a factor of 1.5"):
            bypass_elmore.judge({"ratio": ratio})


def test_wire_capacitance_of_the_bench():
    assert bypass_elmore.wire_capacitance() == pytest.approx(0.5e-15)


def test_deck_without_wire_refused(tmp_path):
    deck = tmp_path / "bypass.sp"
    deck.write_text("chain\n.param cwire = {2*cpin}\n.end\n")
    with pytest.raises(bypass_elmore.StudyError, match="no .param cwire"):
        bypass_elmore.wire_capacitance(deck)


def test_one_pin_driven_at_a_time():
    corner = keeper.corners()["tt"]
    deck, names = bypass_elmore.capacitance_deck(corner, "nokit.spice", PORTS, "co")
    assert len(names) == 2 * len(bypass_elmore.SHARES)
    sources = [text for text in deck.splitlines() if text.startswith("V") and not text.startswith("Vdd")]
    assert len(sources) == 4 * len(bypass_elmore.SHARES)
    driven = [text for text in sources if text.endswith("ac 1")]
    assert [text.split()[0] for text in driven[:2]] == ["Vci0_ci", "Vco0_co"]
    instance = next(text for text in deck.splitlines() if text.startswith("Xci0 "))
    assert instance.split()[1:] == ["0", "ci0_ci", "0", "0", "0", "0", "0", "vdd", "0", "ci0_co", "ci0_ko", "vdd", "0",
                                    "elv_bkfa"]


def fake_run(monkeypatch, tmp_path, values):
    netlist = tmp_path / "slice.spice"
    netlist.write_text(".subckt elv_bkfa " + " ".join(PORTS) + "\n.ends\n")

    def ngspice(folder, deck):
        folder.mkdir(parents=True, exist_ok=True)
        rows = []
        for frequency in (10e6, 15e6, 20e6):
            rows.append(" ".join(f"{frequency:e} {value:e}" for value in values))
        (folder / "pins.dat").write_text("\n".join(rows) + "\n")

    monkeypatch.setattr(keeper, "ngspice", ngspice)
    return netlist


def test_pin_capacitance_averaged(monkeypatch, tmp_path):
    shares = len(bypass_elmore.SHARES)
    netlist = fake_run(monkeypatch, tmp_path, [7e-15, 2e-15] * (shares - 1) + [9e-15, 4e-15])
    found = bypass_elmore.pin_capacitance(netlist, "tt", "so", tmp_path)
    assert found["SI"] == pytest.approx((7 * (shares - 1) + 9) / shares * 1e-15)
    assert found["SO"] == pytest.approx((2 * (shares - 1) + 4) / shares * 1e-15)


@pytest.mark.parametrize("first", [-7e-15, 0.0])
def test_pin_capacitance_of_wrong_sign_refused(monkeypatch, tmp_path, first):
    netlist = fake_run(monkeypatch, tmp_path, [first] + [2e-15] * (2 * len(bypass_elmore.SHARES) - 1))
    with pytest.raises(bypass_elmore.StudyError, match="not one positive value"):
        bypass_elmore.pin_capacitance(netlist, "tt", "so", tmp_path)


def test_pin_capacitance_with_missing_column_refused(monkeypatch, tmp_path):
    netlist = fake_run(monkeypatch, tmp_path, [2e-15] * (2 * len(bypass_elmore.SHARES) - 1))
    with pytest.raises(bypass_elmore.StudyError, match="fields"):
        bypass_elmore.pin_capacitance(netlist, "tt", "so", tmp_path)


def test_netlist_without_slice_refused(tmp_path):
    netlist = tmp_path / "nokit.spice"
    netlist.write_text(".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(bypass_elmore.StudyError, match="no elv_bkfa"):
        bypass_elmore.ports_of(netlist)


def test_missing_netlist_refused(tmp_path):
    with pytest.raises(bypass_elmore.StudyError, match="cannot read"):
        bypass_elmore.ports_of(tmp_path / "nokit.spice")


def test_missing_run_refused(tmp_path, capsys):
    status = bypass_elmore.main(["bypass_elmore.py", "nokit.spice", str(tmp_path), "--corner", "tt"])
    captured = capsys.readouterr()
    assert status == 1
    assert "cannot read" in captured.err
    assert captured.out == ""


def test_wrong_corner_supply_refused(tmp_path, capsys):
    write(tmp_path, chain())
    status = bypass_elmore.main(["bypass_elmore.py", "nokit.spice", str(tmp_path), "--corner", "ss"])
    assert status == 1
    assert "runs at 1.20 V" in capsys.readouterr().err


def test_unknown_corner_refused(tmp_path, capsys):
    write(tmp_path, chain())
    status = bypass_elmore.main(["bypass_elmore.py", "nokit.spice", str(tmp_path), "--corner", "ff"])
    assert status == 1
    assert "no corner ff" in capsys.readouterr().err
