"""Figures of the PFD bench, from the edges that benches/pfd.sp prints.

The deck prints every crossing of VDD/2 of P, the replica output R, its
middle tap, LONG, SHORT, FLAG and the internal reset RN, as
"edge SIGNAL rise|fall NS FRACTION" (the time split in two to keep its
digits), with "edges SIGNAL RISES FALLS" counts, the clock, the maximum step
of the main run, the RESET_N pulses, the start of each case and the wall time
of each tran.
"""

import math
import sys
from dataclasses import dataclass, field

from .benchio import BenchError, number, print_figures, read_log

SIGNALS = ("p", "r", "tap", "long", "short", "flag", "rn")
CASES = ("long_270", "long_311", "ramp", "sweep", "reset", "rearm")
FLAG_READ_NS = 10.0      # FLAG is read this long after the fall of P
OUTPUT_NS = 10.0         # a flip-flop's output follows its clock edge within this
TAP_GUARD_NS = 10.0      # the tap's verdict is not judged this close to two P high times
CASE_LATE_NS = 50.0      # a launch belongs to the case that starts at most this after it
BANDS = {"long_270": (255.0, 295.0), "long_311": (300.0, 330.0)}
SWEEP_NEAR_NS = 0.5      # the sweep needs errors of both signs this close to zero
SWEEP_FAR_NS = 5.0       # and of both signs at least this far
SIGN_FLOOR_NS = 0.1      # no sign is judged on a smaller error
MATCH_NS = 1.0           # one comparison's launches in two runs lie this close

FIELDS = {"supply": 1, "step": 1, "clock": 2, "reset": 2, "case": 2, "stop": 1, "edges": 3, "edge": 4}
ELAPSED = "elapsed time since last call (seconds) ="


@dataclass
class Run:
    supply: float = None
    step: float = None                             # maximum step of the main run, ns
    clock: tuple = None                            # period and first rising edge
    resets: list = field(default_factory=list)     # falls and rises of RESET_N
    cases: list = field(default_factory=list)      # name and start
    stop: float = None
    counts: dict = field(default_factory=dict)     # signal to (rises, falls)
    edges: dict = field(default_factory=dict)      # signal to sorted (time, rising)
    timing: dict = field(default_factory=dict)     # name to (seconds, simulated ns)


