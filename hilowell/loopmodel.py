"""Behavioural model of the generator's loop, one step per comparison.

The model reads the tables that ``make loop-data``, ``make thcomp-dead-band``
and ``python -m hilowell.sizing`` write under doc/ and applies the pump
control's rule table to them. ``python -m hilowell.loopdoc`` runs it at every
corner and writes the datasheet and the sizing that the control and the pumps
are drawn to.
"""

import csv
import math
import re
from dataclasses import dataclass, field, replace
from pathlib import Path

DOC = Path(__file__).resolve().parent.parent / "doc"

CLK_MHZ = 10.0
REFERENCE_NS = 100.0
BAND_NS = 1.0                # delay in band while LONG less SHORT is within this
WINDOW_NS = 170.0            # the comparator decides within this of each launch
STRETCH_US = 2.0
CORNERS = ("tt", "sf", "fs", "ss", "ff")

# thresholds of the clamps, the keeper and the VNW-above-VDD comparison
PW_FORWARD_CLAMP = 0.37
PW_FLOOR = 0.05
KEEPER_CLOSE = 0.02
KEEPER_TAP = 0.005
NW_FORWARD_CLAMP = 0.84
NW_REVERSE_CLAMP = 1.88
ABOVE_VDD = 0.03

# limits of the specification, and the step and gain that the loop is sized to
VPW_MIN, VPW_MAX = 0.0, 0.40
VNW_MIN, VNW_MAX = 0.80, 1.95
STEP_LIMIT_MV = 17.0         # largest step at 27 C
STEP_SPREAD = 0.10           # room left for the cap and the pump current running long together
GAIN_LIMIT = 0.5             # balance-loop gain with the state's latency
LOCK_ERROR_PCT = 4.0
SETTLE_US = 20.0
GAP_PCT = 10.0
SETTLE_BAND_PCT = 10.0

# length of a loop run and of a loop case, in comparisons
RUN_AFTER = 16
RUN_MAX = 90
RUN_MAX_UNLOCKED = 60        # ss and ff, where LOCK does not rise
CASE_AFTER = 2
CASE_MAX = 40

NSLOW, PSLOW, BALANCED = "NSLOW", "PSLOW", "BALANCED"
NW, PW = "nw", "pw"
FORWARD, REVERSE = 1, -1


class ModelError(ValueError):
    """A table is missing or garbled, or a run left the tables' range."""


# tables

def read_rows(path, columns):
    """Rows of a generated CSV table as dicts, after its comment lines."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    lines = [line for line in text.splitlines() if line and not line.startswith("#")]
    reader = csv.DictReader(lines)
    if reader.fieldnames is None or list(reader.fieldnames) != list(columns):
        raise ModelError(f"{path}: the columns are {reader.fieldnames}, not {list(columns)}")
    rows = []
    for number, row in enumerate(reader, 2):
        if None in row or any(value is None or value == "" for value in row.values()):
            raise ModelError(f"{path}: row {number} does not have {len(columns)} fields")
        rows.append(row)
    if not rows:
        raise ModelError(f"{path}: no rows")
    return rows


def to_number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ModelError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ModelError(f"{where}: '{text}' is not finite")
    return value


def delay_or_none(text, where):
    """A delay in ns, or None for the -1 of an edge that did not come within the bench's window."""
    value = to_number(text, where)
    if value == -1:
        return None
    if value <= 0:
        raise ModelError(f"{where}: a delay of {value} ns")
    return value


