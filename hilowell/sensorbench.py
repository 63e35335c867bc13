"""Figures of the sensor and lock-point benches, from the lines that their decks print.

Run by signoff after each run of benches/sensors.sp ("sensors") and
benches/lockpoint.sp ("lockpoint"). The decks print one line per
simulation: "supply V", "zero DN DP", "grid VPW VNW DN DP", "beyond VPW
VNW DN DP" (below the N-well limit), "window VPW VNW PERIOD DN DP LEFT" and
"replica VPW VNW DELAY", with delays in ns and -1 for an edge that did not
come within the window. The sensor deck also prints "edge EN EP", the 10%
to 90% rise time of each output in the zero-bias run in ns, and
"grid_edges N", the edges that each grid run waited for: with 1 the slower
edge is not measured, and only the zero-bias, window and relaunch figures
are given.
"""

import sys
from dataclasses import dataclass, field

from .benchio import BenchError, print_figures, read_log, tagged_lines

WINDOW_NS = 170.0           # the comparator decides within this of each launch
GRID_WINDOW_NS = 400.0
TARGET_NS = 100.0           # the locked replica delay
PWELL_CLAMP_V = 0.37        # P-well forward blocked
NWELL_CLAMP_V = 1.88        # N-well reverse blocked
NWELL_FORWARD_CLAMP_V = 0.84
BEST_VPW, BEST_VNW = 0.0, 0.80   # the point of the limits nearest balance at sf
STEP_V = 0.05

FIELDS = {"supply": 1, "grid_edges": 1, "zero": 2, "edge": 2, "grid": 4, "beyond": 4, "window": 6, "replica": 3}
ROW3_PCT = 10.0            # the specification's sensor gap at lock


@dataclass
class Bench:
    supply: float = None
    grid_edges: int = None
    zero: tuple = None
    edges: tuple = None                            # 10% to 90% rise of each output at zero bias
    grid: dict = field(default_factory=dict)       # (vpw, vnw) to (dn, dp)
    beyond: dict = field(default_factory=dict)     # the same, below the N-well limit
    window: list = field(default_factory=list)     # (vpw, vnw, period, dn, dp, left)
    replica: dict = field(default_factory=dict)    # (vpw, vnw) to delay


def edge(value):
    """A delay in ns, or None for the -1 of a missing edge."""
    if value == -1:
        return None
    if value < 0:
        raise BenchError(f"a negative delay of {value} ns")
    return value


NEEDS = {"sensors": ("supply", "grid_edges", "zero", "edge", "grid", "window"),
         "lockpoint": ("supply", "grid", "replica")}


def parse(text, kind="sensors"):
    bench = Bench()
    for number, tag, values in tagged_lines(text, FIELDS):
        if tag == "supply":
            bench.supply = values[0]
        elif tag == "grid_edges":
            if values[0] not in (1, 2):
                raise BenchError(f"line {number}: grid runs wait for 1 or 2 edges, not {values[0]:g}")
            bench.grid_edges = int(values[0])
        elif tag == "zero":
            if bench.zero is not None:
                raise BenchError(f"line {number}: a second zero-bias line")
            bench.zero = (edge(values[0]), edge(values[1]))
        elif tag == "edge":
            if bench.edges is not None:
                raise BenchError(f"line {number}: a second edge line")
            bench.edges = (edge(values[0]), edge(values[1]))
        elif tag in ("grid", "beyond"):
            points = bench.grid if tag == "grid" else bench.beyond
            key = (round(values[0], 4), round(values[1], 4))
            if key in points:
                raise BenchError(f"line {number}: {tag} point {key} appears twice")
            points[key] = (edge(values[2]), edge(values[3]))
        elif tag == "window":
            vpw, vnw, period, dn, dp, left = values
            bench.window.append((vpw, vnw, int(period), edge(dn), edge(dp), int(left)))
        else:
            key = (round(values[0], 4), round(values[1], 4))
            bench.replica[key] = edge(values[2])
    missing = {"supply": bench.supply is None, "grid_edges": bench.grid_edges is None, "zero": bench.zero is None,
               "edge": bench.edges is None,
               "grid": not bench.grid, "beyond": not bench.beyond, "window": not bench.window,
               "replica": not bench.replica}
    needs = NEEDS[kind] + (("beyond",) if kind == "sensors" and bench.grid_edges == 2 else ())
    for name in needs:
        if missing[name]:
            raise BenchError(f"the bench printed no {name} line")
    for name, points in (("grid", bench.grid), ("replica", bench.replica)):
        vpws, vnws = axes(points)
        if len(points) != len(vpws) * len(vnws):
            raise BenchError(f"the {name} points do not fill a rectangle of VPW by VNW")
    return bench