def parse(text):
    run = Run()
    complete = False
    block = None
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith(ELAPSED):
            if block is not None:
                block[1] = number(line[len(ELAPSED):].strip(), line_number, line)
            continue
        words = line.split()
        if not words:
            continue
        tag = words[0]
        if tag == "complete" and len(words) == 1:
            complete = True
            continue
        if tag == "timing":
            if len(words) == 3 and words[1] == "begin":
                block = [words[2], None]
            elif len(words) == 4 and words[1] == "end" and block is not None and block[0] == words[2]:
                if block[1] is None:
                    raise BenchError(f"line {line_number}: no elapsed time was printed for {words[2]}")
                run.timing[words[2]] = (block[1], number(words[3], line_number, line))
                block = None
            else:
                raise BenchError(f"line {line_number}: '{line}' is not a timing line that follows its begin")
            continue
        if tag not in FIELDS:
            continue
        if len(words) != FIELDS[tag] + 1:
            raise BenchError(f"line {line_number}: '{line}' needs {FIELDS[tag]} fields")
        if tag == "supply":
            run.supply = number(words[1], line_number, line)
        elif tag == "step":
            run.step = number(words[1], line_number, line)
            if run.step <= 0:
                raise BenchError(f"line {line_number}: a maximum step of {run.step} ns")
        elif tag == "clock":
            run.clock = tuple(number(word, line_number, line) for word in words[1:])
            if run.clock[0] <= 0:
                raise BenchError(f"line {line_number}: a clock period of {run.clock[0]} ns")
        elif tag == "reset":
            fall, rise = (number(word, line_number, line) for word in words[1:])
            if rise <= fall:
                raise BenchError(f"line {line_number}: RESET_N rises before it falls")
            run.resets.append((fall, rise))
        elif tag == "case":
            if words[1] not in CASES:
                raise BenchError(f"line {line_number}: '{words[1]}' is not a case of the bench")
            run.cases.append((words[1], number(words[2], line_number, line)))
        elif tag == "stop":
            run.stop = number(words[1], line_number, line)
        elif tag == "edges":
            if words[1] not in SIGNALS:
                raise BenchError(f"line {line_number}: '{words[1]}' is not a signal of the bench")
            counts = [number(word, line_number, line) for word in words[2:]]
            if any(count < 0 or count != int(count) for count in counts):
                raise BenchError(f"line {line_number}: '{line}' holds a count that is not a whole number")
            run.counts[words[1]] = tuple(int(count) for count in counts)
        else:
            signal, way = words[1], words[2]
            if signal not in SIGNALS or way not in ("rise", "fall"):
                raise BenchError(f"line {line_number}: '{line}' names no signal and direction of the bench")
            whole = number(words[3], line_number, line)
            part = number(words[4], line_number, line)
            # the deck prints six digits, so a fraction just under 1 can read 1
            if whole != int(whole) or not 0 <= part <= 1:
                raise BenchError(f"line {line_number}: '{line}' is not a time split in whole ns and a fraction")
            run.edges.setdefault(signal, []).append((whole + part, way == "rise"))

    if not complete:
        raise BenchError("the deck did not reach its end")
    for name, value in (("supply", run.supply), ("step", run.step), ("clock", run.clock), ("stop", run.stop)):
        if value is None:
            raise BenchError(f"the bench printed no {name} line")
    if [name for name, _ in run.cases] != list(CASES):
        raise BenchError(f"the cases are {[name for name, _ in run.cases]}, not {list(CASES)} in order")
    starts = [start for _, start in run.cases]
    if starts != sorted(starts) or starts[-1] >= run.stop:
        raise BenchError("the cases do not start in order before the stop")
    if len(run.resets) != 2:
        raise BenchError(f"{len(run.resets)} RESET_N pulses, where the bench makes one at power-up and one in operation")
    if "run" not in run.timing:
        raise BenchError("the run printed no timing")
    for signal in SIGNALS:
        if signal not in run.counts:
            raise BenchError(f"the bench printed no edge count of {signal}")
        edges = sorted(run.edges.get(signal, []))
        rises = sum(1 for _, rising in edges if rising)
        if (rises, len(edges) - rises) != run.counts[signal]:
            raise BenchError(f"{signal} has {rises} rises and {len(edges) - rises} falls, "
                             f"where the deck counted {run.counts[signal]}")
        for index, (time, rising) in enumerate(edges):
            if rising != (index % 2 == 0):
                raise BenchError(f"{signal} does not alternate rise and fall from low at {time:.3f} ns")
        run.edges[signal] = edges
    return run


def times(run, signal, rising):
    return [time for time, way in run.edges[signal] if way == rising]


def high(run, signal, at):
    """The level of a signal at a time, from its edges; every signal starts low."""
    level = False
    for time, rising in run.edges[signal]:
        if time > at:
            break
        level = rising
    return level


def first_after(values, start, end=math.inf):
    for value in values:
        if start < value <= end:
            return value
    return None


def last_before(values, end, start=-math.inf):
    found = None
    for value in values:
        if start < value < end:
            found = value
    return found


@dataclass
class Comparison:
    launch: float
    fall: float
    release: int
    order: int
    case: str
    delay: float = None
    flagged: bool = False
    reading: str = "missing"
    paired: bool = False
    pulse: float = None
    widths: tuple = None

    @property
    def high_ns(self):
        return self.fall - self.launch

    @property
    def error(self):
        return None if self.delay is None else self.delay - self.high_ns

    def flag_expected(self):
        """True above two P high times, False below, None within the guard."""
        if self.delay is None:
            return None
        limit = 2 * self.high_ns
        if self.delay > limit + TAP_GUARD_NS:
            return True
        if self.delay < limit - TAP_GUARD_NS:
            return False
        return None

    def wrong_pairing(self):
        if self.flag_expected() is not False:
            return False
        return self.reading == "missing" or (self.reading in ("long", "short", "none") and not self.paired)

    def reads_long(self):
        return self.reading == "flag" or (self.reading == "long" and self.paired)


def case_of(run, launch):
    found = None
    for name, start in run.cases:
        if start <= launch + CASE_LATE_NS:
            found = name
    if found is None:
        raise BenchError(f"the launch at {launch:.3f} ns comes before the first case")
    return found


