"""Figures of the threshold comparator's benches, from the lines that their decks print.

benches/thcomp.sp ("cases") prints "window HIGH DELAY" (the window and the
ideal first-edge delay, in ns), then for each maximum step "step NAME NS",
"case NAME CASE EXPECTED N P B D" for each ideal-edge case and "pulse NAME
CASE WIDTH EXPECTED" in ns, and "power fine UW", the mean power over the
dead-band cases. N, P, B and D are NSLOW, PSLOW, BALANCED and DECIDED read
as 0 or 1. The steps are "fine", which the flags are judged at, and
"coarse", the loop's. The fine step runs the first cases only; the others
are judged at the coarse step.

benches/thcomp_sensors.sp ("sensors") prints "window", "step" and "sensors
NAME PERIOD DN DP CN CP N P B D" for the sensor cells (arrival and clearing
in ns, -1 for an edge that did not come) at both steps.

benches/thcomp_search.sp ("search") prints "window HIGH DELAY" and
"threshold DELAY ORDER LOW HIGH", the bracket of the bisection in percent
of the first edge's delay.

"table OUT LABEL=LOG ..." writes the datasheet's dead-band table from
search logs, one row per label and delay.
"""

import sys
from dataclasses import dataclass, field

from .benchio import BenchError, number, print_figures, read_log
from .thcompdeck import AFTER_EMPTY, SEARCH_LOW, SEARCH_TOP

STATES = {
    "NONE": (0, 0, 0, 0),
    "NSLOW": (1, 0, 0, 1),
    "PSLOW": (0, 1, 0, 1),
    "BALANCED": (0, 0, 1, 1),
}
INSIDE_PCT = 4.0            # below this the pair must read balanced
OUTSIDE_PCT = 6.0           # above it the later sensor must read slow
ORDERS = ("n", "p")
STEPS = ("fine", "coarse")

FIELDS = {"window": 2, "step": 2, "case": 7, "pulse": 4, "sensors": 10, "power": 2, "threshold": 4}
NEEDS = {"cases": ("window", "step", "case", "pulse", "power"), "sensors": ("window", "step", "sensors"), "search": ("window", "threshold")}


@dataclass
class Bench:
    window: tuple = None
    steps: dict = field(default_factory=dict)        # step name to maximum step, ns
    cases: dict = field(default_factory=dict)        # (step, name) to (expected, flags)
    pulses: dict = field(default_factory=dict)       # (step, name) to (width, expected)
    sensors: dict = field(default_factory=dict)      # (step, period) to (dn, dp, cn, cp, flags)
    thresholds: dict = field(default_factory=dict)   # (delay, order) to (low, high)
    power: float = None                              # of the ideal-edge instance at the fine step, uW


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


def step_of(word, count, line, bench):
    if word not in STEPS:
        raise BenchError(f"line {count}: '{line}' names a step that is neither fine nor coarse")
    if word not in bench.steps:
        raise BenchError(f"line {count}: '{line}' comes before its step line")
    return word


def parse(text, kind="cases"):
    if kind not in NEEDS:
        raise BenchError(f"no bench of kind {kind!r}")
    bench = Bench()
    for count, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or words[0] not in FIELDS or words[0] not in NEEDS[kind]:
            continue
        tag = words[0]
        if len(words) != FIELDS[tag] + 1:
            raise BenchError(f"line {count}: '{line}' needs {FIELDS[tag]} fields")
        if tag == "window":
            if bench.window is not None:
                raise BenchError(f"line {count}: a second window line")
            bench.window = tuple(number(word, count, line) for word in words[1:])
        elif tag == "step":
            if words[1] not in STEPS or words[1] in bench.steps:
                raise BenchError(f"line {count}: '{line}' is not a new step")
            size = number(words[2], count, line)
            if size <= 0:
                raise BenchError(f"line {count}: a step of {size} ns")
            bench.steps[words[1]] = size
        elif tag == "case":
            step = step_of(words[1], count, line, bench)
            name, expected = words[2], words[3]
            if expected not in STATES:
                raise BenchError(f"line {count}: '{expected}' is not a state")
            if (step, name) in bench.cases:
                raise BenchError(f"line {count}: case {name} appears twice at the {step} step")
            bench.cases[(step, name)] = (expected, flags(words[4:], line, count))
        elif tag == "pulse":
            step = step_of(words[1], count, line, bench)
            if (step, words[2]) in bench.pulses:
                raise BenchError(f"line {count}: pulse {words[2]} appears twice at the {step} step")
            width, expected = (number(word, count, line) for word in words[3:])
            bench.pulses[(step, words[2])] = (width, expected)
        elif tag == "power":
            step_of(words[1], count, line, bench)
            if words[1] != "fine" or bench.power is not None:
                raise BenchError(f"line {count}: '{line}' is not the one power line of the fine step")
            bench.power = number(words[2], count, line)
            if bench.power <= 0:
                raise BenchError(f"line {count}: a power of {bench.power} uW")
        elif tag == "sensors":
            step = step_of(words[1], count, line, bench)
            period = number(words[2], count, line)
            if period != int(period) or (step, int(period)) in bench.sensors:
                raise BenchError(f"line {count}: sensor period {words[2]} is not a new whole number")
            times = [edge(number(word, count, line)) for word in words[3:7]]
            bench.sensors[(step, int(period))] = (*times, flags(words[7:], line, count))
        else:
            delay = number(words[1], count, line)
            order = words[2]
            if order not in ORDERS:
                raise BenchError(f"line {count}: order '{order}' is neither n nor p")
            low, high = (number(word, count, line) for word in words[3:])
            if not SEARCH_LOW <= low < high <= SEARCH_TOP:
                raise BenchError(f"line {count}: '{line}' is not a bracket")
            if (delay, order) in bench.thresholds:
                raise BenchError(f"line {count}: threshold at {delay:g} ns, {order} first, appears twice")
            bench.thresholds[(delay, order)] = (low, high)
    held = {"window": bench.window is not None, "step": bool(bench.steps), "case": bool(bench.cases),
            "pulse": bool(bench.pulses), "sensors": bool(bench.sensors), "power": bench.power is not None,
            "threshold": bool(bench.thresholds)}
    for name in NEEDS[kind]:
        if not held[name]:
            raise BenchError(f"the bench printed no {name} line")
    if kind in ("cases", "sensors"):
        check_steps(bench, kind)
    return bench


