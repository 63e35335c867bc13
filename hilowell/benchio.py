"""What every post script shares: the run log it reads and the figures it prints."""

import math
import os


class BenchError(ValueError):
    """The bench's output is missing, garbled or incomplete."""


def number(word, line_number, line):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"line {line_number}: '{line}' holds something that is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"line {line_number}: '{line}' holds a value that is not finite")
    return value


def read_log(argv, index=0):
    """The text of the path given, else of $SIGNOFF_DIR/run.log."""
    path = argv[index] if len(argv) > index else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path) as handle:
        return handle.read()


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