def comparisons(run):
    """One comparison for every launch whose fall of P comes with RN high."""
    period = run.clock[0]
    p_rises, p_falls = times(run, "p", True), times(run, "p", False)
    rn_rises = times(run, "rn", True)
    tap_rises, r_rises = times(run, "tap", True), times(run, "r", True)
    long_rises, long_falls = times(run, "long", True), times(run, "long", False)
    short_rises, short_falls = times(run, "short", True), times(run, "short", False)
    found, in_reset, cut = [], 0, 0
    for launch in p_rises:
        if not high(run, "rn", launch):
            in_reset += 1
            continue
        fall = first_after(p_falls, launch)
        if fall is None:
            raise BenchError(f"P rises at {launch:.3f} ns and never falls")
        if not high(run, "rn", fall):
            cut += 1
            continue
        release = sum(1 for time in rn_rises if time < launch) - 1
        order = sum(1 for other in found if other.release == release)
        item = Comparison(launch, fall, release, order, case_of(run, launch))

        tap = first_after(tap_rises, launch, launch + 2 * period)
        if tap is not None:
            edge = first_after(r_rises, tap, tap + 2 * period)
            if edge is not None:
                item.delay = edge - launch
        item.flagged = high(run, "flag", fall + FLAG_READ_NS)

        long_rise = first_after(long_rises, fall - 1e-9, fall + OUTPUT_NS)
        if long_rise is not None:
            long_fall = first_after(long_falls, long_rise)
            if long_fall is None:
                raise BenchError(f"LONG rises at {long_rise:.3f} ns and never falls")
            before = last_before(long_falls, long_rise)
            short_rise = last_before(short_rises, long_fall, before if before is not None else -math.inf)
            if short_rise is not None:
                short_fall = first_after(short_falls, short_rise)
                if short_fall is None:
                    raise BenchError(f"SHORT rises at {short_rise:.3f} ns and never falls")
                item.widths = (long_fall - long_rise, short_fall - short_rise)
                item.pulse = item.widths[0] - item.widths[1]
                item.reading = "long" if item.pulse > 0 else "short" if item.pulse < 0 else "none"
                if item.delay is not None:
                    edge = launch + item.delay
                    item.paired = edge <= short_rise <= edge + OUTPUT_NS
        if item.flagged:
            item.reading = "flag"
        elif long_rise is None:
            previous = found[-1] if found and found[-1].release == release else None
            item.reading = "idle" if previous is not None and previous.flagged else "missing"
        found.append(item)
    return found, in_reset, cut


def stretches(run):
    """Rising edges of CLK from each release of RESET_N to the rise of RN."""
    period, first = run.clock
    rn_rises, rn_falls = times(run, "rn", True), times(run, "rn", False)
    counts = []
    for fall, rise in run.resets:
        if high(run, "rn", rise):
            raise BenchError(f"RN is high when RESET_N rises at {rise:.3f} ns")
        if fall > 0 and first_after(rn_falls, fall, rise) is None:
            raise BenchError(f"RN does not fall in the RESET_N pulse from {fall:.3f} ns")
        released = first_after(rn_rises, rise)
        if released is None:
            raise BenchError(f"RN never rises after RESET_N does at {rise:.3f} ns")
        edges = math.floor((released - first) / period) - math.floor((rise - first) / period)
        counts.append(edges)
    return counts


def fit(points):
    """Least-squares gain and offset of the pulse against the error."""
    count = len(points)
    mean_x = sum(x for x, _ in points) / count
    mean_y = sum(y for _, y in points) / count
    spread = sum((x - mean_x) ** 2 for x, _ in points)
    if spread == 0:
        raise BenchError("the sweep's errors are all equal")
    gain = sum((x - mean_x) * (y - mean_y) for x, y in points) / spread
    return gain, mean_y - gain * mean_x


def need_delays(items, name):
    for item in items:
        if item.delay is None:
            raise BenchError(f"case {name}: the launch at {item.launch:.3f} ns has no tap and replica edge "
                             f"within two clock periods, so its delay is not known")


