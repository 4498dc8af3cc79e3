import itertools
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "study"))

import bypass_elmore  # noqa: E402
import bypass_post  # noqa: E402
from post_runs import PostRun  # noqa: E402
import keeper  # noqa: E402
import waves  # noqa: E402

NS = 1e-9
VDD = 1.2
STEP = 0.02 * NS
RAMP = 1.0 * NS         # an output's full swing
EDGE = 0.05 * NS
CE_RISE, SE_RISE, CE_FALL, SE_FALL, STOP = 1 * NS, 2 * NS, 26 * NS, 26.5 * NS, 51 * NS
PORTS = "SI CI A KI CE SE M MB SO CO KO VDD VSS".split()
NAMES = ["time", *bypass_post.COLUMNS.values()]
PATTERNS = tuple(bypass_post.PATTERNS)
LONGEST = bypass_post.LONGEST
SWITCHING = [(chain, pattern, output, point) for chain, pattern, output, point in bypass_post.NODES
             if output in bypass_post.PATTERNS[pattern]]
QUIET = [node for node in bypass_post.NODES if node not in SWITCHING]


def settling(chain, pattern, output, point, edge):
    """Settling after the CE edge in ns, unequal across every chain, pattern, output, point and edge."""
    rise = 2.0 + 0.5 * point + 0.1 * chain + {"both": 0.0, "so": 0.3, "co": 0.2}[pattern] + 0.05 * (output == "co")
    return rise if edge == "rise" else 0.6 * rise


SETTLE = {(*node, edge): settling(*node, edge) for node in SWITCHING for edge in bypass_post.EDGES}


# SYNTHETIC CHAINS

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
    """Every column of bypass.dat, high and low keyed by net, settle as SETTLE."""
    settle = {**SETTLE, **(settle or {})}
    high, low = high or {}, low or {}
    switching = [(bypass_post.net(*node), node) for node in SWITCHING]
    rows = []
    for index in range(int(round(STOP / STEP)) + 1):
        t = index * STEP
        values = {"v(vdd)": VDD, "v(ce)": line(t, CE_RISE, CE_FALL), "v(se)": line(t, SE_RISE, SE_FALL)}
        for name, node in switching:
            values[f"v({name})"] = output(t, settle[(*node, "rise")], settle[(*node, "fall")],
                                          high.get(name, 1.0), low.get(name, 0.0))
        rows.append([t] + [values.get(column, 0.0) for column in NAMES[1:]])
    return rows


POST = PostRun(bypass_post, NAMES, VDD)
override, write, run, refused = POST.override, POST.write, POST.run, POST.refused


def trace(rows):
    columns = list(zip(*rows))
    signals = {key: list(columns[NAMES.index(column)]) for key, column in bypass_post.COLUMNS.items()}
    return waves.Waves(list(columns[0]), signals)


def last(chain_length, pattern, edge, settle=SETTLE):
    return max(settle[chain_length, pattern, output, chain_length, edge] for output in bypass_post.PATTERNS[pattern])


# NORMAL OPERATION

def test_ideal_chains(tmp_path, capsys):
    status, figures, _ = run(tmp_path, capsys, chain())
    assert status == 0
    for length in bypass_post.CHAINS:
        for edge in bypass_post.EDGES:
            for pattern in PATTERNS:
                expected = last(length, pattern, edge)
                assert figures[f"t_{edge}{length}_{pattern}_ns"] == pytest.approx(expected, abs=0.005)
            worst = max(last(length, pattern, edge) for pattern in PATTERNS)
            assert figures[f"t_{edge}{length}_ns"] == pytest.approx(worst, abs=0.005)
    assert figures["t_settle7_so_ns"] == pytest.approx(2.0 + 3.5 + 0.7 + 0.3, abs=0.005)
    assert figures["t_settle7_ns"] == figures["t_settle7_so_ns"]
    for point in range(LONGEST + 1):
        assert figures[f"t_node{point}_ns"] == pytest.approx(2.0 + 0.5 * point + 0.7 + 0.3, abs=0.005)
        assert figures[f"t_so_rise{point}_from_se_ns"] == pytest.approx(1.0 + 0.5 * point + 0.7 + 0.3, abs=0.005)
        assert figures[f"t_so_fall{point}_from_se_ns"] == pytest.approx(0.6 * (2.0 + 0.5 * point + 1.0) - 0.5,
                                                                        abs=0.005)
    assert not any(name.startswith("tb_") for name in figures)