def check_steps(bench, kind):
    """The fine step holds some of the cases and their pulses, the coarse step all of them; both hold
    the same sensor periods, and the periods run from 0 without a gap."""
    missing = [step for step in STEPS if step not in bench.steps]
    if missing:
        raise BenchError(f"the bench printed no {missing[0]} step")
    tables = ((("cases", bench.cases, False), ("pulses", bench.pulses, False)) if kind == "cases"
              else (("sensor periods", bench.sensors, True),))
    for what, table, same in tables:
        names = {step: sorted(name for at, name in table if at == step) for step in STEPS}
        if not names["fine"]:
            raise BenchError(f"the bench printed no {what} at the fine step")
        if same and names["fine"] != names["coarse"]:
            raise BenchError(f"the {what} at the fine and coarse steps differ")
        if not set(names["fine"]) <= set(names["coarse"]):
            raise BenchError(f"some {what} of the fine step are missing at the coarse step")
    periods = sorted(period for step, period in bench.sensors if step == "fine")
    if periods != list(range(len(periods))):
        raise BenchError("the sensor periods do not run from 0 without a gap")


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


def wrong_at(bench, step, skip=()):
    """Wrong cases, wrong sensor periods and undecided periods at one step, leaving out the cases in skip."""
    cases = sum(1 for (at, name), (expected, values) in bench.cases.items()
                if at == step and name not in skip and state_of(values) != expected)
    held = {"NONE"}
    sensors = undecided = 0
    for period in sorted(period for at, period in bench.sensors if at == step):
        dn, dp, cn, cp, values = bench.sensors[(step, period)]
        allowed = expected_states(dn, dp)
        if allowed is None:
            undecided += 1
            allowed = held
        if state_of(values) not in allowed:
            sensors += 1
        held = {state_of(values)} if state_of(values) in allowed else allowed
    return cases, sensors, undecided


def case_figures(bench):
    out = {"fine_step_ns": bench.steps["fine"], "coarse_step_ns": bench.steps["coarse"], "power_uw": bench.power}

    # the cases that only the coarse step runs are judged there
    fine = {name for step, name in bench.cases if step == "fine"}
    cases, _, _ = wrong_at(bench, "fine", skip=AFTER_EMPTY)
    coarse_only, _, _ = wrong_at(bench, "coarse", skip=fine | set(AFTER_EMPTY))
    out["thcomp_wrong"] = cases + coarse_only
    out["coarse_wrong"], _, _ = wrong_at(bench, "coarse", skip=AFTER_EMPTY)
    # the cases right after a window without an edge, which only the coarse step runs
    missing = [name for name in AFTER_EMPTY if ("coarse", name) not in bench.cases]
    if missing:
        raise BenchError(f"the bench printed no case {missing[0]} at the coarse step")
    out["after_empty_wrong"] = sum(1 for name in AFTER_EMPTY
                                   if state_of(bench.cases[("coarse", name)][1]) != bench.cases[("coarse", name)][0])
    out["step_disagreements"] = sum(1 for (step, name), (_, values) in bench.cases.items()
                                    if step == "fine" and bench.cases[("coarse", name)][1] != values)

    # pulse against the difference of the edges or the end of the window
    for step, name in (("fine", "pulse_error_ns"), ("coarse", "pulse_error_coarse_ns")):
        out[name] = max(abs(width - expected) for (at, _), (width, expected) in bench.pulses.items() if at == step)
    out["pulse_step_change_ns"] = max(abs(width - bench.pulses[("coarse", name)][0])
                                      for (step, name), (width, _) in bench.pulses.items() if step == "fine")
    return out