def figures(run):
    found, in_reset, cut = comparisons(run)
    by_case = {name: [item for item in found if item.case == name] for name in CASES}
    out = {"comparisons": len(found), "launches_in_reset": in_reset, "cut_launches": cut}

    for name in CASES:
        if name != "reset" and not by_case[name]:
            raise BenchError(f"case {name} made no comparison")
        need_delays(by_case[name], name)
    for name, (low, high_ns) in BANDS.items():
        for item in by_case[name]:
            if not low <= item.delay <= high_ns:
                raise BenchError(f"case {name}: a delay of {item.delay:.2f} ns, outside {low:g} to {high_ns:g} ns")

    out["wrong_pairing"] = sum(item.wrong_pairing() for item in found)
    out["flag_wrong"] = sum(1 for item in found if item.flag_expected() is not None
                            and item.flagged != item.flag_expected())

    # the first comparison after each release of the internal reset
    firsts = [item for item in found if item.order == 0]
    if len(firsts) != len(run.resets):
        raise BenchError(f"{len(firsts)} releases made a comparison, where the bench has {len(run.resets)} resets")
    wrong = 0
    for item in firsts:
        expected = item.flag_expected()
        if expected is None:
            raise BenchError(f"the first comparison after the release at {item.launch:.3f} ns has a delay of "
                             f"{item.delay:.2f} ns, too near two P high times to judge")
        wrong += not (item.flagged if expected else item.reading in ("long", "short") and item.paired)
    out["arming_wrong"] = wrong

    # long delays from the release
    out["delay_270_ns"] = sum(item.delay for item in by_case["long_270"]) / len(by_case["long_270"])
    out["long_270_ok"] = int(all(item.reads_long() for item in by_case["long_270"]))
    out["delay_311_ns"] = sum(item.delay for item in by_case["long_311"]) / len(by_case["long_311"])
    out["long_311_flag"] = int(all(item.reading == "flag" for item in by_case["long_311"]))

    # the ramp down through two P high times
    ramp = by_case["ramp"]
    if ramp[0].flag_expected() is not True:
        raise BenchError(f"the ramp starts at {ramp[0].delay:.2f} ns, not above two P high times")
    below = [item for item in ramp if item.flag_expected() is False]
    if len(below) < 2:
        raise BenchError(f"the ramp makes {len(below)} comparisons below two P high times, where 2 are needed")
    out["ramp_wrong_pairing"] = sum(item.wrong_pairing() for item in ramp)
    out["ramp_idle"] = sum(1 for item in ramp if item.reading == "idle")
    out["ramp_low_ns"] = min(item.delay for item in ramp)

    # pulse width against the delay error
    sweep = by_case["sweep"]
    points = [(item.error, item.pulse) for item in sweep if item.reading in ("long", "short", "none") and item.paired]
    errors = [item.error for item in sweep]
    for low, high_ns, what in ((-SWEEP_NEAR_NS, 0, "just below"), (0, SWEEP_NEAR_NS, "just above"),
                               (-math.inf, -SWEEP_FAR_NS, "well below"), (SWEEP_FAR_NS, math.inf, "well above")):
        if not any(low <= error <= high_ns and error != 0 for error in errors):
            raise BenchError(f"the sweep holds no delay {what} one P high time")
    out["sweep_points"] = len(points)
    out["p_high_ns"] = sum(item.high_ns for item in found) / len(found)
    if len(points) >= 2:
        gain, offset = fit(points)
        out["pulse_gain"] = gain
        out["pulse_offset_ns"] = offset
        out["pulse_residual_ns"] = max(abs(pulse - gain * error - offset) for error, pulse in points)
    if points:
        out["pulse_error_max_ns"] = max(abs(pulse - error) for error, pulse in points)
    misread = [abs(item.error) for item in sweep if abs(item.error) >= SIGN_FLOOR_NS
               and not (item.paired and item.pulse is not None and item.pulse * item.error > 0)]
    out["wrong_sign_max_ns"] = max(misread or [0.0])
    if len(points) >= 2 and out["pulse_gain"] > 0:
        # around the PFD's own zero a dead zone leaves the pulse flat: a point
        # that gives less than half the fit's pulse, or the other sign, is in it
        zero = -out["pulse_offset_ns"] / out["pulse_gain"]
        flat = [abs(error - zero) for error, pulse in points if abs(error - zero) >= SIGN_FLOOR_NS
                and (pulse * (error - zero) <= 0 or abs(pulse) < 0.5 * out["pulse_gain"] * abs(error - zero))]
        out["dead_zone_ns"] = max(flat or [0.0])
    widths = [min(item.widths) for item in found if item.widths is not None and item.paired]
    if widths:
        out["reset_pulse_min_ns"] = min(widths)

    # the stretch, and the comparisons after a reset in operation
    counts = stretches(run)
    out["stretch_edges_min"] = min(counts)
    out["stretch_edges_max"] = max(counts)
    out["rearm_wrong_pairing"] = sum(item.wrong_pairing() for item in by_case["rearm"])

    # run time, for the record
    out["max_step_ns"] = run.step
    seconds, simulated = run.timing["run"]
    if simulated <= 0:
        raise BenchError("the run simulated no time")
    out["run_s"] = seconds
    out["run_us"] = simulated / 1000
    out["run_s_per_us"] = seconds / (simulated / 1000)
    if "calibration" in run.timing:
        out["calibration_s"], calibrated = run.timing["calibration"]
        out["calibration_us"] = calibrated / 1000
    return out, found