class Grid:
    """Values over VPW by VNW, read between the points bilinearly, in the logarithm when asked."""

    def __init__(self, points, name, logarithmic=False):
        self.name = name
        self.points = dict(points)
        self.vpws = sorted({key[0] for key in self.points})
        self.vnws = sorted({key[1] for key in self.points})
        if len(self.vpws) < 2 or len(self.vnws) < 2 or len(self.points) != len(self.vpws) * len(self.vnws):
            raise ModelError(f"{name}: the points do not fill a rectangle of VPW by VNW")
        self.logarithmic = logarithmic

    def cell(self, axis, value):
        if value < axis[0] - 1e-9 or value > axis[-1] + 1e-9:
            return None
        for index in range(len(axis) - 1):
            if value <= axis[index + 1] + 1e-12:
                return index
        return len(axis) - 2

    def at(self, vpw, vnw, missing=None):
        """The value at (vpw, vnw); a missing corner point counts as ``missing``, or fails when that is None."""
        i = self.cell(self.vpws, vpw)
        j = self.cell(self.vnws, vnw)
        if i is None or j is None:
            raise ModelError(f"{self.name}: VPW {vpw:.4f} V, VNW {vnw:.4f} V is outside the table "
                             f"({self.vpws[0]:g} to {self.vpws[-1]:g} V by {self.vnws[0]:g} to {self.vnws[-1]:g} V)")
        p0, p1 = self.vpws[i], self.vpws[i + 1]
        n0, n1 = self.vnws[j], self.vnws[j + 1]
        corners = []
        for key in ((p0, n0), (p0, n1), (p1, n0), (p1, n1)):
            value = self.points[key]
            if value is None:
                if missing is None:
                    raise ModelError(f"{self.name}: no value at VPW {key[0]:g} V, VNW {key[1]:g} V")
                value = missing
            corners.append(math.log(value) if self.logarithmic else value)
        x = (vpw - p0) / (p1 - p0)
        y = (vnw - n0) / (n1 - n0)
        value = ((1 - x) * (1 - y) * corners[0] + (1 - x) * y * corners[1]
                 + x * (1 - y) * corners[2] + x * y * corners[3])
        return math.exp(value) if self.logarithmic else value


@dataclass
class Corner:
    name: str
    supply: float
    replica: Grid
    sensor_n: Grid
    sensor_p: Grid
    pfd_gain: float
    pfd_offset_ns: float
    p_high_ns: float
    dead_band: dict            # "n" or "p" first: sorted (first edge ns, threshold %)

    def threshold_pct(self, first, delay_ns):
        """Dead band against the first edge, interpolated over the first edge's delay."""
        points = self.dead_band[first]
        if delay_ns <= points[0][0]:
            return points[0][1]
        for (x0, y0), (x1, y1) in zip(points, points[1:]):
            if delay_ns <= x1:
                return y0 + (y1 - y0) * (delay_ns - x0) / (x1 - x0)
        return points[-1][1]


@dataclass
class Wells:
    """Well capacitances in pF: each well's whole load, and the P-well to deep n-well junction between them."""
    nw_pf: float
    pw_pf: float
    couple_pf: float

    def steps(self, charge_nw, charge_pw, pw_held=False):
        """Well changes in V for charges in pC (uA times ns over 1000)."""
        if pw_held:
            return charge_nw / self.nw_pf, 0.0
        det = self.nw_pf * self.pw_pf - self.couple_pf ** 2
        return ((charge_nw * self.pw_pf + charge_pw * self.couple_pf) / det,
                (charge_pw * self.nw_pf + charge_nw * self.couple_pf) / det)


@dataclass
class Sizing:
    i_nw_ua: float             # delay moves
    i_pw_ua: float
    cap_ns: float
    pair_nw_ua: float          # the two halves of a pair move
    pair_pw_ua: float
    lock_in: int = 16
    lock_out: int = 4


@dataclass
class Data:
    corners: dict              # run name ("tt", "fs_vdd_1.14") to Corner
    wells: Wells
    tau_currents: dict         # "nw" and "pw" to the sizing report's pump current in uA


def simple_table(path):
    """Rows of an RST simple table, the first row being the header."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    rules = [index for index, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line)]
    if len(rules) < 3:
        raise ModelError(f"{path}: no simple table")
    spans = [match.span() for match in re.finditer(r"=+", lines[rules[0]])]

    def split(line):
        return [line[start:end if index < len(spans) - 1 else None].strip()
                for index, (start, end) in enumerate(spans)]

    header = split(lines[rules[0] + 1])
    rows = [split(line) for line in lines[rules[1] + 1:rules[2]] if line.strip()]
    if not rows:
        raise ModelError(f"{path}: the table has no rows")
    return header, rows


def bound(text, where):
    """A dead band from the table; '< x' and '> x' are the search's ends and count as x."""
    match = re.fullmatch(r"([<>] )?([-+.0-9]+)", text)
    if not match:
        raise ModelError(f"{where}: '{text}' is not a dead band")
    return to_number(match.group(2), where)