def sensor_figures(bench):
    out = {"fine_step_ns": bench.steps["fine"], "coarse_step_ns": bench.steps["coarse"]}
    _, wrong, undecided = wrong_at(bench, "fine")
    out["sensor_wrong"] = wrong
    out["sensor_undecided_periods"] = undecided
    _, out["coarse_wrong"], _ = wrong_at(bench, "coarse")
    out["step_disagreements"] = sum(1 for (step, period), entry in bench.sensors.items()
                                    if step == "fine" and bench.sensors[("coarse", period)][4] != entry[4])

    dn, dp, *_ = bench.sensors[("fine", 0)]
    if dn is not None:
        out["sensor_n_ns"] = dn
    if dp is not None:
        out["sensor_p_ns"] = dp
    if dn is not None and dp is not None:
        out["sensor_ratio_pct"] = 100.0 * abs(dn - dp) / min(dn, dp)
    clears = [value for (step, _), (_, _, cn, cp, _) in bench.sensors.items() if step == "fine"
              for value in (cn, cp) if value is not None]
    # an edge that came and did not clear before the next launch
    out["sensor_uncleared"] = sum(1 for (step, _), (dn, dp, cn, cp, _) in bench.sensors.items() if step == "fine"
                                  for arrival, clear in ((dn, cn), (dp, cp)) if arrival is not None and clear is None)
    if clears:
        out["sensor_clear_min_ns"] = min(clears)
        out["sensor_clear_max_ns"] = max(clears)
    return out


def search_figures(bench):
    out = {}
    centres = {key: (low + high) / 2 for key, (low, high) in bench.thresholds.items()}
    out["threshold_min_pct"] = min(centres.values())
    out["threshold_max_pct"] = max(centres.values())
    out["threshold_resolution_pct"] = max(high - low for low, high in bench.thresholds.values())
    # a bracket at either end of the search says only that the dead band lies beyond it
    out["threshold_at_search_end"] = sum(1 for low, high in bench.thresholds.values()
                                         if low <= SEARCH_LOW or high >= SEARCH_TOP)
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


def figures(bench, kind="cases"):
    return {"cases": case_figures, "sensors": sensor_figures, "search": search_figures}[kind](bench)


def table(runs):
    """The datasheet's dead-band table, from (label, search log text) pairs."""
    rows = []
    for label, text in runs:
        bench = parse(text, "search")
        for delay in sorted({delay for delay, _ in bench.thresholds}):
            cells = []
            inside = True
            for order in ORDERS:
                if (delay, order) not in bench.thresholds:
                    raise BenchError(f"{label} at {delay:g} ns has no search with {order} first")
                low, high = bench.thresholds[(delay, order)]
                # a bracket at an end of the search only bounds the dead band
                if high >= SEARCH_TOP:
                    cells.append(f"> {low:.2f}")
                    inside = False
                elif low <= SEARCH_LOW:
                    cells.append(f"< {high:.2f}")
                    inside = False
                else:
                    centre = (low + high) / 2
                    cells.append(f"{centre:.2f}")
                    inside = inside and INSIDE_PCT <= centre <= OUTSIDE_PCT
            rows.append((label, f"{delay:g}", *cells, "yes" if inside else "no"))
    if not rows:
        raise BenchError("no search log was given")
    head = ("Corner", "First edge (ns)", "sensor_n first (%)", "sensor_p first (%)", "Within 4% to 6%")
    widths = [max(len(str(row[k])) for row in rows + [head]) for k in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [".. generated by make thcomp-dead-band (python -m hilowell.thcompbench table); do not edit", "",
             rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)).rstrip(), rule]
    lines += ["  ".join(str(text).ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    lines.append(rule)
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv and argv[0] == "table":
        if len(argv) < 3 or any("=" not in run for run in argv[2:]):
            print("usage: python -m hilowell.thcompbench table OUT LABEL=LOG ...", file=sys.stderr)
            return 2
        try:
            runs = []
            for run in argv[2:]:
                label, path = run.split("=", 1)
                with open(path) as handle:
                    runs.append((label, handle.read()))
            text = table(runs)
            with open(argv[1], "w") as handle:
                handle.write(text)
        except (OSError, BenchError) as error:
            print(f"thcompbench: {error}", file=sys.stderr)
            return 1
        return 0
    if not argv or argv[0] not in NEEDS:
        print(f"usage: python -m hilowell.thcompbench {{{'|'.join(NEEDS)}}} [run.log]", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        values = figures(parse(read_log(argv, 1), kind), kind)
    except (OSError, BenchError) as error:
        print(f"thcompbench: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
