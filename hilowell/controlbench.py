"""Figures of the pump control's benches, from what benches/control_rules.sp, benches/control_pulses.sp and
benches/control.sp print.

``rules`` reads the rule table's operating points, one a combination of the
threshold state, the delay state held on its move pulse and the six flags,
and compares each switch output with ``loopmodel.rule_table``. The keeper
output is compared only where the table sets or clears the latch: it must be
high where a P-well reverse move is wanted while KP is high, and low where a
P-well forward move is made. Elsewhere the latch holds whatever the operating
point left in it, so KEEP is not compared there. The pair move's current
select is not an output of the rules cell and is not checked by this bench.

``sequence`` reads the edges of the divider and control run over a plan of
comparisons and compares the pulses of the switch outputs and PAIR, the
keeper and LOCK with the rules of the plan's sections Operation and Limits
and start-up. A pulse belongs to the window in which it rises. The pair move
of comparison K rises from 80 to 60 ns before T, the time at which the delay
is compared. The delay move rises from 3 ns before the error begins to 20 ns
after T. A long error begins at T and a short one ERR before it, because
SHORT leads LONG there, and FLAG takes effect at the fall of P, whose clock
edge is 5 ns before T. A pulse in no window, or a second pulse of one output
in a window, is an extra move.

``pulses`` reads the same lines from the control alone, with the five move
outputs only: the moves of the comparisons clear of the band's edge and of
sensor pulses of 1.5 ns or more, every extra pulse, the band (an error of
1.5 ns each way must move a well and one of 0.5 ns must not), the widths and
the caps. Shorter sensor pulses are printed as moved or held.

A delay error from 1 to 1.6 ns each way is near the band's edge, where the
control may read either way. Its delay move is not judged but printed as
moved or held. Each of the comparisons after it is judged only where both
readings give the same pair move, keeper and LOCK, so LOCK is skipped from
such a comparison until 4 comparisons out of band or 16 in band settle the
counter. The skipped items are counted in ``*_skipped``. Where ``lock_in``
and ``lock_out`` count the band, a near-edge comparison is in band when the
control held.
"""

import sys
from dataclasses import dataclass
from types import SimpleNamespace

from .benchio import BenchError, number, read_log
from .loopmodel import BALANCED, BAND_NS, FORWARD, NSLOW, PSLOW, PW, REVERSE, rule_table

HIGH = 0.9   # a one is at least this fraction of the supply
LOW = 0.1    # a zero is at most this fraction

# the currents set the moves' charge, never which switches move
SIZING = SimpleNamespace(i_nw_ua=1.0, i_pw_ua=1.0, pair_nw_ua=1.0, pair_pw_ua=1.0)

# rules
STATES = {"nslow": NSLOW, "pslow": PSLOW, "balanced": BALANCED, "none": None}
DELAYS = ("long", "short", "band")
FLAGS = ("pw_forward", "pw_reverse", "nw_forward", "nw_reverse", "keeper", "above_vdd")
FLAG_WORDS = ("pwf", "pwr", "nwf", "nwr", "kp", "av")
OUTPUTS = ("nw_fwd", "nw_rev", "pw_fwd", "pw_rev", "keep")
POINTS = len(STATES) * len(DELAYS) * 2 ** len(FLAGS)

# pulses: an error at least the larger must move a well, and one at most the smaller must not
BAND_CHECK_NS = (0.5, 1.5)
PULSE_SIGNALS = ("nw_fwd", "nw_rev", "pw_fwd", "pw_rev", "pair")

# sequence
SIGNALS = ("clk", "rn", "p", "launch", "lock", "keep", "nw_fwd", "nw_rev", "pw_fwd", "pw_rev", "pair", "q2", "q4",
           "clrn")
MOVES = ("nw_fwd", "nw_rev", "pw_fwd", "pw_rev", "pair")
SEQUENCE_STATES = {1: NSLOW, 2: PSLOW, 3: BALANCED}
EDGE_NS = 1.6            # a delay error from BAND_NS to this is near the band's edge
CAP_ERROR_NS = 8.0       # a move this long is cut by the pulse cap
FLAG_WIDTH_NS = 10.0     # FLAG reads long by a whole cap
FLAG_LEAD_NS = 5.0       # the clock edge that lets P fall comes this long before T
MOVE_ERROR_NS = (1.6, 3.5)   # delay errors whose move width is held to the error
PAIR_ERROR_NS = (1.5, 3.5)   # sensor pulses whose pair move width is held to the pulse

