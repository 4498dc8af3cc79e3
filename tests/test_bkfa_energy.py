import math
import re
import sys
from pathlib import Path

import pytest

# test_bkfa_post puts benches/ on the path and reads a deck's parameters
import test_bkfa_post as bench

import bkfa_energy_post as post  # noqa: E402
from post_runs import PostRun  # noqa: E402
import waves  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
DECK_PATH = ROOT / "benches" / "bkfa_energy.sp"
DECK = bench.deck_params(DECK_PATH)
VDD = 1.2
STEP = 25e-12
FC = 1e-15
NAMES = ["time", "v(vdd)", "v(window)", "v(si)", "v(ci)", "v(a)", "v(ki)", "v(m)", "v(mb)", "v(ce)", "v(se)",
         "v(so)", "v(co)", "v(ko)", "v(xdut.sum)", "v(xdut.xc)", "v(xdut.xs)", "i(vdd)", "i(vce)", "i(vse)",
         "v(bypass_si)", "v(bypass_ci)", "v(bypass_so)", "v(bypass_co)", "v(bypass_ko)", "i(vbypass)",
         "i(vbypass_si)", "i(vbypass_ci)", "i(vref_si)", "i(vref_ci)", "v(toggle_m)", "v(toggle_mb)",
         "v(toggle_a)", "v(toggle_so)", "v(toggle_co)", "v(toggle_ko)", "i(vtoggle)", "i(vtoggle_m)",
         "i(vtoggle_mb)", "i(vtoggle_a)"]


# DECK TIMING IN STEPS

def steps(name):
    count = DECK[name] / STEP
    assert count == pytest.approx(round(count)), f"{name} is not a whole number of steps"
    return round(count)


FRAME = steps("tframe")
IN_RISE, IN_FALL = steps("in_rise"), steps("in_fall")
CE_RISE, CE_FALL = steps("ce_rise"), steps("ce_fall")
SE_RISE, SE_FALL = steps("se_rise"), steps("se_fall")
DELAY = 8           # steps from an edge to the ideal slice's response
BUMP = 2            # steps of each current pulse
FRAMES = 10
END = FRAMES * FRAME + IN_RISE + 2  # the window has risen for an eleventh frame
ADDING = {2 + index: key for index, key in enumerate(post.STATES)}
BYPASS = {0: "si", 1: "ci"}
TOGGLES = [frame * FRAME + IN_RISE for frame in (1, 2, 3)]  # steps where M rises, falls and rises
A_FRAMES = {0: "dormant", 4: "adding"}


def frame_start(frame):
    """Time of the window rise that opens a frame, where the post starts it."""
    return (frame * FRAME + IN_RISE) * STEP


def key_frame(key):
    return next(frame for frame, found in ADDING.items() if found == key)


# IDEAL RUN
# Each source delivers its charge as a current pulse of BUMP steps just after its edges, and the supplies
# draw theirs after the precharge, so every figure is known exactly.

class Charges:
    def __init__(self):
        self.slice = {key: (1 + index) * FC for index, key in enumerate(post.STATES)}
        self.ce = {key: 10 * FC for key in post.STATES}
        self.se = {key: 12 * FC for key in post.STATES}
        self.returned = 1 * FC     # pushed back into CE when SE rises
        self.pulse = {"si": 15 * FC, "ci": 17 * FC}
        self.bypass_supply = {"si": 2 * FC, "ci": 3 * FC}
        self.next_input = {"si": 5 * FC, "ci": 6 * FC}  # the lone next slice's input
        self.toggle = {"m": 13 * FC, "mb": 11 * FC}
        self.toggle_supply = {"m": 0.5 * FC, "mb": 1.5 * FC}
        self.a = {"dormant": 4 * FC, "adding": 4.5 * FC}
        self.a_supply = {"dormant": 2 * FC, "adding": 0.25 * FC}

    def lines(self, key):
        return self.ce[key] - self.returned + self.se[key]


def bump(offset, edge, charge):
    """Current of a source delivering charge over the BUMP steps after an edge."""
    return -charge / (BUMP * STEP) if edge < offset <= edge + BUMP else 0.0


def high(offset, rise, fall):
    return VDD if rise < offset <= fall else 0.0