def axes(points):
    return sorted({key[0] for key in points}), sorted({key[1] for key in points})


def gap_pct(dn, dp):
    """Sensor gap, nMOS against pMOS over their mean: positive when the nfet is slower."""
    if dn is None or dp is None:
        return None
    if dn + dp <= 0:
        raise BenchError("two zero delays have no gap")
    return 200.0 * (dn - dp) / (dn + dp)


def along(values, x):
    """Linear interpolation in a sorted list of (x, y); None outside it or next to a missing y."""
    for (x0, y0), (x1, y1) in zip(values, values[1:]):
        if x0 <= x <= x1:
            if y0 is None or y1 is None:
                return None
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    return None


def column(grid, vpw, pick):
    """(vnw, value) along one VPW of the grid, value = pick(dn, dp)."""
    return [(vnw, pick(*grid[(vpw, vnw)])) for vnw in axes(grid)[1]]


def at(grid, vpw, vnw, pick):
    if vpw not in axes(grid)[0]:
        raise BenchError(f"VPW {vpw} V is not a grid line")
    return along(column(grid, vpw, pick), vnw)


def crossings(points):
    """Where a sorted list of (x, y) changes sign, by linear interpolation.

    A sign change next to a missing value cannot be placed and counts as
    an unresolved crossing, returned as None.
    """
    found = []
    known = [(x, y) for x, y in points]
    for (x0, y0), (x1, y1) in zip(known, known[1:]):
        if y0 is None or y1 is None:
            continue
        if y0 == 0:
            found.append(x0)
        elif y0 * y1 < 0:
            found.append(x0 + (x1 - x0) * y0 / (y0 - y1))
    if known and known[-1][1] == 0:
        found.append(known[-1][0])
    return sorted(set(found))


def locus(grid):
    """The balance locus: for each VPW of the grid, the VNW where the gap is zero."""
    points, extra = [], 0
    for vpw in axes(grid)[0]:
        found = crossings(column(grid, vpw, gap_pct))
        if found:
            points.append((vpw, found[0]))
            extra += len(found) - 1
    return points, extra


def bilinear(patch, vpw, vnw):
    """The replica delay inside its patch, or None outside or next to a missing edge."""
    vpws, vnws = axes(patch)
    if not (vpws[0] <= vpw <= vpws[-1] and vnws[0] <= vnw <= vnws[-1]):
        return None
    rows = []
    for a in vpws:
        rows.append((a, along([(b, patch[(a, b)]) for b in vnws], vnw)))
    return along(rows, vpw)


def lock_point(points, patch, target=TARGET_NS):
    """Where the balance locus meets the replica delay of the target, or None."""
    delays = [(vpw, vnw, bilinear(patch, vpw, vnw)) for vpw, vnw in points]
    for (a0, b0, d0), (a1, b1, d1) in zip(delays, delays[1:]):
        if d0 is None or d1 is None:
            continue
        e0, e1 = d0 - target, d1 - target
        if e0 == 0:
            return a0, b0
        if e0 * e1 < 0:
            share = e0 / (e0 - e1)
            return a0 + (a1 - a0) * share, b0 + (b1 - b0) * share
    if delays and delays[-1][2] is not None and delays[-1][2] == target:
        return delays[-1][:2]
    return None