# windows and readings, from T
PAIR_WINDOW_NS = (-80.0, -60.0)
DELAY_LEAD_NS = 3.0      # before the error begins
DELAY_END_NS = 20.0
KEEP_READ_NS = 100.0
LOCK_READ_NS = 150.0
OWNER_LEAD_NS = 30.0     # a LOCK edge belongs to the comparison whose T is at most this after it

# lock counter
LOCK_IN = 16
LOCK_OUT = 4
STRETCH_SETTLE_NS = 50.0


# rules

def parse_rules(text):
    supply, count, points = None, None, {}
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words or words[0] not in ("supply", "point", "points"):
            continue
        tag = words[0]
        wanted = {"supply": 2, "points": 2, "point": 14}[tag]
        if len(words) != wanted:
            raise BenchError(f"line {line_number}: '{line}' needs {wanted - 1} fields")
        if tag == "supply":
            supply = number(words[1], line_number, line)
            if supply <= 0:
                raise BenchError(f"line {line_number}: a supply of {supply} V")
            continue
        if tag == "points":
            count = number(words[1], line_number, line)
            continue
        state, delay = words[1], words[2]
        if state not in STATES or delay not in DELAYS:
            raise BenchError(f"line {line_number}: '{line}' names no state and delay state of the bench")
        bits = tuple(number(word, line_number, line) for word in words[3:9])
        if any(bit not in (0, 1) for bit in bits):
            raise BenchError(f"line {line_number}: '{line}' holds a flag that is neither 0 nor 1")
        key = (state, delay, tuple(int(bit) for bit in bits))
        if key in points:
            raise BenchError(f"line {line_number}: the point {describe(key)} is printed twice")
        points[key] = tuple(number(word, line_number, line) for word in words[9:])

    if supply is None:
        raise BenchError("the bench printed no supply line")
    if count is None:
        raise BenchError("the bench printed no point count, so it did not reach its end")
    if count != len(points):
        raise BenchError(f"{len(points)} points, where the deck counted {count:g}")
    if len(points) != POINTS:
        raise BenchError(f"{len(points)} points, where every combination makes {POINTS}")
    return supply, points


def describe(key):
    state, delay, bits = key
    raised = " ".join(word for word, bit in zip(FLAG_WORDS, bits) if bit) or "none"
    return f"{state} {delay} ({raised})"


def switches(moves):
    return {f"{well}_{'fwd' if direction == FORWARD else 'rev'}" for well, direction, *_ in moves}


def wants_pw_reverse(wanted):
    return any(well == PW and direction == REVERSE for well, direction, *_ in wanted)


def makes_pw_forward(moves):
    return any(well == PW and direction == FORWARD for well, direction, *_ in moves)


def expected_outputs(key):
    """Each output's expected level, with None where KEEP is not compared."""
    state, delay, bits = key
    flags = {name: bool(bit) for name, bit in zip(FLAGS, bits)}
    wanted, moves, _ = rule_table(STATES[state], delay, flags, 1.0, 1.0, SIZING)
    moving = switches(moves)
    levels = {output: int(output in moving) for output in OUTPUTS[:4]}
    levels["keep"] = None
    if flags["keeper"] and wants_pw_reverse(wanted):
        levels["keep"] = 1
    if makes_pw_forward(moves):
        levels["keep"] = 0
    return levels


def level(volts, supply):
    if volts >= HIGH * supply:
        return 1
    if volts <= LOW * supply:
        return 0
    return None


def rules_figures(supply, points):
    lines, disagreements, wrong = [], 0, 0
    for key, volts in points.items():
        found, levels = [], expected_outputs(key)
        for output, read in zip(OUTPUTS, volts):
            expected = levels[output]
            if expected is not None and level(read, supply) != expected:
                found.append(f"{output} expected {expected}, read {read:.4g} V")
        if found:
            disagreements += 1
            wrong += len(found)
            lines.append(f"wrong {describe(key)}: " + "; ".join(found))
    return lines, {"points": len(points), "disagreements": disagreements, "wrong_outputs": wrong}


# sequence