# WORST PATTERN, LATER OUTPUT AND LATER EDGE, IN EVERY ORDER

# The named pattern is made the slowest and the other two unequal below it, in both orders.
@pytest.mark.parametrize("length", bypass_post.CHAINS)
@pytest.mark.parametrize("edge", bypass_post.EDGES)
@pytest.mark.parametrize("order", list(itertools.permutations(PATTERNS)))
def test_worst_pattern(tmp_path, capsys, length, edge, order):
    times = dict(zip(order, (16.0, 15.0, 14.0)))
    settle = {(length, pattern, bypass_post.PATTERNS[pattern][0], length, edge): value
              for pattern, value in times.items()}
    status, figures, _ = run(tmp_path, capsys, chain(settle))
    assert status == 0
    for pattern, value in times.items():
        assert figures[f"t_{edge}{length}_{pattern}_ns"] == pytest.approx(value, abs=0.005)
        assert figures[f"t_settle{length}_{pattern}_ns"] == pytest.approx(value, abs=0.005)
    assert figures[f"t_{edge}{length}_ns"] == pytest.approx(16.0, abs=0.005)
    assert figures[f"t_settle{length}_ns"] == pytest.approx(16.0, abs=0.005)


@pytest.mark.parametrize("length", bypass_post.CHAINS)
@pytest.mark.parametrize("edge", bypass_post.EDGES)
@pytest.mark.parametrize("so, co", [(9.0, 8.0), (8.0, 9.0)])
def test_later_output(tmp_path, capsys, length, edge, so, co):
    settle = {(length, "both", "so", length, edge): so, (length, "both", "co", length, edge): co}
    status, figures, _ = run(tmp_path, capsys, chain(settle))
    assert status == 0
    assert figures[f"t_{edge}{length}_both_ns"] == pytest.approx(9.0, abs=0.005)
    assert figures[f"t_{edge}{length}_ns"] == pytest.approx(9.0, abs=0.005)


@pytest.mark.parametrize("rise, fall", [(9.0, 8.0), (8.0, 9.0)])
def test_later_edge(tmp_path, capsys, rise, fall):
    settle = {(7, "co", "co", 7, "rise"): rise, (7, "so", "so", 7, "fall"): fall}
    status, figures, _ = run(tmp_path, capsys, chain(settle))
    assert status == 0
    assert figures["t_rise7_ns"] == pytest.approx(rise, abs=0.005)
    assert figures["t_fall7_ns"] == pytest.approx(fall, abs=0.005)
    assert figures["t_settle7_ns"] == pytest.approx(max(rise, fall), abs=0.005)


# the output leaves the band once and comes back, so the later entry counts
def test_last_entry_counts(tmp_path, capsys):
    rows = override(chain(), "v(ch7_both_so7)", CE_RISE + 9 * NS, CE_RISE + 10 * NS, 0.85)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert status == 0
    assert figures["t_rise7_both_ns"] == pytest.approx(10.0, abs=STEP / NS)


# NODES OF THE SEVEN-ROW CHAINS

# The named node of the seven-row chains is made the slowest in one pattern, output and edge, with a
# second one below it, in both orders. The same node of a shorter chain must not count.
@pytest.mark.parametrize("point", [0, 3, 7])
@pytest.mark.parametrize("first, second", [
    (("so", "so", "rise"), ("co", "co", "fall")),
    (("co", "co", "fall"), ("so", "so", "rise")),
    (("both", "co", "rise"), ("both", "so", "rise")),
    (("both", "so", "fall"), ("co", "co", "rise")),
])
def test_node_worst(tmp_path, capsys, point, first, second):
    (pattern, output, edge), (other, other_output, other_edge) = first, second
    settle = {(LONGEST, pattern, output, point, edge): 15.0, (LONGEST, other, other_output, point, other_edge): 14.0,
              (3, pattern, output, min(point, 3), edge): 20.0}
    status, figures, _ = run(tmp_path, capsys, chain(settle))
    assert status == 0
    assert figures[f"t_node{point}_ns"] == pytest.approx(15.0, abs=0.005)


