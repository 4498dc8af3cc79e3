import collections
import dataclasses
import itertools
import re
from typing import Callable


class CharError(Exception):
    pass


# TABLE INDICES
# Slews (20-80 %, ns) from a sharp kit driver to a long routed net; loads (pF) from one gate to a few tens of fF.
SLEWS = (0.01, 0.03, 0.06, 0.12, 0.25, 0.5, 1.0)
LOADS = (0.001, 0.002, 0.005, 0.01, 0.02, 0.035, 0.05)


@dataclasses.dataclass(frozen=True)
class Timing:
    output: str
    related: str
    when: str = ""  # Liberty condition on the levels before the edge
    relevant: tuple = None  # pins whose levels tell its side states apart; None for every input and the stored state
    relevant_fall: tuple = None  # the same for a falling output, where it differs

    @property
    def name(self):
        return f"{self.related}-{self.output}" + (f"@{self.when}" if self.when else "")


@dataclasses.dataclass(frozen=True)
class Cell:
    name: str
    inputs: tuple
    outputs: tuple
    next_state: Callable  # (levels, stored or None) -> stored or None
    show: Callable  # (levels, stored) -> {output: level}
    functions: dict  # output: (Liberty attribute, expression)
    arcs: tuple  # Timing
    statetables: tuple = ()  # (inputs, node, rows) of each Liberty statetable, in the order they settle
    legal: Callable = lambda levels: True
    movable: Callable = lambda levels, pins: True  # whether these pins may move from these levels
    dead_end: Callable = lambda levels, pins: False  # a move that is measured but not followed further
    held: tuple = ()  # (inner net, its level from the levels and the stored state): a start for a leakage state
    settle_ns: float = 3.0  # after the measured edge, long enough for the slowest corner
    settle_ns_per_pf: float = 0.0  # and more for each pF of load
    pre_step_ns: float = 1.0  # between the edges that lead up to a measurement
    pre_step_ns_per_pf: float = 0.0  # and more for each pF of load, where those edges move an output
    slews: tuple = SLEWS
    loads: tuple = LOADS

    @property
    def stores(self):
        return bool(self.statetables)


# BEHAVIOUR

def stateless(levels, stored):
    return None


def c_element(levels, stored):
    if "RN" in levels and not levels["RN"]:
        return 0
    return levels["A"] if levels["A"] == levels["B"] else stored


def c_output(levels, stored):
    return {"Q": stored}


def c_inner(levels, stored):
    return 1 - stored


# The slice's stored pair is (carry node discharged, sum node discharged), as in its Verilog.
def slice_next(levels, stored):
    if stored is None and (levels["CE"] or levels["SE"]):
        return None  # only a precharged slice powers up known
    carry, total = stored or (0, 0)
    si, ci, a = levels["SI"], levels["CI"], levels["A"]
    if not levels["CE"] and not levels["SE"]:
        carry = 0
    elif si + ci + a >= 2:
        carry = 1
    if not levels["SE"]:
        total = 0
    elif si & ci & a or not carry and si | ci | a:
        total = 1
    return carry, total


def slice_output(levels, stored):
    carry, total = stored
    return {"SO": total if levels["M"] else levels["SI"], "CO": levels["KI"] if levels["M"] else levels["CI"], "KO": carry}


def slice_movable(levels, pins):
    """A dormant row stays in precharge. Operands, KI and M move in precharge, KI rises while an adding row
    evaluates, as the next slice's carry does, and so may the operands."""
    precharged = not levels["CE"] and not levels["SE"]
    if {"CE", "SE"} & set(pins):
        return bool(levels["M"])
    if precharged:
        return True
    return bool(levels["M"]) and len(pins) == 1 and pins[0] in ("SI", "CI", "A", "KI") and not levels[pins[0]]