def read_dead_band(path):
    header, rows = simple_table(path)
    expected = ["Corner", "First edge (ns)", "sensor_n first (%)", "sensor_p first (%)", "Within 4% to 6%"]
    if header != expected:
        raise ModelError(f"{path}: the header is {header}, not {expected}")
    bands = {}
    for row in rows:
        where = f"{path}, {row[0]} at {row[1]} ns"
        first = to_number(row[1], where)
        band = bands.setdefault(row[0], {"n": [], "p": []})
        band["n"].append((first, bound(row[2], where)))
        band["p"].append((first, bound(row[3], where)))
    for name, band in bands.items():
        for points in band.values():
            points.sort()
            if len({x for x, _ in points}) != len(points):
                raise ModelError(f"{path}: {name} has a first edge twice")
    return bands


def read_wells(path):
    """The pump table of the sizing report: well capacitances and the currents for tau."""
    text_rows = None
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    for index, line in enumerate(lines):
        if line.startswith("Well  Logic load (pF)"):
            text_rows = lines[index + 2:index + 4]
            break
    if text_rows is None:
        raise ModelError(f"{path}: no pump current table")
    found = {}
    for line in text_rows:
        words = line.split()
        if len(words) != 6 or words[0] not in ("NW", "PW"):
            raise ModelError(f"{path}: '{line}' is not a row of the pump current table")
        found[words[0].lower()] = [to_number(word, path) for word in words[1:]]
    if set(found) != {NW, PW}:
        raise ModelError(f"{path}: the pump current table lacks a well")
    logic_nw, island_nw, load_nw, _, current_nw = found[NW]
    logic_pw, island_pw, load_pw, _, current_pw = found[PW]
    for logic, island, load in ((logic_nw, island_nw, load_nw), (logic_pw, island_pw, load_pw)):
        if abs(logic + island - load) > 0.002:
            raise ModelError(f"{path}: {logic} pF and {island} pF do not add up to {load} pF")
    # the island's P-well figure is its junction to the deep n-well, which both wells carry
    return Wells(load_nw, load_pw, island_pw), {NW: current_nw, PW: current_pw}


def load(doc=DOC):
    doc = Path(doc)
    replica, sensors = {}, {}
    for row in read_rows(doc / "loop_data" / "replica.csv", ("run", "vpw_v", "vnw_v", "delay_ns")):
        where = f"replica.csv, {row['run']}"
        key = (to_number(row["vpw_v"], where), to_number(row["vnw_v"], where))
        points = replica.setdefault(row["run"], {})
        if key in points:
            raise ModelError(f"{where}: the point {key} appears twice")
        points[key] = delay_or_none(row["delay_ns"], where)
    for row in read_rows(doc / "loop_data" / "sensors.csv", ("run", "vpw_v", "vnw_v", "sensor_n_ns", "sensor_p_ns")):
        where = f"sensors.csv, {row['run']}"
        key = (to_number(row["vpw_v"], where), to_number(row["vnw_v"], where))
        points = sensors.setdefault(row["run"], {})
        if key in points:
            raise ModelError(f"{where}: the point {key} appears twice")
        points[key] = (delay_or_none(row["sensor_n_ns"], where), delay_or_none(row["sensor_p_ns"], where))
    pfd = {}
    for row in read_rows(doc / "loop_data" / "pfd.csv", ("corner", "gain", "offset_ns", "dead_zone_ns", "p_high_ns")):
        where = f"pfd.csv, {row['corner']}"
        pfd[row["corner"]] = (to_number(row["gain"], where), to_number(row["offset_ns"], where),
                              to_number(row["p_high_ns"], where))
    bands = read_dead_band(doc / "thcomp_dead_band.rst")
    wells, currents = read_wells(doc / "sizing.rst")

    if set(replica) != set(sensors):
        raise ModelError(f"the replica runs {sorted(replica)} and the sensor runs {sorted(sensors)} differ")
    corners = {}
    for run in replica:
        process = run.split("_vdd_")[0]
        supply = float(run.split("_vdd_")[1]) if "_vdd_" in run else 1.2
        for what, table in (("pfd", pfd), ("dead band", bands)):
            if process not in table:
                raise ModelError(f"no {what} figures for {process}")
        if set(replica[run]) != set(sensors[run]):
            raise ModelError(f"the replica and sensor grids of {run} differ")
        gain, offset, high = pfd[process]
        if gain <= 0:
            raise ModelError(f"the pfd gain at {process} is {gain}")
        corners[run] = Corner(
            run, supply, Grid(replica[run], f"replica {run}"),
            Grid({key: value[0] for key, value in sensors[run].items()}, f"sensor_n {run}", logarithmic=True),
            Grid({key: value[1] for key, value in sensors[run].items()}, f"sensor_p {run}", logarithmic=True),
            gain, offset, high, bands[process])
    for name in CORNERS:
        if name not in corners:
            raise ModelError(f"the tables hold no run at {name}")
    return Data(corners, wells, currents)


