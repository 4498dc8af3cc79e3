import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

import bkfa_post
from waves import BenchError, read_waves, run_post

DATA = "bkfa_energy.dat"
LEVEL = 0.1         # share of VDD a settled node may sit off its rail
EDGE = 1e-3         # share of VDD a source may move before its edge counts as started
GUARD = 0.1e-9      # outputs are sampled this long before CE or the pulse starts to fall
STATES = [(si, ci, a) for a in (0, 1) for ci in (0, 1) for si in (0, 1)]
PULSES = ("si", "ci")
OUTPUT = {"si": "so", "ci": "co"}   # where a bypassed slice passes each pulse
COLUMNS = {
    "vdd": "v(vdd)", "window": "v(window)", "si": "v(si)", "ci": "v(ci)", "a": "v(a)", "ki": "v(ki)",
    "m": "v(m)", "mb": "v(mb)", "ce": "v(ce)", "se": "v(se)", "so": "v(so)", "co": "v(co)", "ko": "v(ko)",
    "sum": "v(xdut.sum)", "xc": "v(xdut.xc)", "xs": "v(xdut.xs)",
    "i_vdd": "i(vdd)", "i_ce": "i(vce)", "i_se": "i(vse)",
    "bypass_si": "v(bypass_si)", "bypass_ci": "v(bypass_ci)", "bypass_so": "v(bypass_so)",
    "bypass_co": "v(bypass_co)", "bypass_ko": "v(bypass_ko)",
    "i_bypass": "i(vbypass)", "i_bypass_si": "i(vbypass_si)", "i_bypass_ci": "i(vbypass_ci)",
    "i_ref_si": "i(vref_si)", "i_ref_ci": "i(vref_ci)",
    "toggle_m": "v(toggle_m)", "toggle_mb": "v(toggle_mb)", "toggle_a": "v(toggle_a)",
    "toggle_so": "v(toggle_so)", "toggle_co": "v(toggle_co)", "toggle_ko": "v(toggle_ko)",
    "i_toggle": "i(vtoggle)", "i_toggle_m": "i(vtoggle_m)", "i_toggle_mb": "i(vtoggle_mb)",
    "i_toggle_a": "i(vtoggle_a)",
}
PRECHARGED = {"xc": 1, "xs": 1, "sum": 0, "so": 0, "ko": 0}
TOGGLE_M = (True, False, True)      # M rises, falls and rises again, MB the reverse
A_ROWS = {0: "dormant", 1: "adding"}  # the toggled slice's M during an A pulse


def read(folder):
    return read_waves(Path(folder) / DATA, COLUMNS)


def ns(t):
    return f"{t * 1e9:.3f} ns"


def state(key):
    return "".join(map(str, key))


# CHARGE

def integral(waves, name, start, stop):
    """Trapezoidal integral of a column over [start, stop], the ends interpolated."""
    time, values = waves.time, waves.signals[name]
    inner = range(bisect_right(time, start), bisect_left(time, stop))
    points = [(start, waves.at(name, start)), *((time[i], values[i]) for i in inner), (stop, waves.at(name, stop))]
    return sum((t1 - t0) * (v0 + v1) / 2 for (t0, v0), (t1, v1) in zip(points, points[1:]))


def energy(waves, current, start, stop):
    """VDD times the charge that a source delivers, which ngspice counts as a negative current."""
    return -waves.vdd * integral(waves, current, start, stop)


# EDGES

def edge_start(waves, name, crossing, rising):
    """The last sample before a 50% crossing at which the line still sat on its starting rail."""
    rail = 0.0 if rising else waves.vdd
    values = waves.signals[name]
    index = bisect_left(waves.time, crossing) - 1
    while index >= 0 and abs(values[index] - rail) > EDGE * waves.vdd:
        index -= 1
    if index < 0:
        raise BenchError(f"{name.upper()} never sat at its rail before {ns(crossing)}")
    return waves.time[index]


