import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

DATA = "bkfa.dat"
LEVEL = 0.1         # share of VDD an output may sit off its rail
GUARD = 0.1e-9      # outputs are sampled this long before the edge that ends a phase
COMBINATIONS = 32
COLUMNS = {
    "vdd": "v(vdd)", "si": "v(si)", "ci": "v(ci)", "a": "v(a)", "ki": "v(ki)", "m": "v(m)", "mb": "v(mb)",
    "ce": "v(ce)", "se": "v(se)", "so": "v(so)", "co": "v(co)", "ko": "v(ko)", "sum": "v(xdut.sum)",
}
INPUTS = ("si", "ci", "a", "ki", "m")


class BenchError(Exception):
    pass


# WAVEFORMS

def read_waves(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")

    names = lines[0].split()
    missing = [column for column in ["time", *COLUMNS.values()] if column not in names]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")

    columns = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric")
        for column, value in zip(columns, values):
            column.append(value)

    waves = {name: column for name, column in zip(names, columns)}
    time = waves["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path} time does not increase")
    return Waves(time, {key: waves[column] for key, column in COLUMNS.items()})


class Waves:
    def __init__(self, time, signals):
        self.time = time
        self.signals = signals
        self.vdd = signals["vdd"][0]
        if not 0.5 < self.vdd < 2.0:
            raise BenchError(f"supply reads {self.vdd} V")

    def at(self, name, t):
        time, values = self.time, self.signals[name]
        index = bisect_left(time, t)
        if index == 0:
            return values[0]
        if index == len(time):
            return values[-1]
        t0, t1 = time[index - 1], time[index]
        return values[index - 1] + (values[index] - values[index - 1]) * (t - t0) / (t1 - t0)

    def span(self, name, start, stop):
        """Least and greatest value over [start, stop], the ends interpolated."""
        values = self.signals[name]
        inside = values[bisect_left(self.time, start):bisect_right(self.time, stop)]
        ends = [self.at(name, start), self.at(name, stop)]
        return min(inside + ends), max(inside + ends)

    def crossings(self, name, share, rising, start=None, stop=None):
        level = share * self.vdd
        time, values = self.time, self.signals[name]
        first_index = 1 if start is None else max(1, bisect_left(time, start))
        last_index = len(time) if stop is None else min(len(time), bisect_right(time, stop) + 1)
        found = []
        for index in range(first_index, last_index):
            before, after = values[index - 1], values[index]
            if rising and before < level <= after or not rising and before > level >= after:
                t = time[index - 1] + (time[index] - time[index - 1]) * (level - before) / (after - before)
                if (start is None or t >= start) and (stop is None or t <= stop):
                    found.append(t)
        return found


# ROW RULE

def expected(si, ci, a, ki, m):
    """SO, CO and KO that the BK row rule gives once the slice has evaluated."""
    if m:
        return {"so": si ^ ci ^ a, "co": ki, "ko": int(si + ci + a >= 2)}
    return {"so": si, "co": ci, "ko": 0}


def first(times, what):
    if not times:
        raise BenchError(f"no {what}")
    return times[0]


# JUDGING

class Verdict:
    def __init__(self):
        self.wrong = {}
        self.seen = set()
        self.so_excursion = 0.0
        self.precharge_residue = 0.0
        self.dormant_ko = 0.0
        self.ko_delay = 0.0
        self.so_delay = 0.0

    def fault(self, key, text):
        self.wrong.setdefault(key, []).append(text)


def logic_level(waves, name, t):
    value = waves.at(name, t) / waves.vdd
    if value <= LEVEL:
        return 0
    if value >= 1 - LEVEL:
        return 1
    raise BenchError(f"input {name} at {value:.2f} of VDD at {t * 1e9:.3f} ns")


def check_outputs(waves, verdict, key, t, want, phase):
    for name, bit in want.items():
        share = waves.at(name, t) / waves.vdd
        if abs(share - bit) > LEVEL:
            verdict.fault(key, f"{name.upper()} at {share:.2f} of VDD after {phase}, expected {bit}")


def judge_dormant(waves, verdict, key, start, stop):
    check_outputs(waves, verdict, key, stop - GUARD, expected(*key), "bypass")
    ko_high = waves.span("ko", start, stop)[1] / waves.vdd
    verdict.dormant_ko = max(verdict.dormant_ko, ko_high)
    if ko_high > LEVEL:
        verdict.fault(key, f"KO rose to {ko_high:.2f} of VDD in a dormant row")


def judge_cycle(waves, verdict, key, start, stop):
    """One evaluation from the CE rise at start, precharged again by stop."""
    want = expected(*key)
    falls = waves.crossings("ce", 1 - LEVEL, False, start, stop) + waves.crossings("se", 1 - LEVEL, False, start, stop)
    precharge = first(sorted(falls), f"CE or SE fall after {start * 1e9:.3f} ns")
    se_rise = first(waves.crossings("se", 0.5, True, start, precharge), f"SE rise after {start * 1e9:.3f} ns")
    se_fall = first(waves.crossings("se", 1 - LEVEL, False, se_rise, stop), f"SE fall after {se_rise * 1e9:.3f} ns")

    sample = precharge - GUARD
    check_outputs(waves, verdict, key, sample, want, "evaluation")

    # SO must hold its evaluated level until SE has started to fall
    level = waves.at("so", sample)
    low, high = waves.span("so", sample, se_fall)
    excursion = max(level - low, high - level) / waves.vdd
    verdict.so_excursion = max(verdict.so_excursion, excursion)
    if excursion > LEVEL:
        verdict.fault(key, f"SO moved {excursion:.2f} of VDD before SE fell")

    for name in ("ko", "sum"):
        residue = waves.at(name, stop - GUARD) / waves.vdd
        verdict.precharge_residue = max(verdict.precharge_residue, residue)
        if residue > LEVEL:
            verdict.fault(key, f"{name.upper()} at {residue:.2f} of VDD after precharge")

    if want["ko"]:
        settled = waves.crossings("ko", 1 - LEVEL, True, start, sample)
        if settled:
            verdict.ko_delay = max(verdict.ko_delay, settled[-1] - start)
    if want["so"]:
        settled = waves.crossings("so", 1 - LEVEL, True, se_rise, sample)
        if settled:
            verdict.so_delay = max(verdict.so_delay, settled[-1] - se_rise)


def judge(waves):
    verdict = Verdict()
    edges = sorted(waves.crossings("si", 0.5, True) + waves.crossings("si", 0.5, False))
    bounds = [waves.time[0], *edges, waves.time[-1]]

    for start, stop in zip(bounds, bounds[1:]):
        key = tuple(logic_level(waves, name, stop - GUARD) for name in INPUTS)
        if logic_level(waves, "mb", stop - GUARD) == key[-1]:
            raise BenchError(f"M and MB equal before {stop * 1e9:.3f} ns")
        verdict.seen.add(key)
        rises = waves.crossings("ce", 0.5, True, start, stop)

        if not key[-1]:
            if rises:
                raise BenchError(f"CE rose in a dormant slot at {rises[0] * 1e9:.3f} ns")
            judge_dormant(waves, verdict, key, start, stop)
            continue

        if not rises:
            raise BenchError(f"no CE rise in the adding slot before {stop * 1e9:.3f} ns")
        for rise, after in zip(rises, [*rises[1:], stop]):
            judge_cycle(waves, verdict, key, rise, after)

    if len(verdict.seen) != COMBINATIONS:
        raise BenchError(f"{len(verdict.seen)} of {COMBINATIONS} input combinations simulated")
    return verdict


def report(verdict):
    for key in sorted(verdict.wrong):
        inputs = " ".join(f"{name.upper()} {bit}" for name, bit in zip(INPUTS, key))
        for text in verdict.wrong[key]:
            print(f"wrong at {inputs}: {text}")
    print(f"wrong_outputs = {len(verdict.wrong)}")
    print(f"so_excursion_pct = {100 * verdict.so_excursion:.2f}")
    print(f"precharge_residue_pct = {100 * verdict.precharge_residue:.2f}")
    print(f"dormant_ko_pct = {100 * verdict.dormant_ko:.2f}")
    print(f"ko_delay_ps = {verdict.ko_delay * 1e12:.1f}")
    print(f"so_delay_ps = {verdict.so_delay * 1e12:.1f}")


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("bkfa_post: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 1
    try:
        verdict = judge(read_waves(Path(folder) / DATA))
    except BenchError as error:
        print(f"bkfa_post: {error}", file=sys.stderr)
        return 1
    report(verdict)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