def sample(index, charges):
    frame, offset = divmod(index, FRAME)
    row = dict.fromkeys(NAMES, 0.0)
    row["time"] = index * STEP
    row["v(vdd)"] = VDD
    row["v(m)"] = VDD
    row["v(xdut.xc)"] = row["v(xdut.xs)"] = VDD
    row["v(window)"] = high(offset, IN_RISE, IN_FALL)

    key = ADDING.get(frame)
    if key:
        si, ci, a = key
        for name, bit in (("v(si)", si), ("v(ci)", ci), ("v(a)", a)):
            row[name] = bit * high(offset, IN_RISE + 1, IN_FALL + 1)
        row["v(ce)"] = high(offset, CE_RISE, CE_FALL)
        row["v(se)"] = high(offset, SE_RISE, SE_FALL)
        if si + ci + a >= 2:
            row["v(xdut.xc)"] = VDD - high(offset, CE_RISE + DELAY, SE_FALL + DELAY)
        if (si + ci + a) % 2:
            row["v(xdut.xs)"] = VDD - high(offset, SE_RISE + DELAY, SE_FALL + DELAY)
        row["v(ko)"] = VDD - row["v(xdut.xc)"]
        row["v(xdut.sum)"] = row["v(so)"] = VDD - row["v(xdut.xs)"]
        row["i(vdd)"] = bump(offset, SE_FALL + DELAY, charges.slice[key])
        row["i(vce)"] = (bump(offset, CE_RISE, charges.ce[key]) + bump(offset, SE_RISE, -charges.returned)
                         - bump(offset, CE_FALL, charges.ce[key] - charges.returned))
        row["i(vse)"] = bump(offset, SE_RISE, charges.se[key]) - bump(offset, SE_FALL, charges.se[key])

    line = BYPASS.get(frame)
    if line:
        output = post.OUTPUT[line]
        row[f"v(bypass_{line})"] = high(offset, IN_RISE, IN_FALL)
        row[f"v(bypass_{output})"] = high(offset, IN_RISE + DELAY, IN_FALL + DELAY)
        charge = charges.pulse[line]
        row[f"i(vbypass_{line})"] = bump(offset, IN_RISE, charge) - bump(offset, IN_FALL, charge)
        row["i(vbypass)"] = bump(offset, IN_RISE + DELAY, charges.bypass_supply[line])
        reference = charges.next_input[line]
        row[f"i(vref_{line})"] = bump(offset, IN_RISE, reference) - bump(offset, IN_FALL, reference)

    first, second, third = TOGGLES
    row["v(toggle_m)"] = VDD if first < index <= second or index > third else 0.0
    row["v(toggle_mb)"] = VDD - row["v(toggle_m)"]
    rising = {"m": (first, third), "mb": (second,)}
    for line, other in (("m", "mb"), ("mb", "m")):
        for edge in rising[line]:
            row[f"i(vtoggle_{line})"] += bump(index, edge, charges.toggle[line])
            row[f"i(vtoggle_{other})"] -= bump(index, edge, charges.toggle[other])
    if frame in (1, 2):
        line = "m" if frame == 1 else "mb"
        row["i(vtoggle)"] = bump(offset, IN_RISE + DELAY, charges.toggle_supply[line])

    a_row = A_FRAMES.get(frame)
    if a_row:
        row["v(toggle_a)"] = high(offset, IN_RISE, IN_FALL)
        charge = charges.a[a_row]
        row["i(vtoggle_a)"] = bump(offset, IN_RISE, charge) - bump(offset, IN_FALL, charge)
        row["i(vtoggle)"] = bump(offset, IN_FALL + DELAY, charges.a_supply[a_row])
    return [row[name] for name in NAMES]


def ideal(charges=None):
    charges = charges or Charges()
    return [sample(index, charges) for index in range(END + 1)]


BASE = ideal()


def copy():
    return [list(row) for row in BASE]


def at(frame, offset):
    """Seconds from a frame's start in the deck, where the window rises IN_RISE later."""
    return (frame * FRAME) * STEP + offset


POST = PostRun(post, NAMES, VDD)
override, write, run = POST.override, POST.write, POST.run
passes, refused, judged = POST.passes, POST.refused, POST.judged


def fj(charge):
    """The figure that a charge gives, within the rounding of the printed value."""
    return pytest.approx(VDD * charge / FC, abs=1e-3)