class Pulse:
    """Exactly one rise and one fall of a line inside a frame."""

    def __init__(self, waves, name, start, stop):
        rises = waves.crossings(name, 0.5, True, start, stop)
        falls = waves.crossings(name, 0.5, False, start, stop)
        if len(rises) != 1 or len(falls) != 1:
            raise BenchError(f"{name.upper()} rises {len(rises)} and falls {len(falls)} times between "
                             f"{ns(start)} and {ns(stop)}, expected once each")
        self.rise, self.fall = rises[0], falls[0]
        if self.fall < self.rise:
            raise BenchError(f"{name.upper()} falls before it rises between {ns(start)} and {ns(stop)}")
        self.rise_start = max(edge_start(waves, name, self.rise, True), start)
        self.fall_start = edge_start(waves, name, self.fall, False)


# A reversed source or supply turns every energy negative. SI CI A = 000 drew 0.10 fJ at tt, and 0.05 fJ
# with a 2 ps step, so of the slice energies only the average is held above 0.
def positive(energy, what):
    if not energy > 0:
        raise BenchError(f"{what} is {energy * 1e15:.4f} fJ, expected more than 0")


def check_level(waves, name, t, bit, what):
    share = waves.at(name, t) / waves.vdd
    if abs(share - bit) > LEVEL:
        raise BenchError(f"{name.upper()} at {share:.2f} of VDD at {ns(t)}, {what}")


# FRAMES

class Cycle:
    """One evaluate-and-precharge cycle of the adding slice."""

    def __init__(self, waves, start, stop):
        ce, se = Pulse(waves, "ce", start, stop), Pulse(waves, "se", start, stop)
        if not ce.rise < se.rise < ce.fall < se.fall:
            raise BenchError(f"CE and SE out of the row timer's order after {ns(start)}")

        self.key = tuple(bkfa_post.logic_level(waves, name, ce.rise) for name in ("si", "ci", "a"))
        select = {name: bkfa_post.logic_level(waves, name, ce.rise) for name in ("ki", "m", "mb")}
        if select != {"ki": 0, "m": 1, "mb": 0}:
            raise BenchError(f"KI, M and MB at {select['ki']} {select['m']} {select['mb']} at {ns(ce.rise)}, "
                             f"expected 0 1 0")

        for t, edge in ((start, "start"), (stop, "end")):
            for name in ("si", "ci", "a"):
                check_level(waves, name, t, 0, f"expected 0 at the frame {edge}")
            for name, bit in PRECHARGED.items():
                check_level(waves, name, t, bit, f"not precharged at the frame {edge}")

        sample = ce.fall_start - GUARD
        for name, bit in bkfa_post.expected(*self.key, 0, 1).items():
            check_level(waves, name, sample, bit, f"expected {bit} after evaluation")

        self.slice = energy(waves, "i_vdd", start, stop)
        self.ce = energy(waves, "i_ce", ce.rise_start, ce.fall_start)
        self.se = energy(waves, "i_se", se.rise_start, se.fall_start)
        for name, value in (("CE", self.ce), ("SE", self.se)):
            positive(value, f"{name} energy after {ns(start)}")


class BypassPulse:
    """One pulse on SI or CI of the bypassed slice, which must pass it to SO or CO."""

    def __init__(self, waves, line, start, stop):
        other = "ci" if line == "si" else "si"
        output, quiet = OUTPUT[line], OUTPUT[other]
        pulse = Pulse(waves, f"bypass_{line}", start, stop)
        if waves.span(f"bypass_{other}", start, stop)[1] > LEVEL * waves.vdd:
            raise BenchError(f"bypassed SI and CI both moved between {ns(start)} and {ns(stop)}")

        sample = pulse.fall_start - GUARD
        check_level(waves, f"bypass_{output}", sample, 1, "expected to follow the pulse")
        check_level(waves, f"bypass_{quiet}", sample, 0, "expected to stay at 0")
        for name in ("bypass_so", "bypass_co"):
            check_level(waves, name, stop, 0, "expected 0 at the frame end")
        if waves.span("bypass_ko", start, stop)[1] > LEVEL * waves.vdd:
            raise BenchError(f"bypassed KO rose between {ns(start)} and {ns(stop)}")

        # The next slice's input is its own in a chain, so the lone load slice's share comes off.
        self.next_input = energy(waves, f"i_ref_{line}", pulse.rise_start, pulse.fall_start)
        positive(self.next_input, f"next slice's {line.upper()} input energy")
        self.energy = (energy(waves, f"i_bypass_{line}", pulse.rise_start, pulse.fall_start)
                       + energy(waves, "i_bypass", start, stop) - self.next_input)
        positive(self.energy, f"bypassed {line.upper()} pulse energy")