def slopes(bench, dn0, dp0):
    """The grid's repeat of the zero-bias run, and the slopes of each sensor and of the gap there."""
    out = {}
    grid = bench.grid
    vpws, vnws = axes(grid)
    vnw0 = bench.supply

    # the long-window run and the grid at the same point are two simulations of one bias
    if vnw0 in vnws and 0.0 in vpws:
        dn_grid, dp_grid = grid[(0.0, vnw0)]
        if dn_grid is not None and dp_grid is not None:
            out["grid_repeat_pct"] = 100.0 * max(abs(dn_grid - dn0) / dn0, abs(dp_grid - dp0) / dp0)

    # each sensor's slope against its own well, and the gap's against both
    first, second = vpws[0], vpws[1] if len(vpws) > 1 else None
    dn_fwd = at(grid, second, vnw0, lambda n, p: n) if second is not None else None
    dn_here = at(grid, first, vnw0, lambda n, p: n)
    dp_here = at(grid, first, vnw0, lambda n, p: p)
    dp_low = at(grid, first, vnw0 - STEP_V, lambda n, p: p)
    dp_high = at(grid, first, vnw0 + STEP_V, lambda n, p: p)
    if dn_fwd is not None and dn_here is not None:
        out["slope_n_ns_per_v"] = (dn_fwd - dn_here) / (second - first)
        out["slope_n_pct"] = 100.0 * (dn_fwd - dn_here) / dn_here * 0.1 / (second - first)
    if dp_low is not None and dp_high is not None and dp_here is not None:
        out["slope_p_ns_per_v"] = (dp_high - dp_low) / (2 * STEP_V)
        # forward for the N-well is a lower VNW, so its slope is taken per 100 mV down
        out["slope_p_pct"] = 100.0 * (dp_low - dp_high) / dp_here * 0.1 / (2 * STEP_V)
    gap_fwd = at(grid, second, vnw0, gap_pct) if second is not None else None
    gap_here = at(grid, first, vnw0, gap_pct)
    gap_low = at(grid, first, vnw0 - STEP_V, gap_pct)
    gap_high = at(grid, first, vnw0 + STEP_V, gap_pct)
    if gap_fwd is not None and gap_here is not None:
        out["gap_slope_vpw_pct_per_v"] = (gap_fwd - gap_here) / (second - first)
    if gap_low is not None and gap_high is not None:
        out["gap_slope_vnw_pct_per_v"] = (gap_high - gap_low) / (2 * STEP_V)

    return out


def figures(bench, kind="sensors"):
    """Every figure that the bench's lines give, by name."""
    if kind == "lockpoint":
        return lock_figures(bench)
    out = {}
    grid = bench.grid
    dn0, dp0 = bench.zero
    if dn0 is None or dp0 is None:
        missing = [name for name, value in (("nMOS", dn0), ("pMOS", dp0)) if value is None]
        raise BenchError(f"the {' and '.join(missing)} sensor gave no edge at zero bias in the long window")
    out["delay_n_ns"] = dn0
    out["delay_p_ns"] = dp0
    out["gap_zero_pct"] = gap_pct(dn0, dp0)
    out["balance_error_pct"] = abs(out["gap_zero_pct"])
    out["five_pct_ns"] = 0.05 * min(dn0, dp0)

    # output edges at zero bias
    en, ep = bench.edges
    if en is None or ep is None:
        missing = [name for name, value in (("sensor_n", en), ("sensor_p", ep)) if value is None]
        raise BenchError(f"the zero-bias run gave no 10% to 90% rise on the output of {' and '.join(missing)}")
    out["edge_n_ns"] = en
    out["edge_p_ns"] = ep
    out["edge_max_ns"] = max(en, ep)

    out["grid_edges"] = bench.grid_edges
    both = bench.grid_edges == 2
    if both:
        out.update(slopes(bench, dn0, dp0))

    # the comparator's window over the grid
    late = both_missing = slow_missing = 0
    fast_max = slow_max = None
    for dn, dp in grid.values():
        arrived = [d for d in (dn, dp) if d is not None]
        if len(arrived) < 2:
            slow_missing += 1
        if not arrived:
            both_missing += 1
            late += 1
            continue
        fast = min(arrived)
        fast_max = fast if fast_max is None else max(fast_max, fast)
        if fast > WINDOW_NS:
            late += 1
        if len(arrived) == 2:
            slow_max = max(arrived) if slow_max is None else max(slow_max, max(arrived))
    out["late_points"] = late
    if both_missing == 0:
        out["fast_edge_max_ns"] = fast_max
    if both:
        out["slow_missing_points"] = slow_missing
        if slow_max is not None:
            out["slow_edge_max_ns"] = slow_max

    # relaunch in the window: every chain clear at the next launch, edges repeat
    out["uncleared"] = sum(left for *_, left in bench.window)
    shifts, undecided = [], 0
    by_point = {}
    for vpw, vnw, period, dn, dp, left in bench.window:
        by_point.setdefault((vpw, vnw), {})[period] = (dn, dp)
        inside = [d for d in (dn, dp) if d is not None and d <= WINDOW_NS]
        if not inside:
            undecided += 1
    for periods in by_point.values():
        if 1 not in periods:
            raise BenchError("a window point has no first period")
        for period, delays in periods.items():
            for first_delay, later in zip(periods[1], delays):
                if first_delay is not None and later is not None and first_delay <= WINDOW_NS:
                    shifts.append(abs(later - first_delay))
    out["window_undecided"] = undecided
    if shifts:
        out["relaunch_shift_ns"] = max(shifts)

    if not both:
        return out

    # gaps against the limits, and the balance locus
    if (BEST_VPW, BEST_VNW) in grid:
        gap = gap_pct(*grid[(BEST_VPW, BEST_VNW)])
        if gap is not None:
            out["gap_limit_pct"] = abs(gap)
    best = None
    for (vpw, vnw), (dn, dp) in sorted(grid.items()):
        gap = gap_pct(dn, dp)
        if gap is not None and (best is None or abs(gap) < best[0]):
            best = (abs(gap), vpw, vnw)
    if best is not None:
        out["gap_best_pct"], out["gap_best_vpw_v"], out["gap_best_vnw_v"] = best
    # at VPW 0 from below the N-well limit up through the grid: where the gap
    # would close, and the highest VNW where the pMOS sensor is no more than
    # 10% slower, the edge of row 3 nearest the limit at sf
    line = sorted((vnw, gap_pct(*pair)) for (vpw, vnw), pair in {**bench.beyond, **grid}.items() if vpw == BEST_VPW)
    found = crossings(line)
    if found:
        out["balance_vnw_at_vpw0_v"] = found[0]
    found = crossings([(vnw, None if gap is None else gap + ROW3_PCT) for vnw, gap in line])
    if found:
        out["row3_vnw_at_vpw0_v"] = found[-1]
    points, extra = locus(grid)
    out["locus_points"] = len(points)
    out["locus_extra_crossings"] = extra
    for vpw, vnw in points:
        out[f"locus_vnw_v_at_vpw_{round(vpw * 1000):03d}mv"] = vnw

    return out