# one comparison

@dataclass
class State:
    vpw: float
    vnw: float
    keeper: bool = True
    decided: str = None        # last threshold state decided since reset
    pending: str = None        # threshold state read in the period before, for this comparison
    last_delay: str = None     # delay state of the comparison before, None after reset
    lock: bool = False
    count_in: int = 0
    count_out: int = 0


@dataclass
class Step:
    index: int
    vpw: float                 # wells at the launch, before this comparison's moves
    vnw: float
    delay_ns: float            # at the wells after the pair move
    pulse_ns: float            # LONG less SHORT
    delay_state: str           # long, short or band
    state: str                 # threshold state used, of the period before
    sensor_pulse_ns: float     # the comparator's live PULSE of this period
    gap_pct: float             # the sensors at the launch, against their mean
    flags: tuple               # at the launch, for the pair move
    delay_flags: tuple = ()    # after the pair move, for the delay move
    pair_moves: list = field(default_factory=list)  # (well, direction, pulse ns, current uA)
    moves: list = field(default_factory=list)       # delay moves
    keeper_closed: bool = False
    pair: bool = False
    lock: bool = False
    pair_dvpw_mv: float = 0.0
    pair_dvnw_mv: float = 0.0
    delay_dvpw_mv: float = 0.0
    delay_dvnw_mv: float = 0.0

    def step_mv(self, well):
        """The larger single pulse's step on ``well``, of the pair move and the delay move."""
        if well == PW:
            return max(abs(self.pair_dvpw_mv), abs(self.delay_dvpw_mv))
        return max(abs(self.pair_dvnw_mv), abs(self.delay_dvnw_mv))


def sensors_at(corner, vpw, vnw):
    """Both sensor delays in ns; an edge beyond the sensor bench's 400 ns counts as 400 ns."""
    return (corner.sensor_n.at(vpw, vnw, missing=400.0), corner.sensor_p.at(vpw, vnw, missing=400.0))


def threshold_state(corner, vpw, vnw):
    """(state, PULSE in ns), or (None, 0) when neither edge comes within the window.

    PULSE runs from the first edge to the second, or to the window's end, and
    a BALANCED read gives its small pulse too.
    """
    tn, tp = sensors_at(corner, vpw, vnw)
    fast, slow = min(tn, tp), max(tn, tp)
    if fast >= WINDOW_NS:
        return None, 0.0
    first = "n" if tn <= tp else "p"
    slow = min(slow, WINDOW_NS)
    if (slow - fast) / fast * 100 < corner.threshold_pct(first, fast):
        return BALANCED, slow - fast
    return (PSLOW if first == "n" else NSLOW), slow - fast