# DECK

def test_deck_keeps_the_row_timer_order():
    assert DECK["in_rise"] < DECK["ce_rise"] < DECK["se_rise"] < DECK["ce_fall"] < DECK["se_fall"]
    assert DECK["se_fall"] < DECK["in_fall"] < DECK["tframe"]


def test_deck_runs_past_the_eleventh_window_rise():
    stop = re.search(r"^tran\s+\S+\s+([0-9.]+)n\s*$", DECK_PATH.read_text(), re.MULTILINE)
    assert stop, "no tran line"
    crossing = FRAMES * DECK["tframe"] + DECK["in_rise"] + DECK["tedge"] / 2
    assert float(stop.group(1)) * 1e-9 > crossing


# NORMAL OPERATION

def test_ideal_figures(tmp_path, capsys):
    charges = Charges()
    figures = passes(tmp_path, capsys, copy())
    for key in post.STATES:
        assert figures[f"e_add_s{post.state(key)}_fJ"] == fj(charges.slice[key])
    slices = list(charges.slice.values())
    assert figures["e_add_min_fJ"] == fj(min(slices))
    assert figures["e_add_max_fJ"] == fj(max(slices))
    assert figures["e_add_avg_fJ"] == fj(sum(slices) / 8)
    assert figures["e_ce_fJ"] == fj(9 * FC)
    assert figures["e_se_fJ"] == fj(12 * FC)
    for name in ("e_lines_fJ", "e_lines_min_fJ", "e_lines_max_fJ"):
        assert figures[name] == fj(21 * FC)
    assert figures["e_bypass_si_fJ"] == fj(12 * FC)
    assert figures["e_bypass_ci_fJ"] == fj(14 * FC)
    assert figures["e_bypass_fJ"] == fj(14 * FC)
    assert figures["e_next_si_fJ"] == fj(5 * FC)
    assert figures["e_next_ci_fJ"] == fj(6 * FC)
    assert figures["e_toggle_m_fJ"] == fj(13.5 * FC)
    assert figures["e_toggle_mb_fJ"] == fj(12.5 * FC)
    assert figures["e_toggle_fJ"] == fj(13 * FC)
    assert figures["e_a_dormant_fJ"] == fj(6 * FC)
    assert figures["e_a_adding_fJ"] == fj(4.75 * FC)
    assert figures["e_a_rise_fJ"] == fj(6 * FC)


def test_state_names_follow_si_ci_a():
    assert post.state((1, 0, 1)) == "101"
    assert len(set(post.STATES)) == 8


# a charge in the last step of a frame belongs to it, and one just after the window rise to the next
@pytest.mark.parametrize("late, figure", [(-STEP, "e_add_s000_fJ"), (STEP, "e_add_s100_fJ")])
def test_frame_bounds(tmp_path, capsys, late, figure):
    rows = copy()
    column = NAMES.index("i(vdd)")
    edge = frame_start(key_frame((1, 0, 0)))
    for row in rows:
        if abs(row[0] - (edge + late)) < STEP / 2:
            row[column] = -10 * FC / STEP
    figures = passes(tmp_path, capsys, rows)
    base = {"e_add_s000_fJ": 1 * FC, "e_add_s100_fJ": 2 * FC}[figure]
    assert figures[figure] == fj(base + 10 * FC)


# WORST AND LEAST, IN BOTH ORDERS

@pytest.mark.parametrize("first, second", [(30, 29), (29, 30)])
def test_largest_slice(tmp_path, capsys, first, second):
    charges = Charges()
    charges.slice[(1, 1, 0)] = first * FC
    charges.slice[(0, 0, 1)] = second * FC
    assert passes(tmp_path, capsys, ideal(charges))["e_add_max_fJ"] == fj(30 * FC)


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_least_slice(tmp_path, capsys, first, second):
    charges = Charges()
    charges.slice[(1, 0, 1)] = first * FC
    charges.slice[(0, 1, 1)] = second * FC
    assert passes(tmp_path, capsys, ideal(charges))["e_add_min_fJ"] == fj(0.2 * FC)