def slice_dead_end(levels, pins):
    """Moves that are measured but not followed. SE ahead of CE races the sum against the carry, and an operand
    that rises in evaluation is there only for its own edge."""
    precharged = not levels["CE"] and not levels["SE"]
    return pins == ("SE",) and precharged or not precharged and pins[0] in ("SI", "CI", "A")


C_ROWS = ("L L : - : L", "H H : - : H", "L H : - : N", "H L : - : N")

# The carry node evaluates on CE or SE while two operands are high, and the sum node on SE while all three are,
# or one is and the carry has not discharged. Rows that overlap agree.
CARRY_EVALUATE = ("H H -", "H L H", "L H H")
CARRY_HOLD = ("L L -", "L H L", "H L L")
CARRY_ROWS = ("L L - - - : - : L",) + tuple(f"{feet} {operands} : - : {level}" for feet in ("H -", "L H")
                                              for level, every in (("H", CARRY_EVALUATE), ("N", CARRY_HOLD)) for operands in every)
SUM_ROWS = ("L - - - - : - : L", "H H H H - : - : H", "H H - - L : - : H", "H - H - L : - : H", "H - - H L : - : H",
            "H L L L - : - : N", "H L - - H : - : N", "H H L - H : - : N", "H H H L H : - : N")
OPERANDS = ("SI", "CI", "A")


def others(*pins):
    return tuple(pin for pin in OPERANDS if pin not in pins)


CELLS = {
    "elv_dly_l1": Cell("elv_dly_l1", ("A",), ("Y",), stateless, lambda levels, stored: {"Y": levels["A"]},
                       {"Y": ("function", "A")}, (Timing("Y", "A"),), settle_ns=2.5, settle_ns_per_pf=60),
    "elv_dly_l4": Cell("elv_dly_l4", ("A",), ("Y",), stateless, lambda levels, stored: {"Y": levels["A"]},
                       {"Y": ("function", "A")}, (Timing("Y", "A"),), settle_ns=6.0, settle_ns_per_pf=60),
    "elv_c2": Cell("elv_c2", ("A", "B"), ("Q",), c_element, c_output, {"Q": ("state_function", "IQ")},
                   (Timing("Q", "A"), Timing("Q", "B")), statetables=((("A", "B"), "IQ", C_ROWS),),
                   held=(("qb", c_inner),), settle_ns=2.0, settle_ns_per_pf=60),
    "elv_c2r": Cell("elv_c2r", ("A", "B", "RN"), ("Q",), c_element, c_output, {"Q": ("state_function", "IQ")},
                    (Timing("Q", "A"), Timing("Q", "B"), Timing("Q", "RN")),
                    statetables=((("A", "B", "RN"), "IQ", ("- - L : - : L",) + tuple(row.replace(" :", " H :", 1) for row in C_ROWS)),),
                    held=(("qb", c_inner),), settle_ns=2.0, settle_ns_per_pf=60),
    # Side states of the slice are told apart by the pins on each path only. The mux paths see none of the
    # dynamic blocks, the blocks see neither KI nor the mux, an evaluation sees only which operands pull down,
    # which also load a precharge. The other side states are checked at one point.
    "elv_bkfa": Cell(
        "elv_bkfa", ("SI", "CI", "A", "KI", "CE", "SE", "M", "MB"), ("SO", "CO", "KO"), slice_next, slice_output,
        {"SO": ("state_function", "(M&ISO)|(MB&SI)"), "CO": ("function", "(M&KI)|(MB&CI)"), "KO": ("state_function", "IKO")},
        (Timing("SO", "SI", "!M&MB", ()), Timing("SO", "SI", "M&!MB", others("SI")), Timing("SO", "CI", "", others("CI")),
         Timing("SO", "A", "", others("A")), Timing("SO", "SE", "", OPERANDS + ("CE",), OPERANDS),
         Timing("SO", "M", "", ()), Timing("SO", "MB", "", ()), Timing("CO", "CI", "!M&MB", ()), Timing("CO", "KI", "M&!MB", ()),
         Timing("CO", "M", "", ("CI", "KI")), Timing("CO", "MB", "", ("CI", "KI")),
         Timing("KO", "CE", "", OPERANDS), Timing("KO", "SE", "", OPERANDS),
         Timing("KO", "SI", "", others("SI")), Timing("KO", "CI", "", others("CI")), Timing("KO", "A", "", others("A"))),
        statetables=((("CE", "SE", "SI", "CI", "A"), "IKO", CARRY_ROWS), (("SE", "SI", "CI", "A", "IKO"), "ISO", SUM_ROWS)),
        legal=lambda levels: levels["M"] != levels["MB"], movable=slice_movable, dead_end=slice_dead_end,
        held=(("xc", lambda levels, stored: 1 - stored[0]), ("xs", lambda levels, stored: 1 - stored[1]),
              ("sum", lambda levels, stored: stored[1])),
        settle_ns=1.2, settle_ns_per_pf=80, pre_step_ns=1.0, pre_step_ns_per_pf=70, slews=(0.02, 0.1, 0.4), loads=(0.002, 0.008, 0.025)),
}


