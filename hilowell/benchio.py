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


def tagged_lines(text, fields):
    """(line number, tag, numbers) of every line whose first word is a tag of fields, which gives its count."""
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words or words[0] not in fields:
            continue
        if len(words) != fields[words[0]] + 1:
            raise BenchError(f"line {line_number}: '{line.strip()}' needs {fields[words[0]]} numbers")
        yield line_number, words[0], [number(word, line_number, line.strip()) for word in words[1:]]


def read_log(argv, index=0):
    """The text of the path given, else of $SIGNOFF_DIR/run.log."""
    path = argv[index] if len(argv) > index else os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log")
    with open(path) as handle:
        return handle.read()


def print_figures(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
