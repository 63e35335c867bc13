"""Wrong outputs of the logic bench, from the samples that benches/logic.sp prints.

Each sample is "sample CELL CASE PIN EXPECTED VOLTS", taken 1 ns before the
inputs change again, and the deck ends with "samples COUNT".
"""

import sys

from .benchio import BenchError, read_log, number as to_number

HIGH = 0.9   # a one is at least this fraction of the supply
LOW = 0.1    # a zero is at most this fraction


def parse(text):
    supply, count, samples = None, None, {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in ("supply", "sample", "samples"):
            continue
        tag = words[0]
        wanted = {"supply": 2, "samples": 2, "sample": 6}[tag]
        if len(words) != wanted:
            raise BenchError(f"line {number}: '{line.strip()}' needs {wanted - 1} fields")
        value = to_number(words[-1], number, line.strip())
        if tag == "supply":
            if value <= 0:
                raise BenchError(f"line {number}: a supply of {value} V")
            supply = value
        elif tag == "samples":
            count = value
        else:
            cell, case, pin, expected = words[1:5]
            if expected not in ("0", "1"):
                raise BenchError(f"line {number}: an expected level of '{expected}'")
            key = (cell, case, pin)
            if key in samples:
                raise BenchError(f"line {number}: {cell} {case} {pin} is sampled twice")
            samples[key] = (int(expected), value)
    if supply is None:
        raise BenchError("the bench printed no supply line")
    if count is None:
        raise BenchError("the bench printed no sample count, so it did not reach its end")
    if not samples or count != len(samples):
        raise BenchError(f"{len(samples)} samples, where the deck took {count:g}")
    return supply, samples


def wrong(supply, samples):
    """The samples whose level is not the expected one, in the order printed."""
    found = []
    for key, (expected, volts) in samples.items():
        if (expected == 1 and volts < HIGH * supply) or (expected == 0 and volts > LOW * supply):
            found.append((key, expected, volts))
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        supply, samples = parse(read_log(argv))
    except (OSError, BenchError) as error:
        print(f"logicbench: {error}", file=sys.stderr)
        return 1
    found = wrong(supply, samples)
    for (cell, case, pin), expected, volts in found:
        print(f"wrong {cell} {case} {pin}: expected {expected}, read {volts:.4g} V")
    print(f"samples = {len(samples)}")
    print(f"wrong_outputs = {len(found)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