# CONDITIONS

def holds(condition, levels):
    """Whether a Liberty condition of ! & | and pin names is true of these levels."""
    if not condition:
        return True
    words = re.findall(r"\w+|[!&|()]|\S", condition)
    if unknown := [word for word in words if re.fullmatch(r"\w+", word) and word not in levels]:
        raise CharError(f"the condition {condition!r} names {unknown[0]}, which is no pin")
    if strangers := [word for word in words if not re.fullmatch(r"\w+|[!&|()]", word)]:
        raise CharError(f"cannot read {strangers[0]!r} in the condition {condition!r}")
    python = " ".join({"!": "not", "&": "and", "|": "or"}.get(word, f"bool({levels[word]})" if word in levels else word)
                      for word in words)
    return bool(eval(python, {"__builtins__": {"bool": bool}}))


def when(cell, vector, outputs=None):
    """A Liberty condition on the inputs, and on the outputs of a cell that stores."""
    terms = [("" if level else "!") + pin for pin, level in zip(cell.inputs, vector)]
    if cell.stores and outputs:
        terms += [("" if outputs[output] else "!") + output for output in cell.outputs]
    return "&".join(terms)


# STATES AND PATHS

@dataclasses.dataclass(frozen=True)
class State:
    vector: tuple  # input levels in the cell's input order
    stored: object

    def levels(self, cell):
        return dict(zip(cell.inputs, self.vector))

    def outputs(self, cell):
        return cell.show(self.levels(cell), self.stored)


@dataclasses.dataclass(frozen=True)
class Case:
    """One way to make an output edge: the vectors from power-up, the last of which moves the related pin."""

    path: tuple
    before: State
    after: State
    side: tuple  # what tells this side state apart from others of its arc and edge


def settle(cell, vector, stored):
    return State(vector, cell.next_state(dict(zip(cell.inputs, vector)), stored))


def moves(cell, vector):
    """Single pins that may flip, then pairs that may flip only together."""
    def flipped(pins):
        return tuple(1 - level if pin in pins else level for pin, level in zip(cell.inputs, vector))

    def legal(candidate):
        return cell.legal(dict(zip(cell.inputs, candidate)))

    single = [(pin,) for pin in cell.inputs if legal(flipped((pin,)))]
    bound = [pin for pin in cell.inputs if (pin,) not in single]
    pairs = [pair for pair in itertools.combinations(bound, 2) if legal(flipped(pair))]
    levels = dict(zip(cell.inputs, vector))
    return [(pins, flipped(pins)) for pins in single + pairs if cell.movable(levels, pins)]


