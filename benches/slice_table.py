import sys
from pathlib import Path

from bkfa_post import DATA, INPUTS, OUTPUTS, BenchError, logic_level, read, slots


def table(waves):
    """One line of inputs and outputs for each state, in counter order (SI least significant)."""
    lines = []
    for slot in sorted(slots(waves), key=lambda slot: slot.key[::-1]):
        outputs = [logic_level(waves, name, slot.sample) for name in OUTPUTS]
        lines.append(" ".join(str(bit) for bit in [*slot.key, *outputs]))
    return lines


def main(argv):
    if len(argv) != 2:
        print("usage: slice_table.py RUNDIR", file=sys.stderr)
        return 2
    path = Path(argv[1]) / DATA
    try:
        lines = table(read(argv[1]))
    except BenchError as error:
        print(f"slice_table: {error}", file=sys.stderr)
        return 1

    print(f"# elv_bkfa outputs read from {path}")
    print("# " + " ".join(name.upper() for name in (*INPUTS, *OUTPUTS)))
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