@pytest.mark.parametrize("first, second", [(14, 13), (13, 14)])
def test_largest_and_least_lines(tmp_path, capsys, first, second):
    charges = Charges()
    charges.se[(1, 0, 0)] = first * FC
    charges.se[(1, 1, 1)] = second * FC
    charges.ce[(0, 1, 0)] = 9 * FC
    charges.ce[(0, 0, 1)] = 9.5 * FC
    figures = passes(tmp_path, capsys, ideal(charges))
    assert figures["e_lines_max_fJ"] == fj(23 * FC)
    assert figures["e_lines_min_fJ"] == fj(20 * FC)
    lines = [charges.lines(key) for key in post.STATES]
    assert figures["e_lines_fJ"] == fj(sum(lines) / 8)


@pytest.mark.parametrize("si, ci", [(21, 19), (19, 21)])
def test_larger_bypass_pulse(tmp_path, capsys, si, ci):
    charges = Charges()
    charges.pulse = {"si": si * FC, "ci": ci * FC}
    charges.bypass_supply = {"si": 1 * FC, "ci": 1 * FC}
    charges.next_input = {"si": 4 * FC, "ci": 4 * FC}
    figures = passes(tmp_path, capsys, ideal(charges))
    assert figures["e_bypass_si_fJ"] == fj((si + 1 - 4) * FC)
    assert figures["e_bypass_ci_fJ"] == fj((ci + 1 - 4) * FC)
    assert figures["e_bypass_fJ"] == fj(18 * FC)


# the next slice's input taken off the pulse, just past the whole pulse and just short of it
@pytest.mark.parametrize("reference, status", [(18, 0), (20, 1)])
def test_next_input_taken_off(tmp_path, capsys, reference, status):
    charges = Charges()
    charges.pulse = {"si": 17 * FC, "ci": 17 * FC}
    charges.bypass_supply = {"si": 2 * FC, "ci": 2 * FC}
    charges.next_input = {"si": reference * FC, "ci": 1 * FC}
    judged(tmp_path, capsys, ideal(charges), status, "bypassed SI pulse energy")


def test_next_input_that_draws_nothing_refused(tmp_path, capsys):
    charges = Charges()
    charges.next_input = {"si": 5 * FC, "ci": 0.0}
    refused(tmp_path, capsys, ideal(charges), "next slice's CI input energy")


# each toggle direction is named for the line that rises, the toggle figure is their average, and the A
# figure is the larger of the two rows
@pytest.mark.parametrize("kind, names, first, second, summary, value", [
    ("toggle", ("m", "mb"), 16, 15, "e_toggle_fJ", 15.5),
    ("toggle", ("m", "mb"), 15, 16, "e_toggle_fJ", 15.5),
    ("a", ("dormant", "adding"), 6, 5, "e_a_rise_fJ", 6),
    ("a", ("dormant", "adding"), 5, 6, "e_a_rise_fJ", 6),
])
def test_both_orders(tmp_path, capsys, kind, names, first, second, summary, value):
    charges = Charges()
    setattr(charges, kind, {names[0]: first * FC, names[1]: second * FC})
    setattr(charges, f"{kind}_supply", dict.fromkeys(names, 0.0))
    figures = passes(tmp_path, capsys, ideal(charges))
    assert figures[f"e_{kind}_{names[0]}_fJ"] == fj(first * FC)
    assert figures[f"e_{kind}_{names[1]}_fJ"] == fj(second * FC)
    assert figures[summary] == fj(value * FC)


# LEVELS JUST INSIDE AND JUST PAST 10% OF VDD

# SI CI A = 111 evaluates both nodes, and the frame ends at the next window rise
@pytest.mark.parametrize("name, share, status", [
    ("v(xdut.xc)", 0.91, 0), ("v(xdut.xc)", 0.89, 1),
    ("v(xdut.xs)", 0.91, 0), ("v(xdut.xs)", 0.89, 1),
    ("v(xdut.sum)", 0.09, 0), ("v(xdut.sum)", 0.11, 1),
    ("v(ko)", 0.09, 0), ("v(ko)", 0.11, 1),
    ("v(so)", 0.09, 0), ("v(so)", 0.11, 1),
])
def test_precharged_at_frame_end(tmp_path, capsys, name, share, status):
    frame = key_frame((1, 1, 1))
    end = frame_start(frame + 1)
    rows = override(copy(), name, end - 0.5e-9, end + STEP, share)
    judged(tmp_path, capsys, rows, status, "not precharged at the frame end")