def explore(cell):
    """{state: shortest path of vectors from power-up}, over the states that a known power-up leads to."""
    paths, queue = {}, collections.deque()
    for vector in itertools.product((0, 1), repeat=len(cell.inputs)):
        if not cell.legal(dict(zip(cell.inputs, vector))):
            continue
        state = settle(cell, vector, None)
        if cell.stores and state.stored is None:
            continue
        if state not in paths:
            paths[state] = (vector,)
            queue.append(state)
    while queue:
        state = queue.popleft()
        for pins, vector in moves(cell, state.vector):
            after = settle(cell, vector, state.stored)
            if after not in paths and not cell.dead_end(state.levels(cell), pins):
                paths[after] = paths[state] + (vector,)
                queue.append(after)
    return paths


def cases(cell):
    """{(arc index, edge): [Case]}, one case for each state before the edge, shortest way first. Every output
    edge must be covered by an arc."""
    paths, found, loose = explore(cell), collections.defaultdict(list), []
    for state, path in paths.items():
        levels = state.levels(cell)
        for pins, vector in moves(cell, state.vector):
            after = settle(cell, vector, state.stored)
            shown, now = state.outputs(cell), after.outputs(cell)
            for output in (output for output in cell.outputs if shown[output] != now[output]):
                covering = [index for index, arc in enumerate(cell.arcs) if arc.output == output and arc.related in pins
                            and holds(arc.when, levels)]
                if not covering:
                    loose.append(f"{'+'.join(pins)} moving {output} from {when(cell, state.vector, shown)}")
                for index in covering:
                    arc = cell.arcs[index]
                    relevant = arc.relevant if now[output] or arc.relevant_fall is None else arc.relevant_fall
                    side = (tuple(levels.values()), state.stored) if relevant is None else tuple(levels[pin] for pin in relevant)
                    found[index, now[output]].append(Case(path + (vector,), state, after, side))
    if loose:
        raise CharError(f"{cell.name}: no arc covers {loose[0]}")
    for key in found:
        found[key].sort(key=lambda case: len(case.path))
    return dict(found)


def twins(found):
    """{(arc, edge): the earlier (arc, edge) whose cases are the same edges}, as for the two pins of a pair that
    move together. A twin takes the other's runs."""
    first, found_twins = {}, {}
    for key, every in sorted(found.items()):
        paths = tuple(case.path for case in every)
        if first.setdefault(paths, key) != key:
            found_twins[key] = first[paths]
    return found_twins


def classes(every):
    """{side: [Case]} in order; the first case of each stands for the rest."""
    grouped = collections.defaultdict(list)
    for case in every:
        grouped[case.side].append(case)
    return dict(grouped)


def sense(cell, index, found):
    """positive_unate, negative_unate or non_unate, from the directions of the related pin and the output."""
    at = cell.inputs.index(cell.arcs[index].related)
    ways = {(case.after.vector[at], edge) for (arc, edge), every in found.items() if arc == index for case in every}
    if all(level == edge for level, edge in ways):
        return "positive_unate"
    if all(level != edge for level, edge in ways):
        return "negative_unate"
    return "non_unate"


def leakage_states(cell):
    """[State], every static state that the cell can reach, each once as its pins show it."""
    seen = {}
    for state in explore(cell):
        seen.setdefault((state.vector, tuple(state.outputs(cell)[output] for output in cell.outputs)), state)
    return list(seen.values())


def statetable_next(cell, levels, nodes):
    """{node: next level} by the cell's Liberty statetables, each reading the nodes that the ones before it set."""
    levels = dict(levels) | dict(nodes)
    for names, node, rows in cell.statetables:
        for row in rows:
            inputs, current, following = (part.split() for part in row.split(":"))
            fits = all(word == "-" or (word == "H") == bool(levels[name]) for name, word in zip(names, inputs))
            if fits and (current[0] == "-" or levels[node] is not None and (current[0] == "H") == bool(levels[node])):
                levels[node] = {"L": 0, "H": 1, "N": levels[node]}[following[0]]
                break
        else:
            levels[node] = None
    return {node: levels[node] for _, node, _ in cell.statetables}
