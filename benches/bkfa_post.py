import sys
from pathlib import Path

from waves import BenchError, read_waves, run_post

DATA = "bkfa.dat"
LEVEL = 0.1         # share of VDD an output may sit off its rail
GUARD = 0.1e-9      # outputs are sampled this long before the edge that ends a phase
COMBINATIONS = 32
COLUMNS = {
    "vdd": "v(vdd)", "si": "v(si)", "ci": "v(ci)", "a": "v(a)", "ki": "v(ki)", "m": "v(m)", "mb": "v(mb)",
    "ce": "v(ce)", "se": "v(se)", "so": "v(so)", "co": "v(co)", "ko": "v(ko)", "sum": "v(xdut.sum)",
}
INPUTS = ("si", "ci", "a", "ki", "m")
OUTPUTS = ("so", "co", "ko")


def read(folder):
    return read_waves(Path(folder) / DATA, COLUMNS)


# ROW RULE

def expected(si, ci, a, ki, m):
    """SO, CO and KO that the BK row rule gives once the slice has evaluated."""
    if m:
        return {"so": si ^ ci ^ a, "co": ki, "ko": int(si + ci + a >= 2)}
    return {"so": si, "co": ci, "ko": 0}


def state(key):
    return " ".join(f"{name.upper()} {bit}" for name, bit in zip(INPUTS, key))


def first(times, what):
    if not times:
        raise BenchError(f"no {what}")
    return times[0]


def logic_level(waves, name, t):
    share = waves.at(name, t) / waves.vdd
    if share <= LEVEL:
        return 0
    if share >= 1 - LEVEL:
        return 1
    raise BenchError(f"{name.upper()} at {share:.2f} of VDD at {t * 1e9:.3f} ns, neither 0 nor 1")


# SLOTS

class Evaluation:
    """One CE pulse of an adding slot, from its rise at start to the next rise or the slot end at stop."""

    def __init__(self, waves, start, stop):
        after = f"after {start * 1e9:.3f} ns"
        ce_fall = first(waves.crossings("ce", 1 - LEVEL, False, start, stop), f"CE fall {after}")
        se_fall = first(waves.crossings("se", 1 - LEVEL, False, start, stop), f"SE fall {after}")
        self.start, self.stop = start, stop
        self.precharge = min(ce_fall, se_fall)
        self.se_rise = first(waves.crossings("se", 0.5, True, start, self.precharge), f"SE rise {after}")
        self.se_fall = se_fall
        self.sample = self.precharge - GUARD
        self.falls_first = "SE" if se_fall < ce_fall else "CE" if ce_fall < se_fall else None


class Slot:
    """One input state, from one SI edge to the next."""

    def __init__(self, key, start, stop, evaluations):
        self.key, self.start, self.stop = key, start, stop
        self.evaluations = evaluations

        # An adding slot is read at the evaluation that lowers CE first, as the row timer does.
        timed = [evaluation for evaluation in evaluations if evaluation.falls_first == "CE"]
        self.sample = timed[0].sample if timed else stop - GUARD


def slots(waves):
    edges = sorted(waves.crossings("si", 0.5, True) + waves.crossings("si", 0.5, False))
    bounds = [waves.time[0], *edges, waves.time[-1]]
    found = {}

    for start, stop in zip(bounds, bounds[1:]):
        key = tuple(logic_level(waves, name, stop - GUARD) for name in INPUTS)
        if logic_level(waves, "mb", stop - GUARD) == key[-1]:
            raise BenchError(f"M and MB equal before {stop * 1e9:.3f} ns")
        if key in found:
            raise BenchError(f"{state(key)} in two slots, the second before {stop * 1e9:.3f} ns")
        rises = waves.crossings("ce", 0.5, True, start, stop)

        if not key[-1]:
            if rises:
                raise BenchError(f"CE rose in a dormant slot at {rises[0] * 1e9:.3f} ns")
            found[key] = Slot(key, start, stop, [])
            continue

        if not rises:
            raise BenchError(f"no CE rise in the adding slot before {stop * 1e9:.3f} ns")
        evaluations = [Evaluation(waves, rise, after) for rise, after in zip(rises, [*rises[1:], stop])]
        orders = {evaluation.falls_first for evaluation in evaluations}
        for edge in ("SE", "CE"):
            if edge not in orders:
                raise BenchError(f"no evaluation at {state(key)} lowers {edge} first")
        found[key] = Slot(key, start, stop, evaluations)

    if len(found) != COMBINATIONS:
        raise BenchError(f"{len(found)} of {COMBINATIONS} input combinations simulated")
    return list(found.values())