@dataclass
class Comparison:
    index: int
    time: float
    error: float
    flag: bool
    state: str
    pulse: float
    kp: bool

    @property
    def reading(self):
        if self.flag or self.error >= BAND_NS:
            return "long"
        return "short" if self.error <= -BAND_NS else "band"

    @property
    def near_edge(self):
        return not self.flag and BAND_NS <= abs(self.error) < EDGE_NS

    @property
    def capped(self):
        return self.flag or abs(self.error) >= CAP_ERROR_NS

    @property
    def width(self):
        return FLAG_WIDTH_NS if self.flag else abs(self.error)

    def readings(self):
        return ("band", self.reading) if self.near_edge else (self.reading,)

    def flags(self):
        return {name: self.kp and name in ("pw_reverse", "keeper") for name in FLAGS}

    def pair_window(self):
        return self.time + PAIR_WINDOW_NS[0], self.time + PAIR_WINDOW_NS[1]

    def delay_window(self):
        if self.flag:
            begins = self.time - FLAG_LEAD_NS
        else:
            begins = self.time + min(self.error, 0.0)
        return begins - DELAY_LEAD_NS, self.time + DELAY_END_NS


@dataclass
class Trace:
    start: int
    edges: list

    def high(self, at, before=False):
        value = self.start
        for time, rising in self.edges:
            if time > at or (before and time == at):
                break
            value = rising
        return bool(value)

    def times(self, rising):
        return [time for time, way in self.edges if way == rising]

    def pulses(self, stop):
        """(rise, fall) of every high pulse; one still high at the stop ends there."""
        found, rise = [], 0.0 if self.start else None
        for time, rising in self.edges:
            if rising:
                rise = time
            else:
                found.append((rise, time))
                rise = None
        if rise is not None:
            found.append((rise, stop))
        return found


@dataclass
class Run:
    supply: float
    step: float
    stop: float
    comparisons: list
    traces: dict


SEQUENCE_FIELDS = {"supply": 1, "step": 1, "stop": 1, "period": 7, "start": 2, "edges": 3, "edge": 4}


def parse_sequence(text, signals=SIGNALS):
    values, periods, starts, counts, edges = {}, [], {}, {}, {}
    complete = False
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        words = line.split()
        if not words:
            continue
        tag = words[0]
        if tag == "complete" and len(words) == 1:
            complete = True
            continue
        if tag not in SEQUENCE_FIELDS:
            continue
        if len(words) != SEQUENCE_FIELDS[tag] + 1:
            raise BenchError(f"line {line_number}: '{line}' needs {SEQUENCE_FIELDS[tag]} fields")
        if tag in ("supply", "step", "stop"):
            values[tag] = number(words[1], line_number, line)
            if values[tag] <= 0:
                raise BenchError(f"line {line_number}: a {tag} of {values[tag]}")
        elif tag == "period":
            periods.append(period(words, line_number, line))
        else:
            signal = words[1]
            if signal not in signals:
                raise BenchError(f"line {line_number}: '{signal}' is not a signal of the bench")
            if tag == "start":
                value = number(words[2], line_number, line)
                if value not in (0, 1):
                    raise BenchError(f"line {line_number}: a start level of '{words[2]}'")
                starts[signal] = int(value)
            elif tag == "edges":
                found = [number(word, line_number, line) for word in words[2:]]
                if any(count < 0 or count != int(count) for count in found):
                    raise BenchError(f"line {line_number}: '{line}' holds a count that is not a whole number")
                counts[signal] = tuple(int(count) for count in found)
            else:
                way = words[2]
                whole = number(words[3], line_number, line)
                part = number(words[4], line_number, line)
                # the deck prints six digits, so a fraction just under 1 can read 1
                if way not in ("rise", "fall") or whole != int(whole) or not 0 <= part <= 1:
                    raise BenchError(f"line {line_number}: '{line}' is not a direction and a time split in whole "
                                     f"ns and a fraction")
                edges.setdefault(signal, []).append((whole + part, way == "rise"))

    if not complete:
        raise BenchError("the deck did not reach its end")
    for name in ("supply", "step", "stop"):
        if name not in values:
            raise BenchError(f"the bench printed no {name} line")
    comparisons = check_periods(periods, values["stop"])
    traces = {}
    for signal in signals:
        if signal not in starts or signal not in counts:
            raise BenchError(f"the bench printed no start level or edge count of {signal}")
        traces[signal] = trace(signal, starts[signal], counts[signal], edges.get(signal, []), values["stop"])
    return Run(values["supply"], values["step"], values["stop"], comparisons, traces)


def period(words, line_number, line):
    index, time, error, flag, state, pulse, kp = (number(word, line_number, line) for word in words[1:])
    if index != int(index) or flag not in (0, 1) or kp not in (0, 1) or state not in SEQUENCE_STATES:
        raise BenchError(f"line {line_number}: '{line}' holds an index, FLAG, state or KP that the bench "
                         f"does not set")
    if pulse < 0:
        raise BenchError(f"line {line_number}: a sensor pulse of {pulse} ns")
    return Comparison(int(index), time, error, bool(flag), SEQUENCE_STATES[int(state)], pulse, bool(kp))


