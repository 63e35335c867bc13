"""Figures of the threshold comparator bench, from the lines that benches/thcomp.sp prints.

The deck prints "window HIGH DELAY" (the window and the ideal first-edge
delay, in ns), "case NAME EXPECTED N P B D" for each ideal-edge case,
"pulse NAME WIDTH EXPECTED" in ns, "sensors PERIOD DN DP CN CP N P B D"
for the sensor cells (arrival and clearing in ns, -1 for an edge that did
not come) and "threshold DELAY ORDER LOW HIGH", the bracket of the
bisection in percent of the first edge's delay. N, P, B and D are the
flags NSLOW, PSLOW, BALANCED and DECIDED read as 0 or 1.
"""

import sys
from dataclasses import dataclass, field

from .benchio import BenchError, number, print_figures, read_log
from .thcompdeck import SEARCH_TOP

STATES = {
    "NONE": (0, 0, 0, 0),
    "NSLOW": (1, 0, 0, 1),
    "PSLOW": (0, 1, 0, 1),
    "BALANCED": (0, 0, 1, 1),
}
INSIDE_PCT = 4.0            # below this the pair must read balanced
OUTSIDE_PCT = 6.0           # above it the later sensor must read slow
ORDERS = ("n", "p")

FIELDS = {"window": 2, "case": 6, "pulse": 3, "sensors": 9, "threshold": 4}


@dataclass
class Bench:
    window: tuple = None
    cases: dict = field(default_factory=dict)        # name to (expected, flags)
    pulses: dict = field(default_factory=dict)       # name to (width, expected)
    sensors: dict = field(default_factory=dict)      # period to (dn, dp, cn, cp, flags)
    thresholds: dict = field(default_factory=dict)   # (delay, order) to (low, high)


def flags(words, line, number_of_line):
    values = []
    for word in words:
        value = number(word, number_of_line, line)
        if value not in (0, 1):
            raise BenchError(f"line {number_of_line}: '{line}' holds a flag that is neither 0 nor 1")
        values.append(int(value))
    return tuple(values)


def edge(value):
    """A time in ns, or None for the -1 of an edge that did not come."""
    if value == -1:
        return None
    if value < 0:
        raise BenchError(f"a negative time of {value} ns")
    return value


def parse(text):
    bench = Bench()
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or words[0] not in FIELDS:
            continue
        tag = words[0]
        if len(words) != FIELDS[tag] + 1:
            raise BenchError(f"line {count}: '{line}' needs {FIELDS[tag]} fields")
        if tag == "window":
            if bench.window is not None:
                raise BenchError(f"line {count}: a second window line")
            bench.window = tuple(number(word, count, line) for word in words[1:])
        elif tag == "case":
            name, expected = words[1], words[2]
            if expected not in STATES:
                raise BenchError(f"line {count}: '{expected}' is not a state")
            if name in bench.cases:
                raise BenchError(f"line {count}: case {name} appears twice")
            bench.cases[name] = (expected, flags(words[3:], line, count))
        elif tag == "pulse":
            if words[1] in bench.pulses:
                raise BenchError(f"line {count}: pulse {words[1]} appears twice")
            width, expected = (number(word, count, line) for word in words[2:])
            bench.pulses[words[1]] = (width, expected)
        elif tag == "sensors":
            period = number(words[1], count, line)
            if period != int(period) or period in bench.sensors:
                raise BenchError(f"line {count}: sensor period {words[1]} is not a new whole number")
            times = [edge(number(word, count, line)) for word in words[2:6]]
            bench.sensors[int(period)] = (*times, flags(words[6:], line, count))
        else:
            delay = number(words[1], count, line)
            order = words[2]
            if order not in ORDERS:
                raise BenchError(f"line {count}: order '{order}' is neither n nor p")
            low, high = (number(word, count, line) for word in words[3:])
            if not 0 <= low < high:
                raise BenchError(f"line {count}: '{line}' is not a bracket")
            if (delay, order) in bench.thresholds:
                raise BenchError(f"line {count}: threshold at {delay:g} ns, {order} first, appears twice")
            bench.thresholds[(delay, order)] = (low, high)
    for name, missing in (("window", bench.window is None), ("case", not bench.cases), ("pulse", not bench.pulses),
                          ("sensors", not bench.sensors), ("threshold", not bench.thresholds)):
        if missing:
            raise BenchError(f"the bench printed no {name} line")
    if sorted(bench.sensors) != list(range(len(bench.sensors))):
        raise BenchError("the sensor periods do not run from 0 without a gap")
    return bench