# Only the patterns in which SO switches count, and SE leads by 1 ns on the rise and 0.5 ns on the fall.
@pytest.mark.parametrize("edge, lead", [("rise", 1.0), ("fall", 0.5)])
@pytest.mark.parametrize("so, both", [(9.0, 8.0), (8.0, 9.0)])
def test_so_from_se(tmp_path, capsys, edge, lead, so, both):
    settle = {(LONGEST, "so", "so", 4, edge): so, (LONGEST, "both", "so", 4, edge): both,
              (LONGEST, "co", "co", 4, edge): 12.0}
    status, figures, _ = run(tmp_path, capsys, chain(settle))
    assert status == 0
    assert figures[f"t_so_{edge}4_from_se_ns"] == pytest.approx(9.0 - lead, abs=0.005)
    assert figures["t_node4_ns"] == pytest.approx(12.0, abs=0.005)


# QUIET OUTPUTS JUST INSIDE AND JUST PAST 10% OF VDD

@pytest.mark.parametrize("name, share, passes", [
    ("ch7_so_co7", 0.09, True),
    ("ch7_so_co7", 0.11, False),
    ("ch7_co_so3", -0.09, True),
    ("ch7_co_so3", -0.11, False),
    ("ch1_co_so0", 0.11, False),
    ("ch3_so_co2", 0.11, False),
])
def test_quiet_output(tmp_path, capsys, name, share, passes):
    rows = override(chain(), f"v({name})", CE_RISE + 3 * NS, CE_RISE + 4 * NS, share)
    status, figures, captured = run(tmp_path, capsys, rows)
    if passes:
        assert status == 0
        assert figures["t_settle7_ns"] == pytest.approx(6.5, abs=0.005)
    else:
        assert status == 1
        assert f"{name.upper()} should stay at VSS but reaches 0.11 of VDD off it, more than 10%" in captured.err
        assert captured.out == ""


# a quiet output that rises with its neighbour, as a chain with the wrong pattern would
def test_quiet_output_switching(tmp_path, capsys):
    rows = chain()
    column, source = NAMES.index("v(ch7_co_so7)"), NAMES.index("v(ch7_co_co7)")
    for row in rows:
        row[column] = row[source]
    refused(tmp_path, capsys, rows, "CH7_CO_SO7 should stay at VSS but reaches 1.00 of VDD")


# NODES JUST INSIDE AND JUST PAST THE SETTLING BAND

@pytest.mark.parametrize("level, name, share, message", [
    ("high", "ch7_so_so7", 0.91, None),
    ("high", "ch7_so_so7", 0.89, "CH7_SO_SO7 ends at 0.89 of VDD after the CE rise, not within 10% of VDD"),
    ("low", "ch7_co_co7", 0.09, None),
    ("low", "ch7_co_co7", 0.11, "CH7_CO_CO7 ends at 0.11 of VDD after the CE fall, not within 10% of VSS"),
    ("high", "ch7_both_co3", 0.91, None),
    ("high", "ch7_both_co3", 0.89, "CH7_BOTH_CO3 ends at 0.89 of VDD after the CE rise"),
    ("low", "ch3_so_so1", 0.11, "CH3_SO_SO1 ends at 0.11 of VDD after the CE fall"),
    ("high", "ch1_co_co0", 0.89, "CH1_CO_CO0 ends at 0.89 of VDD after the CE rise"),
])
def test_final_level(tmp_path, capsys, level, name, share, message):
    status, figures, captured = run(tmp_path, capsys, chain(**{level: {name: share}}))
    if message:
        assert status == 1
        assert message in captured.err
        assert captured.out == ""
    else:
        assert status == 0
        assert figures["t_settle7_ns"] == pytest.approx(6.5, abs=0.005)


# A dip of an inner node after it has settled moves its settling only when it leaves the band.
@pytest.mark.parametrize("share, settled", [(0.91, 2.0 + 1.5 + 0.7 + 0.3), (0.89, 10.0)])
def test_inner_node_dip(tmp_path, capsys, share, settled):
    rows = override(chain(), "v(ch7_so_so3)", CE_RISE + 9 * NS, CE_RISE + 10 * NS, share)
    status, figures, _ = run(tmp_path, capsys, rows)
    assert status == 0
    assert figures["t_node3_ns"] == pytest.approx(settled, abs=STEP / NS)