# JUDGING

class Verdict:
    def __init__(self):
        self.wrong = {}
        self.so_excursion = 0.0
        self.precharge_residue = 0.0
        self.dormant_ko = 0.0
        self.ko_delay = 0.0
        self.so_delay = 0.0

    def fault(self, key, text):
        self.wrong.setdefault(key, []).append(text)


def check_outputs(waves, verdict, key, t, phase):
    for name, bit in expected(*key).items():
        share = waves.at(name, t) / waves.vdd
        if abs(share - bit) > LEVEL:
            verdict.fault(key, f"{name.upper()} at {share:.2f} of VDD after {phase}, expected {bit}")


def judge_dormant(waves, verdict, slot):
    check_outputs(waves, verdict, slot.key, slot.sample, "bypass")
    ko_high = waves.span("ko", slot.start, slot.stop)[1] / waves.vdd
    verdict.dormant_ko = max(verdict.dormant_ko, ko_high)
    if ko_high > LEVEL:
        verdict.fault(slot.key, f"KO rose to {ko_high:.2f} of VDD in a dormant row")


def judge_evaluation(waves, verdict, key, evaluation):
    want = expected(*key)
    sample = evaluation.sample
    check_outputs(waves, verdict, key, sample, "evaluation")

    # SO must hold its evaluated level until SE has started to fall
    level = waves.at("so", sample)
    low, high = waves.span("so", sample, evaluation.se_fall)
    excursion = max(level - low, high - level) / waves.vdd
    verdict.so_excursion = max(verdict.so_excursion, excursion)
    if excursion > LEVEL:
        verdict.fault(key, f"SO moved {excursion:.2f} of VDD before SE fell")

    for name in ("ko", "sum"):
        residue = waves.at(name, evaluation.stop - GUARD) / waves.vdd
        verdict.precharge_residue = max(verdict.precharge_residue, residue)
        if residue > LEVEL:
            verdict.fault(key, f"{name.upper()} at {residue:.2f} of VDD after precharge")

    if want["ko"]:
        settled = waves.crossings("ko", 1 - LEVEL, True, evaluation.start, sample)
        if settled:
            verdict.ko_delay = max(verdict.ko_delay, settled[-1] - evaluation.start)
    if want["so"]:
        settled = waves.crossings("so", 1 - LEVEL, True, evaluation.se_rise, sample)
        if settled:
            verdict.so_delay = max(verdict.so_delay, settled[-1] - evaluation.se_rise)


def judge(waves):
    verdict = Verdict()
    for slot in slots(waves):
        if not slot.evaluations:
            judge_dormant(waves, verdict, slot)
        for evaluation in slot.evaluations:
            judge_evaluation(waves, verdict, slot.key, evaluation)
    return verdict


def report(verdict):
    for key in sorted(verdict.wrong):
        for text in verdict.wrong[key]:
            print(f"wrong at {state(key)}: {text}")
    print(f"wrong_outputs = {len(verdict.wrong)}")
    print(f"so_excursion_pct = {100 * verdict.so_excursion:.2f}")
    print(f"precharge_residue_pct = {100 * verdict.precharge_residue:.2f}")
    print(f"dormant_ko_pct = {100 * verdict.dormant_ko:.2f}")
    print(f"ko_delay_ps = {verdict.ko_delay * 1e12:.1f}")
    print(f"so_delay_ps = {verdict.so_delay * 1e12:.1f}")


def main(argv):
    return run_post(argv, "bkfa_post", lambda folder: judge(read(folder)), report)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