# the first adding frame follows a bypass frame, which does not look at the adding slice
@pytest.mark.parametrize("share, status", [(0.91, 0), (0.89, 1)])
def test_precharged_at_frame_start(tmp_path, capsys, share, status):
    start = frame_start(key_frame((0, 0, 0)))
    rows = override(copy(), "v(xdut.xc)", start - STEP, start + STEP, share)
    judged(tmp_path, capsys, rows, status, "not precharged at the frame start")


@pytest.mark.parametrize("name, share, status", [
    ("v(ko)", 0.91, 0), ("v(ko)", 0.89, 1), ("v(so)", 0.91, 0), ("v(so)", 0.89, 1),
])
def test_evaluated_outputs(tmp_path, capsys, name, share, status):
    frame = key_frame((1, 1, 1))
    sample = at(frame, CE_FALL * STEP) - post.GUARD
    rows = override(copy(), name, sample - 0.1e-9, sample + 0.05e-9, share)
    judged(tmp_path, capsys, rows, status, "expected 1 after evaluation")


@pytest.mark.parametrize("share, status", [(0.09, 0), (0.11, 1)])
def test_inputs_back_at_zero(tmp_path, capsys, share, status):
    end = frame_start(key_frame((0, 0, 1)) + 1)
    rows = override(copy(), "v(a)", end - 0.5e-9, end + STEP, share)
    judged(tmp_path, capsys, rows, status, "A at 0.11 of VDD")


@pytest.mark.parametrize("share, status", [(0.91, 0), (0.89, 1)])
def test_bypassed_output_follows(tmp_path, capsys, share, status):
    sample = at(0, IN_FALL * STEP) - post.GUARD
    rows = override(copy(), "v(bypass_so)", sample - 0.1e-9, sample + 0.05e-9, share)
    judged(tmp_path, capsys, rows, status, "BYPASS_SO at 0.89 of VDD")


@pytest.mark.parametrize("share, status", [(0.09, 0), (0.11, 1)])
def test_bypassed_ko_stays_low(tmp_path, capsys, share, status):
    rows = override(copy(), "v(bypass_ko)", at(1, 3e-9), at(1, 3.2e-9), share)
    judged(tmp_path, capsys, rows, status, "bypassed KO rose")


@pytest.mark.parametrize("share, status", [(0.09, 0), (0.11, 1)])
def test_one_bypassed_input_at_a_time(tmp_path, capsys, share, status):
    rows = override(copy(), "v(bypass_ci)", at(0, 3e-9), at(0, 3.2e-9), share)
    judged(tmp_path, capsys, rows, status, "bypassed SI and CI both moved")


@pytest.mark.parametrize("name", ["v(toggle_so)", "v(toggle_co)", "v(toggle_ko)"])
@pytest.mark.parametrize("share, status", [(0.09, 0), (0.11, 1)])
def test_toggled_outputs_stay_low(tmp_path, capsys, name, share, status):
    rows = override(copy(), name, at(2, 3e-9), at(2, 3.2e-9), share)
    judged(tmp_path, capsys, rows, status, f"toggled {name[9:11].upper()} rose")


@pytest.mark.parametrize("share, status", [(0.09, 0), (0.11, 1)])
def test_select_held_during_a_pulse(tmp_path, capsys, share, status):
    rows = override(copy(), "v(toggle_m)", at(0, 8e-9), at(0, 8.2e-9), share)
    judged(tmp_path, capsys, rows, status, "TOGGLE_M not held at 0")


# EDGE START AND SIGN

@pytest.mark.parametrize("share, start", [(0.0009, 2), (0.0011, 1)])
def test_edge_start(share, start):
    trace = waves.Waves([0.0, 1.0, 2.0, 3.0], {"vdd": [VDD] * 4, "ce": [0.0, 0.0, share * VDD, VDD]})
    assert post.edge_start(trace, "ce", 2.5, True) == start


def test_edge_that_never_sat_on_its_rail():
    trace = waves.Waves([0.0, 1.0, 2.0], {"vdd": [VDD] * 3, "ce": [0.2 * VDD, 0.3 * VDD, VDD]})
    with pytest.raises(waves.BenchError, match="never sat at its rail"):
        post.edge_start(trace, "ce", 1.5, True)