def check_periods(periods, stop):
    if not periods:
        raise BenchError("the bench printed no comparison")
    if [item.index for item in periods] != list(range(1, len(periods) + 1)):
        raise BenchError(f"the comparisons are numbered {[item.index for item in periods]}, not from 1 in order")
    for item, later in zip(periods, periods[1:]):
        # the keeper is read before the next pair move, and LOCK before the next FLAG
        if later.time - item.time <= KEEP_READ_NS - PAIR_WINDOW_NS[0]:
            raise BenchError(f"comparisons {item.index} and {later.index} are {later.time - item.time:g} ns "
                             f"apart, too close for their windows")
    for item in periods:
        if item.delay_window()[0] <= item.pair_window()[1]:
            raise BenchError(f"comparison {item.index}: an error of {item.error:g} ns reaches the pair window")
        if item.pair_window()[0] < 0:
            raise BenchError(f"comparison {item.index} at {item.time:g} ns starts before the run")
    if periods[-1].time + LOCK_READ_NS > stop + 1e-6:
        raise BenchError(f"the run stops at {stop:g} ns, before LOCK is read after the last comparison")
    return periods


def trace(signal, start, count, edges, stop):
    edges = sorted(edges)
    rises = sum(1 for _, rising in edges if rising)
    if (rises, len(edges) - rises) != count:
        raise BenchError(f"{signal} has {rises} rises and {len(edges) - rises} falls, where the deck counted {count}")
    for index, (time, rising) in enumerate(edges):
        if rising != ((index % 2 == 0) != bool(start)):
            raise BenchError(f"{signal} does not alternate rise and fall from {'high' if start else 'low'} "
                             f"at {time:.3f} ns")
        if index and time == edges[index - 1][0]:
            raise BenchError(f"{signal} has two edges at {time:.3f} ns")
        if not 0 <= time <= stop:
            raise BenchError(f"{signal} has an edge at {time:.3f} ns, outside the run")
    return Trace(start, edges)


def observe(run):
    """The widths of the pulses in each comparison's windows, and the extra moves."""
    windows = []
    for item in run.comparisons:
        windows.append(((item.index, "pair"), *item.pair_window()))
        windows.append(((item.index, "delay"), *item.delay_window()))
    seen = {key: {} for key, _, _ in windows}
    extra = []
    for output in MOVES:
        for rise, fall in run.traces[output].pulses(run.stop):
            home = next((key for key, start, end in windows if start <= rise <= end), None)
            if home is None or output in seen[home]:
                extra.append((output, rise, fall - rise))
            else:
                seen[home][output] = fall - rise
    return seen, extra


def keeper_after(keeper, kp, wanted, moves):
    if kp and wants_pw_reverse(wanted):
        keeper = True
    if makes_pw_forward(moves):
        keeper = False
    return keeper


def lock_after(lock, count, in_band, flag):
    """LOCK and the count of comparisons that disagree with it, after one comparison."""
    if flag:
        return False, 0
    if in_band == lock:
        return lock, 0
    count += 1
    if lock and count >= LOCK_OUT:
        return False, 0
    if not lock and count >= LOCK_IN:
        return True, 0
    return lock, count


@dataclass
class Expected:
    pairs: set
    delays: set
    locks: set
    keepers: set


def expected_sequence(comparisons):
    """What each comparison may do, over both readings of every near-edge comparison before it."""
    # LOCK, its count, the keeper and the band state of the comparison before
    states = {(False, 0, True, False)}
    found = []
    for item in comparisons:
        flags = item.flags()
        outcome = Expected(set(), set(), set(), set())
        after = set()
        for lock, count, keeper, last_in_band in states:
            pair = frozenset()
            if last_in_band and item.pulse > 0:
                wanted, moves, _ = rule_table(item.state, "band", flags, 0.0, item.pulse, SIZING)
                pair = frozenset({"pair"} | switches(moves))
                keeper = keeper_after(keeper, item.kp, wanted, moves)
            for reading in item.readings():
                delay, held = frozenset(), keeper
                if reading != "band":
                    wanted, moves, _ = rule_table(item.state, reading, flags, item.width, 0.0, SIZING)
                    delay = frozenset(switches(moves))
                    held = keeper_after(keeper, item.kp, wanted, moves)
                new_lock, new_count = lock_after(lock, count, reading == "band", item.flag)
                outcome.pairs.add(pair)
                outcome.delays.add(delay)
                outcome.locks.add(new_lock)
                outcome.keepers.add(held)
                after.add((new_lock, new_count, held, reading == "band"))
        states = after
        found.append(outcome)
    return found