def gap_pct(corner, vpw, vnw):
    tn, tp = sensors_at(corner, vpw, vnw)
    return 200.0 * (tn - tp) / (tn + tp)


def flags_of(vpw, vnw, supply):
    return {"pw_forward": vpw >= PW_FORWARD_CLAMP, "pw_reverse": vpw <= PW_FLOOR,
            "nw_forward": vnw <= NW_FORWARD_CLAMP, "nw_reverse": vnw >= NW_REVERSE_CLAMP,
            "keeper": vpw < KEEPER_CLOSE, "above_vdd": vnw > supply + ABOVE_VDD}


def blocked(flags, well, direction):
    return flags[f"{well}_{'forward' if direction == FORWARD else 'reverse'}"]


def rule_table(state, delay_state, flags, pulse, sensor_pulse, sizing):
    """Wanted moves, the moves made after the replacement rules, and whether a pair move was made.

    A move is (well, direction, pulse ns, current uA). With no state decided
    since reset the table of BALANCED applies without its forward moves.
    """
    current = {NW: sizing.i_nw_ua, PW: sizing.i_pw_ua}
    if state in (NSLOW, PSLOW):
        slow = PW if state == NSLOW else NW
        fast = NW if slow == PW else PW
        if delay_state == "long":
            wanted = [(slow, FORWARD, pulse, current[slow])]
            if not blocked(flags, slow, FORWARD):
                return wanted, wanted, False
            if fast == NW and flags["above_vdd"]:
                return wanted, [(NW, FORWARD, pulse, current[NW])], False
            return wanted, [], False
        if delay_state == "short":
            wanted = [(fast, REVERSE, pulse, current[fast])]
            if not blocked(flags, fast, REVERSE):
                return wanted, wanted, False
            if not blocked(flags, slow, REVERSE):
                return wanted, [(slow, REVERSE, pulse, current[slow])], False
            return wanted, [], False
        pair_current = {NW: sizing.pair_nw_ua, PW: sizing.pair_pw_ua}
        wanted = [(slow, FORWARD, sensor_pulse, pair_current[slow]), (fast, REVERSE, sensor_pulse, pair_current[fast])]
        if blocked(flags, slow, FORWARD) or blocked(flags, fast, REVERSE) or sensor_pulse <= 0:
            return wanted, [], False
        return wanted, wanted, True
    if delay_state == "band":
        return [], [], False
    direction = FORWARD if delay_state == "long" else REVERSE
    if state is None and direction == FORWARD:
        return [], [], False
    wanted = [(well, direction, pulse, current[well]) for well in (NW, PW)]
    return wanted, [move for move in wanted if not blocked(flags, *move[:2])], False


def pump_pulse(state, data, sizing, wanted, moves, flags, may_close=True):
    """Make one pump pulse's moves on ``state``: (moves made, keeper closed, VPW step mV, VNW step mV)."""
    vpw, vnw = state.vpw, state.vnw
    closed = False

    # the keeper closes on a wanted P-well reverse move below its threshold and opens on a forward one
    if may_close and flags["keeper"] and any(well == PW and direction == REVERSE for well, direction, *_ in wanted):
        closed = not state.keeper
        state.keeper = True
        state.vpw = KEEPER_TAP
    moves = [move for move in moves if not (move[0] == PW and move[1] == REVERSE and state.keeper)]
    if any(well == PW and direction == FORWARD for well, direction, *_ in moves):
        state.keeper = False

    charge = {NW: 0.0, PW: 0.0}
    for well, direction, width, current in moves:
        width = min(width, sizing.cap_ns)
        # a forward move lowers VNW and raises VPW
        sign = -direction if well == NW else direction
        charge[well] += sign * current * width / 1000.0
    dnw, dpw = data.wells.steps(charge[NW], charge[PW], pw_held=state.keeper)
    state.vnw += dnw
    state.vpw = KEEPER_TAP if state.keeper else state.vpw + dpw
    return moves, closed, 1000 * (state.vpw - vpw), 1000 * (state.vnw - vnw)