def lock_figures(bench):
    """Where the balance locus meets the target delay, against the clamps."""
    points, extra = locus(bench.grid)
    out = {"locus_points": len(points), "locus_extra_crossings": extra}
    for vpw, vnw in points:
        out[f"locus_vnw_v_at_vpw_{round(vpw * 1000):03d}mv"] = vnw
    found = lock_point(points, bench.replica)
    if found is None:
        return out
    vpw, vnw = found
    out["lock_balance_vpw_v"] = vpw
    out["lock_balance_vnw_v"] = vnw
    out["pwell_clamp_margin_mv"] = 1000.0 * (PWELL_CLAMP_V - vpw)
    out["nwell_clamp_margin_mv"] = 1000.0 * min(NWELL_CLAMP_V - vnw, vnw - NWELL_FORWARD_CLAMP_V)

    # what the balance gain needs at that point: the delay and the gap's slopes
    delays = {key: None if None in pair else sum(pair) / 2 for key, pair in bench.grid.items()}
    gaps = {key: gap_pct(*pair) for key, pair in bench.grid.items()}
    delay = bilinear(delays, vpw, vnw)
    if delay is not None:
        out["lock_delay_ns"] = delay
        out["lock_five_pct_ns"] = 0.05 * delay
    vpws, vnws = axes(bench.grid)
    half_pw = min(STEP_V / 2, vpw - vpws[0], vpws[-1] - vpw)
    half_nw = min(STEP_V, vnw - vnws[0], vnws[-1] - vnw)
    if half_pw > 0:
        low, high = bilinear(gaps, vpw - half_pw, vnw), bilinear(gaps, vpw + half_pw, vnw)
        if low is not None and high is not None:
            out["lock_gap_slope_vpw_pct_per_v"] = (high - low) / (2 * half_pw)
    if half_nw > 0:
        low, high = bilinear(gaps, vpw, vnw - half_nw), bilinear(gaps, vpw, vnw + half_nw)
        if low is not None and high is not None:
            out["lock_gap_slope_vnw_pct_per_v"] = (high - low) / (2 * half_nw)
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] not in NEEDS:
        print(f"usage: python -m hilowell.sensorbench {{{'|'.join(NEEDS)}}} [run.log]", file=sys.stderr)
        return 2
    kind = argv[0]
    try:
        values = figures(parse(read_log(argv, 1), kind), kind)
    except (OSError, BenchError) as error:
        print(f"sensorbench: {error}", file=sys.stderr)
        return 1
    print_figures(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