def owner(comparisons, time):
    """The index of the comparison that a LOCK edge at this time follows, 0 before the first."""
    found = 0
    for item in comparisons:
        if item.time - OWNER_LEAD_NS <= time:
            found = item.index
    return found


def in_band_as_read(item, seen):
    if item.near_edge:
        return not any(output in seen[(item.index, "delay")] for output in MOVES[:4])
    return item.reading == "band"


def stretch_cleared(run):
    rn = run.traces["rn"].times(True)
    first = run.comparisons[0].time
    if not rn or rn[0] >= first:
        return 0
    release = rn[0]
    counter = [run.traces[name] for name in ("q2", "q4")]
    if not all(bit.high(release, before=True) for bit in counter):
        return 0
    settled = release + STRETCH_SETTLE_NS
    for bit in counter:
        if bit.high(settled) or any(settled < time <= first for time in bit.times(True)):
            return 0
    return 1


class Widths:
    """The pulses that give the caps and the widths' errors, gathered over the comparisons."""

    def __init__(self):
        self.found = {"cap_ns": [], "pair_cap_ns": [], "move_error_ns": [], "pair_error_ns": []}

    def take(self, item, pair, delay):
        moves = [(output, width) for output, width in delay.items() if output != "pair"]
        if item.capped:
            self.found["cap_ns"] += [(width, item.index, "delay", output, width) for output, width in moves]
        if item.pulse >= CAP_ERROR_NS:
            self.found["pair_cap_ns"] += [(width, item.index, "pair", output, width) for output, width in pair.items()]
        if not item.flag and MOVE_ERROR_NS[0] <= abs(item.error) <= MOVE_ERROR_NS[1]:
            self.found["move_error_ns"] += [(abs(width - abs(item.error)), item.index, "delay", output, width)
                                            for output, width in moves]
        if PAIR_ERROR_NS[0] <= item.pulse <= PAIR_ERROR_NS[1]:
            self.found["pair_error_ns"] += [(abs(width - item.pulse), item.index, "pair", output, width)
                                            for output, width in pair.items()]

    def report(self, lines, out):
        for found in self.found.values():
            for _, index, window, output, width in found:
                lines.append(f"width {index} {window} {output} {width:.2f} ns")
        for name, found in self.found.items():
            if found:
                out[name] = max(found)[0]
            else:
                lines.append(f"no pulse gives {name}")


def sequence_figures(run):
    seen, extra = observe(run)
    expected = expected_sequence(run.comparisons)
    lines = [f"extra {output} at {rise:.2f} ns, {width:.2f} ns wide" for output, rise, width in extra]
    out = {"comparisons": len(run.comparisons), "near_edge": 0, "move_wrong": 0, "extra_moves": len(extra),
           "pair_skipped": 0}
    tally = dict.fromkeys(("keeper_wrong", "keeper_skipped", "lock_wrong", "lock_skipped"), 0)
    widths = Widths()
    lock, keep = run.traces["lock"], run.traces["keep"]

    for item, outcome in zip(run.comparisons, expected):
        pair, delay = seen[(item.index, "pair")], seen[(item.index, "delay")]

        # moves
        wrong = []
        if len(outcome.pairs) == 1:
            wanted = next(iter(outcome.pairs))
            if set(pair) != wanted:
                wrong.append(f"pair move {names(wanted)}, pulsed {names(pair)}")
        else:
            out["pair_skipped"] += 1
        if item.near_edge:
            out["near_edge"] += 1
            lines.append(f"edge {item.index} {item.error:g} {'moved' if set(delay) - {'pair'} else 'held'}")
        else:
            wanted = next(iter(outcome.delays))
            if set(delay) != wanted:
                wrong.append(f"delay move {names(wanted)}, pulsed {names(delay)}")
        if wrong:
            out["move_wrong"] += 1
            lines.append(f"moves {item.index}: expected " + "; expected ".join(wrong))

        # widths
        widths.take(item, pair, delay)

        # keeper and LOCK
        for name, levels, trace, read_ns in (("keeper", outcome.keepers, keep, KEEP_READ_NS),
                                             ("lock", outcome.locks, lock, LOCK_READ_NS)):
            if len(levels) != 1:
                tally[name + "_skipped"] += 1
                continue
            wanted = next(iter(levels))
            if trace.high(item.time + read_ns) != wanted:
                tally[name + "_wrong"] += 1
                lines.append(f"{name} {item.index}: expected {int(wanted)}, read {1 - int(wanted)}")

    widths.report(lines, out)

    out["lock_wrong"], out["lock_skipped"] = tally["lock_wrong"], tally["lock_skipped"]
    out.update(lock_counts(run, seen, lines))
    out["keeper_wrong"], out["keeper_skipped"] = tally["keeper_wrong"], tally["keeper_skipped"]
    out["stretch_cleared"] = stretch_cleared(run)
    out["max_step_ns"] = run.step
    return lines, out