def comparison(corner, data, sizing, state, index, clk_mhz=CLK_MHZ):
    """Apply one comparison to ``state`` and return its Step.

    The pair move is made at the comparator's live PULSE, ahead of the delay
    comparison of the same period, because the control stores no pulse. It
    takes the direction of the period before and is made only when the
    comparison before was in band. The delay is then read at the wells it
    left, and a delay move follows when that delay is out of band.
    """
    high_ns = corner.p_high_ns + 1000.0 / clk_mhz - 1000.0 / CLK_MHZ
    vpw, vnw = state.vpw, state.vnw
    used = state.pending if state.pending is not None else state.decided
    read, sensor_pulse = threshold_state(corner, vpw, vnw)
    if read is not None:
        state.decided = read
    state.pending = read
    flags = flags_of(vpw, vnw, corner.supply)
    step = Step(index, vpw, vnw, None, None, None, used, sensor_pulse, gap_pct(corner, vpw, vnw),
                tuple(name for name, raised in flags.items() if raised))

    # pair move
    if state.last_delay == "band":
        wanted, moves, step.pair = rule_table(used, "band", flags, 0.0, sensor_pulse, sizing)
        step.pair_moves, closed, step.pair_dvpw_mv, step.pair_dvnw_mv = pump_pulse(
            state, data, sizing, wanted, moves, flags, may_close=sensor_pulse > 0)
        step.keeper_closed |= closed

    # delay comparison
    delay = corner.replica.at(state.vpw, state.vnw)
    tap_low = delay > 2 * high_ns
    if tap_low:
        pulse, delay_state = sizing.cap_ns, "long"
    else:
        pulse = corner.pfd_gain * (delay - high_ns) + corner.pfd_offset_ns
        delay_state = "long" if pulse > BAND_NS else "short" if pulse < -BAND_NS else "band"
    step.delay_ns, step.pulse_ns, step.delay_state = delay, pulse, delay_state

    # delay move, on flags decided again after the pair move
    flags = flags_of(state.vpw, state.vnw, corner.supply)
    step.delay_flags = tuple(name for name, raised in flags.items() if raised)
    if delay_state != "band":
        wanted, moves, _ = rule_table(used, delay_state, flags, abs(pulse), 0.0, sizing)
        step.moves, closed, step.delay_dvpw_mv, step.delay_dvnw_mv = pump_pulse(
            state, data, sizing, wanted, moves, flags)
        step.keeper_closed |= closed
    state.last_delay = delay_state

    if tap_low:
        state.lock, state.count_in, state.count_out = False, 0, 0
    elif delay_state == "band":
        state.count_out = 0
        state.count_in += 1
        if state.count_in >= sizing.lock_in:
            state.lock = True
    else:
        state.count_in = 0
        state.count_out += 1
        if state.count_out >= sizing.lock_out:
            state.lock = False
    step.lock = state.lock
    return step


def reset_state(corner):
    return State(vpw=KEEPER_TAP, vnw=corner.supply)


def run_max(name):
    return RUN_MAX_UNLOCKED if name.split("_vdd_")[0] in ("ss", "ff") else RUN_MAX


def simulate(corner, data, sizing, state=None, count=None, clk_mhz=CLK_MHZ, end_after=RUN_AFTER):
    """Comparisons until ``end_after`` after the later of LOCK rising and the last pair move, or ``count``."""
    state = reset_state(corner) if state is None else state
    count = run_max(corner.name) if count is None else count
    steps, mark = [], None
    for index in range(1, count + 1):
        was_locked = state.lock
        step = comparison(corner, data, sizing, state, index, clk_mhz)
        steps.append(step)
        if (step.lock and not was_locked) or step.pair:
            mark = index
        if end_after is not None and step.lock and mark is not None and index - mark >= end_after:
            break
    return steps, state


# figures of a run

def last_rise(steps):
    found, was = None, False
    for step in steps:
        if step.lock and not was:
            found = step.index
        was = step.lock
    return found