@pytest.mark.parametrize("energy, ok", [(1e-21, True), (0.0, False), (-1e-21, False), (math.nan, False)])
def test_positive(energy, ok):
    if ok:
        post.positive(energy, "test")
    else:
        with pytest.raises(waves.BenchError, match="expected more than 0"):
            post.positive(energy, "test")


def test_reversed_supply_refused(tmp_path, capsys):
    column = NAMES.index("i(vdd)")
    rows = copy()
    for row in rows:
        row[column] = -row[column]
    refused(tmp_path, capsys, rows, "average slice energy")


def test_one_state_below_zero_accepted(tmp_path, capsys):
    charges = Charges()
    charges.slice[(0, 0, 0)] = -0.05 * FC
    assert passes(tmp_path, capsys, ideal(charges))["e_add_min_fJ"] == fj(-0.05 * FC)


@pytest.mark.parametrize("returned, status", [(9.9, 0), (10.1, 1)])
def test_ce_energy_above_zero(tmp_path, capsys, returned, status):
    charges = Charges()
    charges.returned = returned * FC
    if status:
        refused(tmp_path, capsys, ideal(charges), "CE energy after")
    else:
        assert passes(tmp_path, capsys, ideal(charges))["e_ce_fJ"] == fj(0.1 * FC)


@pytest.mark.parametrize("line, name", [("m", "M"), ("mb", "MB")])
def test_toggle_that_draws_nothing_refused(tmp_path, capsys, line, name):
    charges = Charges()
    charges.toggle[line] = 0.0
    charges.toggle_supply[line] = 0.0
    refused(tmp_path, capsys, ideal(charges), f"toggle energy with {name} rising")


def test_a_pulse_that_draws_nothing_refused(tmp_path, capsys):
    charges = Charges()
    charges.a["adding"] = 0.0
    charges.a_supply["adding"] = 0.0
    refused(tmp_path, capsys, ideal(charges), "A pulse energy in the adding row")


# FRAMES AND ORDER

def test_se_falling_first_refused(tmp_path, capsys):
    frame = key_frame((1, 0, 0))
    rows = override(copy(), "v(ce)", at(frame, CE_FALL * STEP), at(frame, (SE_FALL + 4) * STEP), 1.0)
    refused(tmp_path, capsys, rows, "out of the row timer's order")


@pytest.mark.parametrize("name, share", [("v(m)", 0.0), ("v(mb)", 1.0), ("v(ki)", 1.0)])
def test_wrong_select_refused(tmp_path, capsys, name, share):
    frame = key_frame((0, 1, 0))
    rows = override(copy(), name, at(frame, 0), at(frame + 1, 0), share)
    refused(tmp_path, capsys, rows, "expected 0 1 0")


def test_missing_state_refused(tmp_path, capsys):
    frame = key_frame((1, 0, 1))
    rows = override(copy(), "v(ce)", at(frame, 0), at(frame + 1, 0), 0.0)
    refused(tmp_path, capsys, rows, "holds 0 cycles")


# SI and CI swapped in the frame of 011 read as 101, which evaluates to the same outputs
def test_repeated_state_refused(tmp_path, capsys):
    frame = key_frame((0, 1, 1))
    rows = override(copy(), "v(ci)", at(frame, 0), at(frame + 1, 0), 0.0)
    rows = override(rows, "v(si)", at(frame, (IN_RISE + 2) * STEP), at(frame, (IN_FALL + 2) * STEP), 1.0)
    refused(tmp_path, capsys, rows, "SI CI A = 101 in two frames")


def test_bypass_pulse_missing_refused(tmp_path, capsys):
    rows = override(copy(), "v(bypass_ci)", at(1, 0), at(2, 0), 0.0)
    refused(tmp_path, capsys, rows, "holds 0 cycles")


def test_eval_in_bypass_frame_refused(tmp_path, capsys):
    rows = override(copy(), "v(ce)", at(0, CE_RISE * STEP + STEP), at(0, CE_FALL * STEP), 1.0)
    refused(tmp_path, capsys, rows, "holds 2 cycles")


def test_second_eval_in_a_frame_refused(tmp_path, capsys):
    frame = key_frame((1, 1, 0))
    rows = override(copy(), "v(ce)", at(frame, 7e-9), at(frame, 7.5e-9), 1.0)
    refused(tmp_path, capsys, rows, "CE rises 2 and falls 2 times")