def pulses_figures(run):
    """The move pulses alone: moves clear of the band's edge, the band at 1.5 ns and 0.5 ns, widths and caps."""
    seen, extra = observe(run)
    expected = expected_sequence(run.comparisons)
    lines = [f"extra {output} at {rise:.2f} ns, {width:.2f} ns wide" for output, rise, width in extra]
    out = {"comparisons": len(run.comparisons), "move_wrong": len(extra), "band_wrong": 0}
    widths = Widths()
    for item, outcome in zip(run.comparisons, expected):
        pair, delay = seen[(item.index, "pair")], seen[(item.index, "delay")]
        moved = bool(set(delay) - {"pair"})
        if not item.flag and item.error:
            size = abs(item.error)
            if (size >= BAND_CHECK_NS[1] and not moved) or (size <= BAND_CHECK_NS[0] and moved):
                out["band_wrong"] += 1
                lines.append(f"band {item.index}: an error of {item.error:g} ns {'moved' if moved else 'held'}")
        if item.near_edge:
            lines.append(f"edge {item.index} {item.error:g} {'moved' if moved else 'held'}")
        elif set(delay) != next(iter(outcome.delays)):
            out["move_wrong"] += 1
            lines.append(f"moves {item.index}: expected delay move {names(next(iter(outcome.delays)))}, "
                         f"pulsed {names(delay)}")
        if 0 < item.pulse < PAIR_ERROR_NS[0]:
            lines.append(f"short pair {item.index} {item.pulse:g} {'moved' if pair else 'held'}")
        elif len(outcome.pairs) == 1 and set(pair) != next(iter(outcome.pairs)):
            out["move_wrong"] += 1
            lines.append(f"moves {item.index}: expected pair move {names(next(iter(outcome.pairs)))}, "
                         f"pulsed {names(pair)}")
        widths.take(item, pair, delay)
    widths.report(lines, out)
    out["max_step_ns"] = run.step
    return lines, out


def lock_counts(run, seen, lines):
    """Comparisons in band in a row up to LOCK's first rise, and out of band in a row before its first fall."""
    out = {}
    comparisons = run.comparisons
    band = [in_band_as_read(item, seen) for item in comparisons]
    rises = run.traces["lock"].times(True)
    index = owner(comparisons, rises[0]) if rises else 0
    count = 0
    while index - count > 0 and band[index - count - 1] and not comparisons[index - count - 1].flag:
        count += 1
    if count:
        out["lock_in"] = count
    else:
        lines.append("no lock_in: LOCK never rises after a comparison in band")
    for fall in run.traces["lock"].times(False):
        index = owner(comparisons, fall)
        if index and comparisons[index - 1].flag:
            continue
        count = 0
        while index - count > 0 and not band[index - count - 1]:
            count += 1
        out["lock_out"] = count
        break
    else:
        lines.append("no lock_out: LOCK never falls other than on FLAG")
    return out


def names(outputs):
    return " ".join(sorted(outputs)) or "none"


def show(values):
    for name, value in values.items():
        if name.endswith("_ns"):
            print(f"{name} = {value:.2f}")
        else:
            print(f"{name} = {value:g}")


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        if argv[:1] == ["rules"]:
            lines, values = rules_figures(*parse_rules(read_log(argv, 1)))
        elif argv[:1] == ["sequence"]:
            lines, values = sequence_figures(parse_sequence(read_log(argv, 1)))
        elif argv[:1] == ["pulses"]:
            lines, values = pulses_figures(parse_sequence(read_log(argv, 1), PULSE_SIGNALS))
        else:
            raise BenchError(f"the mode is rules, pulses or sequence, not {' '.join(argv[:1]) or 'missing'}")
    except (OSError, BenchError) as error:
        print(f"controlbench: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    show(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