# Evaluation is judged up to GUARD before the CE fall. The synthetic output is at 90% when it settles
# and climbs 10% of VDD per 0.1 ns, so a settling 0.05 ns past the guard leaves it at 85%.
@pytest.mark.parametrize("before, passes", [(0.15, True), (0.05, False)])
def test_settling_against_guard(tmp_path, capsys, before, passes):
    late = (CE_FALL - CE_RISE) / NS - before
    status, figures, captured = run(tmp_path, capsys, chain({(3, "co", "co", 3, "rise"): late}))
    if passes:
        assert status == 0
        assert figures["t_rise3_co_ns"] == pytest.approx(late, abs=0.005)
    else:
        assert status == 1
        assert "CH3_CO_CO3 ends at 0.85 of VDD after the CE rise" in captured.err
        assert captured.out == ""


# EDGES THAT MUST BE THERE

def test_output_high_before_evaluation(tmp_path, capsys):
    rows = override(chain(), "v(ch1_both_co1)", 0.0, CE_RISE + 0.5 * NS, 1.0)
    refused(tmp_path, capsys, rows, "CH1_BOTH_CO1 already at 1.00 of VDD at the CE rise")


def test_output_low_before_precharge(tmp_path, capsys):
    rows = override(chain(), "v(ch3_so_so3)", CE_FALL - 0.05 * NS, CE_FALL + 0.5 * NS, 0.0)
    refused(tmp_path, capsys, rows, "CH3_SO_SO3 already at 0.00 of VDD at the CE fall")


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
    POST.missing_file(tmp_path, capsys)


def test_no_run_folder(monkeypatch, capsys):
    POST.no_run_folder(monkeypatch, capsys)


@pytest.mark.parametrize("case, message", [
    ("bypass_empty.dat", "holds no waveform"),
    ("bypass_header_only.dat", "holds no waveform"),
    ("bypass_garbled.dat", "line 4 is not numeric"),
    ("bypass_nan.dat", "line 3 has nan in v(ch7_so_so7)"),
    ("bypass_missing_column.dat", "no column v(ch7_co_co7)"),
])
def test_broken_file(tmp_path, capsys, case, message):
    POST.broken_file(tmp_path, capsys, CASES / case, message)