class Toggles:
    """M and MB of the toggled slice moving in opposite directions, M first rising."""

    def __init__(self, waves):
        m_edges, mb_edges = edges(waves, "toggle_m"), edges(waves, "toggle_mb")
        if len(m_edges) != len(TOGGLE_M) or len(mb_edges) != len(TOGGLE_M):
            raise BenchError(f"toggled M and MB move {len(m_edges)} and {len(mb_edges)} times, "
                             f"expected {len(TOGGLE_M)} each")
        for (t, rising), expected, (t_mb, rising_mb) in zip(m_edges, TOGGLE_M, mb_edges):
            if rising != expected:
                raise BenchError(f"toggled M {moves(rising)} at {ns(t)}, expected it to {move(expected)}")
            if rising_mb == rising or abs(t_mb - t) > GUARD:
                raise BenchError(f"toggled MB {moves(rising_mb)} at {ns(t_mb)}, expected it to "
                                 f"{move(not rising)} with M at {ns(t)}")
        quiet_outputs(waves, waves.time[0], waves.time[-1])

        # Each direction is charged to the line that rises, until it falls again.
        self.energy = {}
        for line, edge_pair in (("m", m_edges[0:2]), ("mb", mb_edges[1:3])):
            name = f"toggle_{line}"
            start = edge_start(waves, name, edge_pair[0][0], True)
            stop = edge_start(waves, name, edge_pair[1][0], False)
            self.energy[line] = energy(waves, f"i_{name}", start, stop) + energy(waves, "i_toggle", start, stop)
            positive(self.energy[line], f"toggle energy with {line.upper()} rising")


class APulses:
    """One A pulse on the toggled slice with M at 0 and one with M at 1."""

    def __init__(self, waves, frame_list):
        rises = waves.crossings("toggle_a", 0.5, True)
        if len(rises) != len(A_ROWS):
            raise BenchError(f"toggled A rises {len(rises)} times, expected {len(A_ROWS)}")
        self.energy = {}
        for rise in rises:
            start, stop = next(((start, stop) for start, stop in frame_list if start <= rise < stop),
                               (None, None))
            if start is None:
                raise BenchError(f"toggled A rises at {ns(rise)}, outside every frame")
            pulse = Pulse(waves, "toggle_a", start, stop)
            select = bkfa_post.logic_level(waves, "toggle_m", rise)
            for name, bit in (("toggle_m", select), ("toggle_mb", 1 - select)):
                low, high = waves.span(name, start, stop)
                if abs(low / waves.vdd - bit) > LEVEL or abs(high / waves.vdd - bit) > LEVEL:
                    raise BenchError(f"{name.upper()} not held at {bit} during the A pulse at {ns(rise)}")
            quiet_outputs(waves, start, stop)

            row = A_ROWS[select]
            if row in self.energy:
                raise BenchError(f"two A pulses in the {row} row, the second at {ns(rise)}")
            self.energy[row] = (energy(waves, "i_toggle_a", pulse.rise_start, pulse.fall_start)
                                + energy(waves, "i_toggle", start, stop))
            positive(self.energy[row], f"A pulse energy in the {row} row")


def edges(waves, name):
    """Every 50% crossing of a line as (time, rising), in order."""
    return sorted([(t, True) for t in waves.crossings(name, 0.5, True)]
                  + [(t, False) for t in waves.crossings(name, 0.5, False)])


def move(rising):
    return "rise" if rising else "fall"


