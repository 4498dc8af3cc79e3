import math
import os
import sys
from bisect import bisect_left, bisect_right
from pathlib import Path

SUPPLY = (0.5, 2.0)     # volts, open interval a waveform's VDD must lie in


class BenchError(Exception):
    pass


# READING

def read_waves(path, columns, supply="vdd"):
    """The columns of an ngspice wrdata file (wr_singlescale, wr_vecnames), keyed as the caller names them."""
    try:
        lines = Path(path).read_text(encoding="utf-8").splitlines()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    except UnicodeDecodeError:
        raise BenchError(f"{path} is not text")
    if len(lines) < 3:
        raise BenchError(f"{path} holds no waveform")

    names = lines[0].split()
    missing = [column for column in ["time", *columns.values()] if column not in names]
    if missing:
        raise BenchError(f"{path} has no column {', '.join(missing)}")

    data = [[] for _ in names]
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise BenchError(f"{path} line {number} has {len(fields)} fields, expected {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric")

        # Refuse nan and inf here, because float() takes them and no level comparison catches nan.
        for name, field, value in zip(names, fields, values):
            if not math.isfinite(value):
                raise BenchError(f"{path} line {number} has {field} in {name}")
        for column, value in zip(data, values):
            column.append(value)

    found = dict(zip(names, data))
    time = found["time"]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BenchError(f"{path} time does not increase")
    return Waves(time, {key: found[column] for key, column in columns.items()}, supply)


# SAMPLING

class Waves:
    def __init__(self, time, signals, supply="vdd"):
        if supply not in signals:
            raise BenchError(f"no supply among the columns {', '.join(signals)}")
        self.time = time
        self.signals = signals
        self.vdd = signals[supply][0]
        low, high = SUPPLY
        if not low < self.vdd < high:
            raise BenchError(f"supply reads {self.vdd} V, outside {low} V to {high} V")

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


# POST-PROCESSOR ENTRY
def run_post(argv, name, measure, report):
    """Measures the run folder given on the command line or in SIGNOFF_DIR and reports it. A BenchError
    prints nothing on stdout and exits 1."""
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{name}: no run folder (SIGNOFF_DIR unset)", file=sys.stderr)
        return 1
    try:
        result = measure(folder)
    except BenchError as error:
        print(f"{name}: {error}", file=sys.stderr)
        return 1
    report(result)
    return 0