@pytest.mark.parametrize("name", ["v(ch3_both_co3)", "v(ch7_co_so5)"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_output(tmp_path, capsys, name, value):
    rows = chain()
    rows[100][NAMES.index(name)] = value
    refused(tmp_path, capsys, rows, f"in {name}")


# an inner node left out of the file
def test_inner_node_missing(tmp_path, capsys):
    column = NAMES.index("v(ch7_so_co4)")
    names = NAMES[:column] + NAMES[column + 1:]
    rows = [row[:column] + row[column + 1:] for row in chain()]
    lines = [" ".join(names)] + [" ".join(f"{value:.7e}" for value in row) for row in rows]
    (tmp_path / bypass_post.DATA).write_text("\n".join(lines) + "\n")
    assert bypass_post.main(["bypass_post", str(tmp_path)]) == 1
    captured = capsys.readouterr()
    assert "no column v(ch7_so_co4)" in captured.err
    assert captured.out == ""


# DECK AGAINST THE POST-PROCESSOR

def read_deck():
    slices, wires, probes = [], set(), []
    lines = []
    for text in (ROOT / "benches" / "bypass.sp").read_text().splitlines():
        if text.startswith("+") and lines:
            lines[-1] += " " + text[1:]
        else:
            lines.append(text)
    for text in lines:
        fields = text.split()
        if fields[:1] and fields[0].startswith("X") and fields[-1] == "elv_bkfa":
            slices.append(dict(zip(PORTS, fields[1:-1])))
        elif fields[:1] and fields[0].startswith("C") and fields[2:] == ["0", "{cwire}"]:
            wires.add(fields[1])
        elif fields[:1] == ["wrdata"]:
            probes = fields[2:]
    return slices, wires, probes


def driving(slices, net):
    found = [pins for pins in slices if net in (pins["SO"], pins["CO"], pins["KO"])]
    assert len(found) == 1, f"{net} has {len(found)} drivers"
    return found[0]


def loading(slices, net):
    return [pins for pins in slices if net in (pins["SI"], pins["CI"])]


def test_deck_writes_every_node():
    _, _, probes = read_deck()
    assert sorted(probes) == sorted(bypass_post.COLUMNS.values())


# Each node must sit behind exactly as many bypassed slices as its point says, on a link with the wire
# capacitance, after an adding slice with the inputs of its pattern, and ahead of the rest of its own
# chain and one loading slice.
@pytest.mark.parametrize("node", bypass_post.NODES, ids=lambda node: bypass_post.net(*node))
def test_deck_measures_each_node(node):
    slices, wires, _ = read_deck()
    length, pattern, output, point = node
    net = bypass_post.net(*node)
    into, out_of = ("SI", "SO") if output == "so" else ("CI", "CO")
    assert net in wires

    passed, pins = 0, driving(slices, net)
    while pins["M"] == "0":
        passed += 1
        pins = driving(slices, pins[into])
    assert passed == point
    assert (pins["M"], pins["CE"], pins["SE"], pins["A"]) == ("vdd", "ce", "se", "0")
    assert pins["SI"] == ("0" if pattern == "co" else "vdd")
    assert pins["CI"] == "0"
    if pattern == "so":
        assert pins["KI"] == "0"
    else:
        neighbour = driving(slices, pins["KI"])
        assert (neighbour["SI"], neighbour["CI"], neighbour["M"], neighbour["CE"]) == ("vdd", "vdd", "vdd", "ce")

    following, current = 0, net
    while True:
        taken = loading(slices, current)
        assert len(taken) == 1 and taken[0]["M"] == "0"
        following += 1
        current = taken[0][out_of]
        if not loading(slices, current):
            break
    assert following == length - point + 1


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


def launch(pattern, output, edge):
    return SETTLE[LONGEST, pattern, output, 0, edge] * NS - 0.4 * RAMP


# The named pattern and output of the seven-row chains is made the slowest, with the others unequal below it.
@pytest.mark.parametrize("slowest", [("so", "so"), ("co", "co"), ("both", "so"), ("both", "co")])
def test_measured_picks_the_worst_pattern(slowest):
    keys = [("so", "so"), ("co", "co"), ("both", "so"), ("both", "co")]
    keys.remove(slowest)
    settle = {(LONGEST, *slowest, LONGEST, "rise"): 12.0}
    settle.update({(LONGEST, *key, LONGEST, "rise"): 11.0 - 0.5 * index for index, key in enumerate(keys)})
    found = bypass_elmore.measured(trace(chain(settle)))
    assert found[:3] == (*slowest, "rise")
    assert found[3] == pytest.approx(12.0 * NS, abs=5e-12)
    assert found[4] == pytest.approx(launch(*slowest, "rise"), abs=5e-12)


@pytest.mark.parametrize("rise, fall, edge", [(9.0, 8.0, "rise"), (8.0, 9.0, "fall")])
def test_measured_picks_the_later_edge(rise, fall, edge):
    settle = {(LONGEST, "co", "co", LONGEST, "rise"): rise, (LONGEST, "co", "co", LONGEST, "fall"): fall}
    found = bypass_elmore.measured(trace(chain(settle)))
    assert found[:3] == ("co", "co", edge)
    assert found[4] == pytest.approx(launch("co", "co", edge), abs=5e-12)


def test_ratio_of_chain_to_estimate():
    capacitance = {"in": 7e-15, "out": 2e-15}
    tau = bypass_elmore.elmore(10e3, capacitance, 0.5e-15, 7)
    found = bypass_elmore.compare(trace(chain()), 10e3, capacitance, 0.5e-15)
    chain_delay = 6.5 * NS - launch("so", "so", "rise")
    assert (found["pattern"], found["output"], found["edge"]) == ("so", "so", "rise")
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
    assert bypass_elmore.wire_capacitance() == pytest.approx(0.5e-15, rel=1e-9, abs=0)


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
    assert found["SI"] == pytest.approx((7 * (shares - 1) + 9) / shares * 1e-15, rel=1e-9, abs=0)
    assert found["SO"] == pytest.approx((2 * (shares - 1) + 4) / shares * 1e-15, rel=1e-9, abs=0)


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