def step_changes(first, second):
    """Largest changes between two runs' comparisons, matched one by one.

    Widths are compared where both runs read both pulses. The change of LONG
    less SHORT is also given less the change of the delay error, because the
    replica delay itself moves with the step.
    """
    if len(first) != len(second):
        raise BenchError(f"the runs made {len(first)} and {len(second)} comparisons")
    out = {"compared": 0, "reading_changes": 0, "width_change_max_ns": 0.0, "pulse_change_max_ns": 0.0,
           "pulse_less_error_change_max_ns": 0.0}
    for one, other in zip(first, second):
        if (one.case, one.release, one.order) != (other.case, other.release, other.order) \
                or abs(one.launch - other.launch) > MATCH_NS:
            raise BenchError(f"the comparison launched at {one.launch:.3f} ns ({one.case}) has no match in the "
                             f"other run, whose comparison there is launched at {other.launch:.3f} ns ({other.case})")
        if (one.reading, one.paired, one.flagged) != (other.reading, other.paired, other.flagged):
            out["reading_changes"] += 1
        if one.widths is None or other.widths is None:
            continue
        out["compared"] += 1
        width = max(abs(a - b) for a, b in zip(one.widths, other.widths))
        out["width_change_max_ns"] = max(out["width_change_max_ns"], width)
        out["pulse_change_max_ns"] = max(out["pulse_change_max_ns"], abs(one.pulse - other.pulse))
        if one.error is not None and other.error is not None:
            beyond = abs((one.pulse - one.error) - (other.pulse - other.error))
            out["pulse_less_error_change_max_ns"] = max(out["pulse_less_error_change_max_ns"], beyond)
    if out["compared"] == 0:
        raise BenchError("no comparison has both pulses in both runs")
    return out


def table(found):
    lines = ["period case      launch_ns  delay_ns  error_ns  reading  pulse_ns  paired  flag"]
    for index, item in enumerate(found):
        delay = "-" if item.delay is None else f"{item.delay:.3f}"
        error = "-" if item.error is None else f"{item.error:.3f}"
        pulse = "-" if item.pulse is None else f"{item.pulse:.3f}"
        lines.append(f"{index:6d} {item.case:9s} {item.launch:10.3f} {delay:>9s} {error:>9s} {item.reading:8s} "
                     f"{pulse:>9s}  {'yes' if item.paired else 'no':6s}  {int(item.flagged)}")
    return lines


def compare(argv):
    """The figures of --compare FIRST SECOND: two run logs, each step and the changes between them."""
    if len(argv) != 2:
        raise BenchError("--compare needs two run logs")
    runs = [figures(parse(read_log(argv, index))) for index in range(2)]
    return {"first_step_ns": runs[0][0]["max_step_ns"], "second_step_ns": runs[1][0]["max_step_ns"],
            **step_changes(runs[0][1], runs[1][1])}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["--compare"]:
            print_figures(compare(argv[1:]))
            return 0
        values, found = figures(parse(read_log(argv)))
    except (OSError, BenchError) as error:
        print(f"pfdbench: {error}", file=sys.stderr)
        return 1
    for line in table(found):
        print(line)
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