def test_run_cut_short_refused(tmp_path, capsys):
    rows = [row for row in copy() if row[0] < frame_start(FRAMES)]
    refused(tmp_path, capsys, rows, "no cycle at SI CI A = 111")


def test_window_without_frames_refused(tmp_path, capsys):
    rows = [row for row in copy() if row[0] < frame_start(1)]
    refused(tmp_path, capsys, rows, "too few to close a frame")


# TOGGLES AND A PULSES

def test_missing_toggle_refused(tmp_path, capsys):
    third = TOGGLES[2] * STEP
    rows = override(copy(), "v(toggle_m)", third, END * STEP + STEP, 0.0)
    rows = override(rows, "v(toggle_mb)", third, END * STEP + STEP, 1.0)
    refused(tmp_path, capsys, rows, "toggled M and MB move 2 and 2 times, expected 3 each")


def test_toggle_in_the_wrong_direction_refused(tmp_path, capsys):
    rows = copy()
    m, mb = NAMES.index("v(toggle_m)"), NAMES.index("v(toggle_mb)")
    for row in rows:
        row[m], row[mb] = row[mb], row[m]
    refused(tmp_path, capsys, rows, "toggled M falls at 10.512 ns, expected it to rise")


def test_mb_moving_with_m_refused(tmp_path, capsys):
    rows = copy()
    m, mb = NAMES.index("v(toggle_m)"), NAMES.index("v(toggle_mb)")
    for row in rows:
        row[mb] = row[m]
    refused(tmp_path, capsys, rows, "toggled MB rises at 10.512 ns, expected it to fall with M")


# MB must move within GUARD (4 steps) of M
@pytest.mark.parametrize("late, status", [(3, 0), (5, 1)])
def test_mb_late(tmp_path, capsys, late, status):
    second = TOGGLES[1]
    rows = override(copy(), "v(toggle_mb)", (second + 1) * STEP, (second + late + 1) * STEP, 0.0)
    judged(tmp_path, capsys, rows, status, "expected it to rise with M")


def test_missing_a_pulse_refused(tmp_path, capsys):
    rows = override(copy(), "v(toggle_a)", at(4, 0), at(5, 0), 0.0)
    refused(tmp_path, capsys, rows, "toggled A rises 1 times, expected 2")


# the toggles come first in a run, so this is only reached on its own
def test_a_pulses_in_one_kind_of_row_refused(tmp_path):
    rows = override(copy(), "v(toggle_m)", 0.0, END * STEP + STEP, 0.0)
    rows = override(rows, "v(toggle_mb)", 0.0, END * STEP + STEP, 1.0)
    write(tmp_path, rows)
    trace = post.read(tmp_path)
    with pytest.raises(waves.BenchError, match="two A pulses in the dormant row, the second at 40.513 ns"):
        post.APulses(trace, post.frames(trace))


def test_a_pulse_across_a_toggle_refused(tmp_path, capsys):
    rows = override(copy(), "v(toggle_a)", at(4, 0), at(5, 0), 0.0)
    rows = override(rows, "v(toggle_a)", at(2, (IN_RISE + 2) * STEP), at(2, IN_FALL * STEP), 1.0)
    refused(tmp_path, capsys, rows, "TOGGLE_M not held at 0 during the A pulse")


# INPUTS THAT MUST FAIL

def test_missing_file(tmp_path, capsys):
    POST.missing_file(tmp_path, capsys)


def test_no_run_folder(monkeypatch, capsys):
    POST.no_run_folder(monkeypatch, capsys)


@pytest.mark.parametrize("case, message", [
    ("bkfa_energy_garbled.dat", "line 3 is not numeric"),
    ("bkfa_energy_nan.dat", "line 3 has nan in i(vdd)"),
    ("bkfa_energy_missing_column.dat", "no column i(vse)"),
    ("bkfa_energy_empty.dat", "holds no waveform"),
])
def test_broken_file(tmp_path, capsys, case, message):
    POST.broken_file(tmp_path, capsys, CASES / case, message)


@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_non_finite_current(tmp_path, capsys, value):
    rows = copy()
    rows[100][NAMES.index("i(vce)")] = value
    refused(tmp_path, capsys, rows, "in i(vce)")