def wells_after(steps, state):
    """Every well value of the run: each launch and the end."""
    return [(step.vpw, step.vnw) for step in steps] + [(state.vpw, state.vnw)]


def figures(corner, data, sizing, steps, state):
    points = wells_after(steps, state)
    final_delay = corner.replica.at(state.vpw, state.vnw)
    last = points[-10:]
    settle = None
    for step in steps:
        inside = abs(step.delay_ns - REFERENCE_NS) / REFERENCE_NS * 100 <= SETTLE_BAND_PCT
        if inside and settle is None:
            settle = step.index
        elif not inside:
            settle = None
    pairs = [step for step in steps if step.pair]
    against = [step for step in pairs if (step.state == NSLOW) != (gap_pct(corner, step.vpw, step.vnw) > 0)]
    balanced = [step.index for step in steps if step.state == BALANCED]
    rise = last_rise(steps)
    gaps = [abs(gap_pct(corner, vpw, vnw)) for vpw, vnw in last]
    return {
        "comparisons": len(steps),
        "balance": balanced[0] if balanced else None,
        "lock": rise,
        "last_pair": pairs[-1].index if pairs else None,
        "pairs": len(pairs),
        "pairs_against": len(against),
        "vpw_end_v": state.vpw,
        "vnw_end_v": state.vnw,
        "delay_end_ns": final_delay,
        "lock_error_pct": abs(final_delay - REFERENCE_NS) / REFERENCE_NS * 100,
        "sensor_gap_pct": max(gaps),
        "settle_us": None if settle is None else STRETCH_US + (settle - 1) * 1000.0 / (CLK_MHZ * 500),
        "lock_end": steps[-1].lock,
        "lock_flag_ok": steps[-1].lock and not any(
            step.lock and abs(step.delay_ns - REFERENCE_NS) / REFERENCE_NS * 100 > SETTLE_BAND_PCT for step in steps),
        "step_nw_mv": max([step.step_mv(NW) for step in steps] + [0.0]),
        "step_pw_mv": max([step.step_mv(PW) for step in steps] + [0.0]),
        "ripple_vnw_mv": 1000 * (max(v for _, v in last) - min(v for _, v in last)),
        "ripple_vpw_mv": 1000 * (max(v for v, _ in last) - min(v for v, _ in last)),
        "vpw_min_v": min(v for v, _ in points),
        "vpw_max_v": max(v for v, _ in points),
        "vnw_min_v": min(v for _, v in points),
        "vnw_max_v": max(v for _, v in points),
        "vpw_forward_mv": 1000 * max(max(v for v, _ in points), 0.0),
        "vnw_forward_mv": 1000 * max(max(corner.supply - v for _, v in points), 0.0),
        "out_of_band_locked": sum(1 for step in steps if step.lock and step.delay_state != "band"),
        "lock_drops": sum(1 for before, after in zip(steps, steps[1:]) if before.lock and not after.lock),
    }


# the balance loop

def pair_vector(data, sizing, state_name, width_ns):
    """Well changes in V of a pair move of ``width_ns`` under NSLOW or PSLOW, uncapped."""
    slow = PW if state_name == NSLOW else NW
    current = {NW: sizing.pair_nw_ua, PW: sizing.pair_pw_ua}
    charge = {}
    for well in (NW, PW):
        direction = FORWARD if well == slow else REVERSE
        sign = -direction if well == NW else direction
        charge[well] = sign * current[well] * width_ns / 1000.0
    return data.wells.steps(charge[NW], charge[PW])


def balance_gain(corner, data, sizing, vpw, vnw, width_ns=0.1):
    """Sensor difference removed per ns of sensor pulse by a pair move at (vpw, vnw).

    The pair move's pulse is the live sensor difference and its direction is
    the state of the period before, so while the difference keeps its sign it
    falls by this share every comparison. Below 1 a pair move never carries it
    past zero. Above 1 each crossing is followed by one move the wrong way,
    so the loop rings, and above the square root of 2 the ringing grows.
    """
    tn, tp = sensors_at(corner, vpw, vnw)
    state_name = NSLOW if tn >= tp else PSLOW
    dnw, dpw = pair_vector(data, sizing, state_name, width_ns)
    after_n, after_p = sensors_at(corner, vpw + dpw, vnw + dnw)
    before, after = abs(tn - tp), abs(after_n - after_p)
    sign = 1 if (after_n - after_p) * (tn - tp) >= 0 else -1
    return (before - sign * after) / width_ns