def state_of(values):
    """The state that four flags show, or None for a pattern that is no state."""
    for name, pattern in STATES.items():
        if values == pattern:
            return name
    return None


def expected_states(dn, dp):
    """States that a pair of arrivals allows, or None when neither came (the state is held)."""
    if dn is None and dp is None:
        return None
    if dn is None:
        return {"NSLOW"}
    if dp is None:
        return {"PSLOW"}
    first = min(dn, dp)
    if first <= 0:
        raise BenchError("a sensor edge at the launch has no ratio")
    ratio = 100.0 * abs(dn - dp) / first
    slow = "NSLOW" if dn > dp else "PSLOW"
    if ratio < INSIDE_PCT:
        return {"BALANCED"}
    if ratio > OUTSIDE_PCT:
        return {slow}
    return {"BALANCED", slow}


def figures(bench):
    out = {}

    # ideal edges
    case_wrong = sum(1 for expected, values in bench.cases.values() if state_of(values) != expected)
    out["case_wrong"] = case_wrong

    # sensor cells, with the state held through periods without an edge
    held = {"NONE"}
    sensor_wrong = undecided = 0
    for period in sorted(bench.sensors):
        dn, dp, cn, cp, values = bench.sensors[period]
        allowed = expected_states(dn, dp)
        if allowed is None:
            undecided += 1
            allowed = held
        if state_of(values) not in allowed:
            sensor_wrong += 1
        held = {state_of(values)} if state_of(values) in allowed else allowed
    out["sensor_wrong"] = sensor_wrong
    out["sensor_undecided_periods"] = undecided
    out["thcomp_wrong"] = case_wrong + sensor_wrong

    dn, dp, *_ = bench.sensors[0]
    if dn is not None:
        out["sensor_n_ns"] = dn
    if dp is not None:
        out["sensor_p_ns"] = dp
    if dn is not None and dp is not None:
        out["sensor_ratio_pct"] = 100.0 * abs(dn - dp) / min(dn, dp)
    clears = [value for *_, cn, cp, _ in bench.sensors.values() for value in (cn, cp) if value is not None]
    if clears:
        out["sensor_clear_min_ns"] = min(clears)
        out["sensor_clear_max_ns"] = max(clears)

    # pulse against the difference of the edges or the end of the window
    out["pulse_error_ns"] = max(abs(width - expected) for width, expected in bench.pulses.values())

    # dead band, as a share of the first edge's delay
    centres = {key: (low + high) / 2 for key, (low, high) in bench.thresholds.items()}
    out["threshold_min_pct"] = min(centres.values())
    out["threshold_max_pct"] = max(centres.values())
    out["threshold_resolution_pct"] = max(high - low for low, high in bench.thresholds.values())
    # a bracket at either end of the search says only that the dead band lies beyond it
    out["threshold_at_search_end"] = sum(1 for low, high in bench.thresholds.values()
                                         if low <= 0 or high >= SEARCH_TOP)
    spreads = []
    for delay in sorted({delay for delay, _ in centres}):
        for order in ORDERS:
            if (delay, order) in centres:
                out[f"threshold_{order}_first_{delay:g}ns_pct"] = centres[(delay, order)]
        if all((delay, order) in centres for order in ORDERS):
            spreads.append(abs(centres[(delay, "n")] - centres[(delay, "p")]))
    if spreads:
        out["threshold_order_spread_pct"] = max(spreads)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        values = figures(parse(read_log(argv)))
    except (OSError, BenchError) as error:
        print(f"thcompbench: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