def moves(rising):
    return move(rising) + "s"


def quiet_outputs(waves, start, stop):
    for name in ("so", "co", "ko"):
        if waves.span(f"toggle_{name}", start, stop)[1] > LEVEL * waves.vdd:
            raise BenchError(f"toggled {name.upper()} rose between {ns(start)} and {ns(stop)}")


def frames(waves):
    """A frame runs from one rise of the input window to the next."""
    starts = [edge_start(waves, "window", rise, True) for rise in waves.crossings("window", 0.5, True)]
    if len(starts) < 2:
        raise BenchError(f"the input window rises {len(starts)} times, too few to close a frame")
    return list(zip(starts, starts[1:]))


def measure(waves):
    cycles, pulses = {}, {}
    frame_list = frames(waves)
    for start, stop in frame_list:
        moving = [name for name in ("ce", "bypass_si", "bypass_ci") if waves.crossings(name, 0.5, True, start, stop)]
        if len(moving) != 1:
            raise BenchError(f"frame from {ns(start)} to {ns(stop)} holds {len(moving)} cycles, expected 1")
        if moving[0] == "ce":
            cycle = Cycle(waves, start, stop)
            if cycle.key in cycles:
                raise BenchError(f"SI CI A = {state(cycle.key)} in two frames, the second at {ns(start)}")
            cycles[cycle.key] = cycle
        else:
            line = moving[0].removeprefix("bypass_")
            if line in pulses:
                raise BenchError(f"bypassed {line.upper()} pulsed in two frames, the second at {ns(start)}")
            pulses[line] = BypassPulse(waves, line, start, stop)

    missing = [state(key) for key in STATES if key not in cycles]
    if missing:
        raise BenchError(f"no cycle at SI CI A = {', '.join(missing)}")
    for line in PULSES:
        if line not in pulses:
            raise BenchError(f"no pulse on the bypassed {line.upper()}")
    positive(sum(cycle.slice for cycle in cycles.values()) / len(cycles), "average slice energy")
    toggles = Toggles(waves)
    return cycles, pulses, toggles, APulses(waves, frame_list)


# FIGURES

def figures(cycles, pulses, toggles, a_pulses):
    """Name and energy in joules of every figure the bench prints."""
    adding = [cycles[key].slice for key in STATES]
    lines = [cycles[key].ce + cycles[key].se for key in STATES]
    found = [(f"e_add_s{state(key)}_fJ", cycles[key].slice) for key in STATES]
    found += [
        ("e_add_min_fJ", min(adding)),
        ("e_add_avg_fJ", sum(adding) / len(adding)),
        ("e_add_max_fJ", max(adding)),
        ("e_ce_fJ", sum(cycles[key].ce for key in STATES) / len(STATES)),
        ("e_se_fJ", sum(cycles[key].se for key in STATES) / len(STATES)),
        ("e_lines_fJ", sum(lines) / len(lines)),
        ("e_lines_min_fJ", min(lines)),
        ("e_lines_max_fJ", max(lines)),
        ("e_bypass_si_fJ", pulses["si"].energy),
        ("e_bypass_ci_fJ", pulses["ci"].energy),
        ("e_bypass_fJ", max(pulse.energy for pulse in pulses.values())),
        ("e_next_si_fJ", pulses["si"].next_input),
        ("e_next_ci_fJ", pulses["ci"].next_input),
        ("e_toggle_m_fJ", toggles.energy["m"]),
        ("e_toggle_mb_fJ", toggles.energy["mb"]),
        ("e_toggle_fJ", (toggles.energy["m"] + toggles.energy["mb"]) / 2),
        ("e_a_dormant_fJ", a_pulses.energy["dormant"]),
        ("e_a_adding_fJ", a_pulses.energy["adding"]),
        ("e_a_rise_fJ", max(a_pulses.energy.values())),
    ]
    return found


def report(found):
    for name, value in found:
        print(f"{name} = {value * 1e15:.3f}")


def main(argv):
    return run_post(argv, "bkfa_energy_post", lambda folder: figures(*measure(read(folder))), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