def delay_slopes(corner, vpw, vnw, delta=0.01):
    """Replica slopes in ns/V against each well, by central differences inside the table."""
    def clamp_pair(value, axis):
        low, high = max(value - delta, axis[0]), min(value + delta, axis[-1])
        return low, high
    n0, n1 = clamp_pair(vnw, corner.replica.vnws)
    p0, p1 = clamp_pair(vpw, corner.replica.vpws)
    return ((corner.replica.at(vpw, n1) - corner.replica.at(vpw, n0)) / (n1 - n0),
            (corner.replica.at(p1, vnw) - corner.replica.at(p0, vnw)) / (p1 - p0))


# sizing

def largest_step_mv(data, sizing):
    """Largest change of either well from one capped move of either pump at full current."""
    cap = sizing.cap_ns
    nw_alone = data.wells.steps(sizing.i_nw_ua * cap / 1000.0, 0.0)
    pw_alone = data.wells.steps(0.0, sizing.i_pw_ua * cap / 1000.0)
    return 1000 * max(abs(nw_alone[0]), abs(pw_alone[1]))


def cap_for_step(data, currents, limit_mv=STEP_LIMIT_MV, grain=0.05):
    """The longest pulse cap, on a grain of 0.05 ns, whose full-current step is at most limit_mv."""
    per_ns = largest_step_mv(data, Sizing(currents[NW], currents[PW], 1.0, 0.0, 0.0))
    return round(math.floor(limit_mv / per_ns / grain + 1e-9) * grain, 2)


def pair_ratio(corner, data, sizing, rounds=8):
    """P-well pair current that leaves the delay least changed over the pair moves of the corner's approach.

    The N-well half runs at its full pair current. Each round runs the corner
    and solves the least-squares P-well current over the pair moves that it
    made, since those moves depend on the ratio.
    """
    current = sizing.pair_pw_ua
    for _ in range(rounds):
        trial = replace(sizing, pair_pw_ua=current)
        steps, _ = simulate(corner, data, trial)
        pairs = [step for step in steps if step.pair]
        if not pairs:
            raise ModelError(f"{corner.name} makes no pair move to size the ratio on")
        cross = square = 0.0
        for step in pairs:
            width = min(step.sensor_pulse_ns, trial.cap_ns)
            state_name = step.state
            slow = PW if state_name == NSLOW else NW
            per_well = {}
            for well in (NW, PW):
                direction = FORWARD if well == slow else REVERSE
                sign = -direction if well == NW else direction
                charge = sign * width / 1000.0
                dnw, dpw = data.wells.steps(charge if well == NW else 0.0, charge if well == PW else 0.0)
                per_well[well] = (corner.replica.at(step.vpw + dpw, step.vnw + dnw)
                                  - corner.replica.at(step.vpw, step.vnw))
            cross += per_well[NW] * per_well[PW]
            square += per_well[PW] ** 2
        if square == 0:
            raise ModelError(f"the P-well half moves no delay at {corner.name}")
        new = round(-trial.pair_nw_ua * cross / square, 1)
        if abs(new - current) < 0.05:
            return new
        current = new
    return current


def delay_change_per_pair(corner, data, sizing, steps):
    """Change of the delay made by each pair move of a run, in ns."""
    changes = []
    for step in steps:
        if not step.pair:
            continue
        width = min(step.sensor_pulse_ns, sizing.cap_ns)
        dnw, dpw = pair_vector(data, sizing, step.state, width)
        changes.append(corner.replica.at(step.vpw + dpw, step.vnw + dnw) - corner.replica.at(step.vpw, step.vnw))
    return changes
