import itertools
import math
from pathlib import Path
from types import SimpleNamespace

import pytest

from hilowell import controlbench as cb
from hilowell.controlbench import BenchError
from hilowell.loopmodel import BALANCED, FORWARD, NSLOW, NW, PSLOW, PW, REVERSE, rule_table

CASES = Path(__file__).parent / "cases" / "control"
SUPPLY = 1.2
SIZING = SimpleNamespace(i_nw_ua=41.0, i_pw_ua=27.0, pair_nw_ua=20.0, pair_pw_ua=8.0)
STATE_WORDS = {"nslow": NSLOW, "pslow": PSLOW, "balanced": BALANCED, "none": None}
FLAG_NAMES = ("pw_forward", "pw_reverse", "nw_forward", "nw_reverse", "keeper", "above_vdd")


# rules

def rules_log(override=None, drop=(), twice=(), supply=SUPPLY):
    """A run.log of the rules bench whose outputs follow rule_table, with KEEP at 0.6 V where it is free."""
    override = override or {}
    lines = ["Circuit: the control's rule table", f"supply {supply}"]
    for state, delay, bits in itertools.product(STATE_WORDS, ("long", "short", "band"),
                                                itertools.product((0, 1), repeat=6)):
        key = (state, delay, bits)
        if key in drop:
            continue
        flags = dict(zip(FLAG_NAMES, map(bool, bits)))
        wanted, moves, _ = rule_table(STATE_WORDS[state], delay, flags, 1.0, 1.0, SIZING)
        made = {(well, direction) for well, direction, *_ in moves}
        volts = [supply * ((well, direction) in made) for well in (NW, PW) for direction in (FORWARD, REVERSE)]
        keep = 0.6
        if flags["keeper"] and any(well == PW and direction == REVERSE for well, direction, *_ in wanted):
            keep = supply
        if (PW, FORWARD) in made:
            keep = 0.0
        volts.append(keep)
        for index, value in override.get(key, {}).items():
            volts[index] = value
        line = f"point {state} {delay} {' '.join(map(str, bits))} {' '.join(f'{value:g}' for value in volts)}"
        lines += [line] * (2 if key in twice else 1)
    count = sum(1 for line in lines if line.startswith("point "))
    lines.append(f"points {count}")
    return "\n".join(lines) + "\n"


def rules(text):
    return cb.rules_figures(*cb.parse_rules(text))


BLOCKED_LONG = ("nslow", "long", (1, 0, 0, 0, 0, 1))      # P-well forward blocked, VNW above VDD


def test_a_log_that_follows_the_table_has_no_disagreement():
    lines, values = rules(rules_log())
    assert values == {"points": 768, "disagreements": 0, "wrong_outputs": 0}
    assert lines == []


def test_the_table_at_one_point_by_hand():
    # NSLOW and long with the slow P-well at its clamp: the N-well moves toward zero bias instead
    assert cb.expected_outputs(BLOCKED_LONG) == {"nw_fwd": 1, "nw_rev": 0, "pw_fwd": 0, "pw_rev": 0, "keep": None}
    # BALANCED and short below the keeper's threshold: the P-well half is blocked and the keeper closes
    assert cb.expected_outputs(("balanced", "short", (0, 1, 0, 0, 1, 0))) == {
        "nw_fwd": 0, "nw_rev": 1, "pw_fwd": 0, "pw_rev": 0, "keep": 1}
    # PSLOW in band: the pair move, N-well forward and P-well reverse
    assert cb.expected_outputs(("pslow", "band", (0, 0, 0, 0, 0, 0))) == {
        "nw_fwd": 1, "nw_rev": 0, "pw_fwd": 0, "pw_rev": 1, "keep": None}


@pytest.mark.parametrize("volts, wrong", [(1.079, 1), (1.081, 0)])
def test_a_one_just_below_ninety_percent_disagrees(volts, wrong):
    _, values = rules(rules_log({BLOCKED_LONG: {0: volts}}))
    assert values["disagreements"] == wrong
    assert values["wrong_outputs"] == wrong


@pytest.mark.parametrize("volts, wrong", [(0.121, 1), (0.119, 0)])
def test_a_zero_just_above_ten_percent_disagrees(volts, wrong):
    _, values = rules(rules_log({BLOCKED_LONG: {2: volts}}))
    assert values["disagreements"] == wrong


def test_an_undecided_level_is_wrong_and_every_wrong_output_is_listed():
    lines, values = rules(rules_log({BLOCKED_LONG: {0: 0.6, 3: 1.2}}))
    assert values == {"points": 768, "disagreements": 1, "wrong_outputs": 2}
    assert lines == ["wrong nslow long (pwf av): nw_fwd expected 1, read 0.6 V; pw_rev expected 0, read 1.2 V"]


def test_keep_is_judged_where_the_latch_is_set_or_cleared():
    closes = ("balanced", "short", (0, 1, 0, 0, 1, 0))
    opens = ("balanced", "long", (0, 0, 0, 0, 0, 0))
    assert rules(rules_log({closes: {4: 0.0}}))[1]["wrong_outputs"] == 1
    assert rules(rules_log({opens: {4: 1.2}}))[1]["wrong_outputs"] == 1
    # without KP the latch holds, so a high KEEP there is no disagreement
    assert rules(rules_log({("balanced", "short", (0, 1, 0, 0, 0, 0)): {4: 1.2}}))[1]["wrong_outputs"] == 0


FIRST_POINT = "point none band 0 0 0 0 0 0 0 0 0 0 "


@pytest.mark.parametrize("text, reason", [
    (rules_log(drop={BLOCKED_LONG}), "767 points"),
    (rules_log(twice={BLOCKED_LONG}), "printed twice"),
    (rules_log().replace("points 768", ""), "no point count"),
    (rules_log().replace("points 768", "points 767"), "where the deck counted 767"),
    (rules_log().replace(f"supply {SUPPLY}", ""), "no supply"),
    (rules_log().replace(FIRST_POINT, "point none band 0 0 0 0 0 0 0 0 0 0.O "), "not a number"),
    (rules_log().replace(FIRST_POINT, "point none band 0 0 0 0 0 0 0 0 0 nan "), "not finite"),
    (rules_log().replace(FIRST_POINT, "point fast band 0 0 0 0 0 0 0 0 0 0 "), "names no state"),
    (rules_log().replace(FIRST_POINT, "point none band 0 0 0 0 0 0.5 0 0 0 0 "), "neither 0 nor 1"),
    (rules_log().replace(FIRST_POINT, "point none band 0 0 0 0 0 0 0 0 0 "), "needs 13 fields"),
], ids=["missing_point", "duplicate_point", "no_count", "wrong_count", "no_supply", "garbled", "not_finite",
        "unknown_state", "flag_not_a_bit", "short_line"])
def test_an_incomplete_or_garbled_rules_log_fails(text, reason):
    with pytest.raises(BenchError, match=reason):
        rules(text)


# sequence

FIRST = 655.0
SPACING = 200.0
CAP = 5.0
LAUNCH_NS = 96.0      # LOCK follows the rise of LAUNCH after the comparison
LONG, SHORT = 3.0, -3.0


def at(index):
    return FIRST + SPACING * (index - 1)


def period(error=0.0, flag=0, state=3, pulse=0.0, kp=0):
    return (error, flag, state, pulse, kp)


def right_moves(plan):
    """The switch and PAIR pulses, as (rise, width), that a right control makes on the plan."""
    pulses = {name: [] for name in cb.MOVES}
    states = {1: NSLOW, 2: PSLOW, 3: BALANCED}
    last_in_band = False
    for index, (error, flag, state, pulse, kp) in enumerate(plan, 1):
        time = at(index)
        flags = {name: bool(kp) and name in ("pw_reverse", "keeper") for name in FLAG_NAMES}
        if last_in_band and pulse > 0:
            _, moves, _ = rule_table(states[state], "band", flags, 0.0, pulse, SIZING)
            for name in {"pair"} | {f"{well}_{'fwd' if way == FORWARD else 'rev'}" for well, way, *_ in moves}:
                pulses[name].append((time - 74.5, min(pulse, CAP)))
        if flag or abs(error) >= 1:
            delay = "long" if flag or error > 0 else "short"
            _, moves, _ = rule_table(states[state], delay, flags, 10.0 if flag else abs(error), 0.0, SIZING)
            start = time - 3.5 if flag else time + min(error, 0.0) + 1.0
            for well, way, *_ in moves:
                pulses[f"{well}_{'fwd' if way == FORWARD else 'rev'}"].append(
                    (start, CAP if flag else min(abs(error), CAP)))
        last_in_band = not flag and abs(error) < 1
    return pulses


def edge_lines(signal, start, edges):
    lines = [f"start {signal} {start}"]
    rises = sorted(time for time, rising in edges if rising)
    falls = sorted(time for time, rising in edges if not rising)
    lines.append(f"edges {signal} {len(rises)} {len(falls)}")
    for way, times in (("rise", rises), ("fall", falls)):
        for time in times:
            whole = math.floor(time)
            lines.append(f"edge {signal} {way} {whole} {round(time - whole, 6):g}")
    return lines


def sequence_log(plan, lock=(), keep=((0.0, 1),), pulses=None, signals=None):
    """A run.log of the control bench over the plan.

    lock: the times at which LOCK rises and falls in turn. keep: (time,
    level) of each change of KEEP after its level at 0. pulses: (rise,
    width) of each move output, by default those of a right control.
    signals: other signals' start and edges.
    """
    pulses = right_moves(plan) if pulses is None else pulses
    stop = at(len(plan)) + 150.0
    lines = [f"supply {SUPPLY}", "step 0.5"]
    for index, (error, flag, state, pulse, kp) in enumerate(plan, 1):
        lines.append(f"period {index} {at(index):g} {error:g} {flag} {state} {pulse:g} {kp}")
    lines.append(f"stop {stop:g}")
    traces = {"rn": (0, [(530.0, True)]), "q2": (0, [(520.0, True), (540.0, False)]),
              "q4": (0, [(510.0, True), (540.0, False)])}
    traces["lock"] = (0, [(time, index % 2 == 0) for index, time in enumerate(lock)])
    traces["keep"] = (keep[0][1], [(time, bool(level)) for time, level in keep[1:]])
    for name, found in pulses.items():
        traces[name] = (0, [edge for rise, width in found for edge in ((rise, True), (rise + width, False))])
    traces.update(signals or {})
    for signal in cb.SIGNALS:
        lines += edge_lines(signal, *traces.get(signal, (0, [])))
    lines.append("complete")
    return "\n".join(lines) + "\n"


def sequence(text):
    return cb.sequence_figures(cb.parse_sequence(text))


def lock_edges(*after):
    """LOCK edges at the rise of LAUNCH after each comparison given."""
    return [at(index) + LAUNCH_NS for index in after]


def test_sixteen_in_band_set_lock_and_fifteen_do_not():
    plan = [period()] * 15 + [period(LONG)] + [period()] * 16
    _, values = sequence(sequence_log(plan, lock=lock_edges(32)))
    assert values["lock_wrong"] == 0
    assert values["move_wrong"] == 0
    # the count is of the comparisons in band in a row, the sixteen after the one out of band
    assert values["lock_in"] == 16


def test_lock_read_high_too_early_is_wrong():
    plan = [period()] * 15 + [period(LONG)] + [period()] * 16
    lines, values = sequence(sequence_log(plan, lock=lock_edges(15)))
    # comparisons 15 to 31 read high where the count has not reached 16
    assert values["lock_wrong"] == 17
    assert "lock 15: expected 0, read 1" in lines


def test_lock_read_low_after_sixteen_is_wrong():
    plan = [period()] * 16 + [period(LONG)]
    _, values = sequence(sequence_log(plan))
    # 16 and 17, one out of band, read low
    assert values["lock_wrong"] == 2
    assert "lock_in" not in values
    _, values = sequence(sequence_log(plan, lock=lock_edges(16)))
    assert values["lock_wrong"] == 0
    assert values["lock_in"] == 16


def test_four_out_of_band_clear_lock_and_three_do_not():
    plan = [period()] * 16 + [period(LONG), period(SHORT), period(LONG)] + [period()] + [period(LONG)] * 4
    _, values = sequence(sequence_log(plan, lock=lock_edges(16, 24)))
    assert values["lock_wrong"] == 0
    assert values["lock_out"] == 4
    _, values = sequence(sequence_log(plan, lock=lock_edges(16, 19)))
    assert values["lock_wrong"] == 5
    assert values["lock_out"] == 3


def test_flag_clears_lock_and_restarts_the_count():
    plan = [period()] * 16 + [period(flag=1)] + [period()] * 16
    flag_fall = at(17) - 24.0
    lines, values = sequence(sequence_log(plan, lock=[at(16) + LAUNCH_NS, flag_fall, at(33) + LAUNCH_NS]))
    assert values["lock_wrong"] == 0
    assert values["move_wrong"] == 0
    assert "lock_out" not in values
    assert "no lock_out: LOCK never falls other than on FLAG" in lines


def test_keeper_closes_on_a_wanted_reverse_and_opens_on_a_forward_move():
    # opened by the forward move of 1, closed by the wanted P-well reverse of 2 below 0.02 V, opened by 3
    plan = [period(LONG), period(SHORT, kp=1), period(LONG), period()]
    right = [(0.0, 1), (at(1) + 1.2, 0), (at(2) + 1.2, 1), (at(3) + 1.2, 0)]
    _, values = sequence(sequence_log(plan, keep=right))
    assert values["keeper_wrong"] == 0
    assert values["move_wrong"] == 0
    # the reverse move is blocked at the floor, so the N-well moves alone
    assert right_moves(plan)["pw_rev"] == []

    left_open = [(0.0, 1), (at(1) + 1.2, 0)]
    lines, values = sequence(sequence_log(plan, keep=left_open))
    assert values["keeper_wrong"] == 1
    assert "keeper 2: expected 1, read 0" in lines
    held_closed = [(0.0, 1), (at(1) + 1.2, 0), (at(2) + 1.2, 1)]
    lines, values = sequence(sequence_log(plan, keep=held_closed))
    assert values["keeper_wrong"] == 2
    assert "keeper 3: expected 0, read 1" in lines


def test_a_reverse_move_above_the_keeper_threshold_leaves_it_open():
    plan = [period(LONG), period(SHORT), period()]
    _, values = sequence(sequence_log(plan, keep=[(0.0, 1), (at(1) + 1.2, 0)]))
    assert values["keeper_wrong"] == 0


@pytest.mark.parametrize("widths", [(5.1, 4.9), (4.9, 5.1)])
def test_the_cap_is_the_longest_capped_pulse_in_either_order(widths):
    plan = [period(), period(flag=1), period(), period(-10.0)]
    pulses = right_moves(plan)
    start = at(2) - 3.5
    pulses["nw_fwd"] = [(start, widths[0])]
    pulses["pw_fwd"] = [(start, widths[1])]
    lines, values = sequence(sequence_log(plan, pulses=pulses, keep=[(0.0, 1), (start + 1, 0)]))
    assert values["cap_ns"] == pytest.approx(5.1)
    assert values["move_wrong"] == 0
    assert f"width 2 delay nw_fwd {widths[0]:.2f} ns" in lines


@pytest.mark.parametrize("widths", [(3.2, 2.9), (2.9, 3.2)])
def test_the_move_error_is_the_largest_in_either_order(widths):
    plan = [period(), period(LONG), period()]
    pulses = right_moves(plan)
    start = at(2) + 1.0
    pulses["nw_fwd"] = [(start, widths[0])]
    pulses["pw_fwd"] = [(start, widths[1])]
    lines, values = sequence(sequence_log(plan, pulses=pulses, keep=[(0.0, 1), (start + 1, 0)]))
    assert values["move_error_ns"] == pytest.approx(0.2)
    assert "width 2 delay nw_fwd 3.20 ns" in lines or "width 2 delay nw_fwd 2.90 ns" in lines


def test_the_pair_move_follows_a_comparison_in_band():
    # NSLOW: slow P-well forward and fast N-well reverse by the sensor pulse, capped at 10 ns
    plan = [period(), period(state=1, pulse=10.0), period(state=1, pulse=2.0), period(LONG, state=2, pulse=2.0),
            period(state=2, pulse=2.0)]
    pulses = right_moves(plan)
    assert {name for name, found in pulses.items() if any(at(2) - 80 < rise < at(2) for rise, _ in found)} == {
        "pair", "pw_fwd", "nw_rev"}
    pulses["pair"][0] = (pulses["pair"][0][0], 5.3)
    _, values = sequence(sequence_log(plan, pulses=pulses, keep=[(0.0, 1), (at(2) - 73.0, 0)]))
    assert values["move_wrong"] == 0
    assert values["pair_cap_ns"] == pytest.approx(5.3)
    assert values["pair_error_ns"] == pytest.approx(0.0)
    assert values["keeper_wrong"] == 0


def test_a_missing_pair_pulse_and_an_extra_move_are_wrong():
    plan = [period(), period(state=2, pulse=2.0), period()]
    pulses = right_moves(plan)
    pulses["pair"] = []
    pulses["nw_rev"] = [(at(3) - 40.0, 1.0)]
    lines, values = sequence(sequence_log(plan, pulses=pulses))
    assert values["move_wrong"] == 1
    assert values["extra_moves"] == 1
    assert "moves 2: expected pair move nw_fwd pair pw_rev, pulsed nw_fwd pw_rev" in lines


@pytest.mark.parametrize("error, lead, extra", [(SHORT, 2.9, 0), (SHORT, 3.1, 1), (-10.0, 2.9, 0),
                                                (-10.0, 3.1, 1)])
def test_the_delay_window_opens_3_ns_before_a_short_error(error, lead, extra):
    plan = [period(), period(error), period()]
    pulses = right_moves(plan)
    start = at(2) + error - lead
    pulses["nw_rev"] = [(start, 3.0)]
    pulses["pw_rev"] = [(start, 3.0)]
    _, values = sequence(sequence_log(plan, pulses=pulses))
    assert values["extra_moves"] == 2 * extra
    assert values["move_wrong"] == extra


@pytest.mark.parametrize("start, extra", [(-8.1, 1), (-7.9, 0), (19.9, 0), (20.1, 1)])
def test_the_flag_move_window_runs_from_the_clock_edge(start, extra):
    plan = [period(), period(flag=1), period()]
    pulses = right_moves(plan)
    pulses["nw_fwd"] = [(at(2) + start, 4.0)]
    pulses["pw_fwd"] = [(at(2) + start, 4.0)]
    _, values = sequence(sequence_log(plan, pulses=pulses, keep=[(0.0, 1), (at(2) + 1.0, 0)]))
    assert values["extra_moves"] == 2 * extra
    assert values["move_wrong"] == extra


@pytest.mark.parametrize("start, extra", [(-80.1, 1), (-79.9, 0), (-60.1, 0), (-59.9, 1)])
def test_the_pair_window_runs_from_80_to_60_ns_before_the_comparison(start, extra):
    plan = [period(), period(pulse=2.0), period()]
    pulses = right_moves(plan)
    pulses["pair"] = [(at(2) + start, 2.0)]
    _, values = sequence(sequence_log(plan, pulses=pulses))
    assert values["extra_moves"] == extra
    assert values["move_wrong"] == extra


def test_pair_never_pulses_with_a_delay_move():
    plan = [period(), period(LONG), period()]
    pulses = right_moves(plan)
    pulses["pair"] = [(at(2) + 1.0, 3.0)]
    _, values = sequence(sequence_log(plan, pulses=pulses, keep=[(0.0, 1), (at(2) + 1.2, 0)]))
    assert values["move_wrong"] == 1


def test_a_near_edge_comparison_is_reported_and_lock_skipped_only_where_it_matters():
    plan = [period()] * 16 + [period(LONG), period(1.5), period(LONG), period(LONG), period(LONG), period()]
    moved = right_moves(plan)
    held = right_moves(plan)
    for name in ("nw_fwd", "pw_fwd"):
        held[name] = [pulse for pulse in held[name] if not at(18) < pulse[0] < at(18) + 20]
    lines, values = sequence(sequence_log(plan, pulses=moved, lock=lock_edges(16, 20),
                                          keep=[(0.0, 1), (at(17) + 1.2, 0)]))
    assert "edge 18 1.5 moved" in lines
    assert values["near_edge"] == 1
    assert values["move_wrong"] == 0
    # LOCK after 18 and 19 is high either way, after 20 to 22 it depends on how 18 was read
    assert values["lock_skipped"] == 3
    assert values["lock_wrong"] == 0
    assert values["lock_out"] == 4
    lines, values = sequence(sequence_log(plan, pulses=held, lock=lock_edges(16), keep=[(0.0, 1), (at(17) + 1.2, 0)]))
    assert "edge 18 1.5 held" in lines
    assert values["move_wrong"] == 0
    assert "lock_out" not in values


def test_the_stretch_must_end_with_the_counter_cleared():
    plan = [period()] * 2
    assert sequence(sequence_log(plan))[1]["stretch_cleared"] == 1
    stuck = {"q2": (0, [(520.0, True), (600.0, False)])}
    assert sequence(sequence_log(plan, signals=stuck))[1]["stretch_cleared"] == 0
    never = {"q4": (0, [])}
    assert sequence(sequence_log(plan, signals=never))[1]["stretch_cleared"] == 0


# the deck's plan, with the keeper and LOCK worked by hand from the rules
DECK_ERRORS = [0.0] * 33 + [3, 2.5, 5, 0.5, -3, -2.5, -10, 3, 0]
DECK_STATES = [3, 1, 1, 2, 2] + [3] * 37
DECK_PULSES = [0, 10, 2, 2, 2] + [0] * 37
DECK_PLAN = [period(error, int(index == 17), state, pulse, int(index in (5, 40)))
             for index, (error, state, pulse) in enumerate(zip(DECK_ERRORS, DECK_STATES, DECK_PULSES), 1)]


def test_the_deck_plan_worked_by_hand():
    # the keeper opens on the pair move of 2 (NSLOW, P-well forward), closes on that of 5 (PSLOW, KP), opens
    # on the delay move of 17 (FLAG, BALANCED long), closes on that of 40 (short, KP) and opens on that of 41
    keep = [(0.0, 1), (at(2) - 74.0, 0), (at(5) - 74.0, 1), (at(17) - 3.3, 0), (at(40) - 8.8, 1),
            (at(41) + 1.2, 0)]
    # LOCK rises after 16, falls on FLAG in 17, rises after 33, and falls after 38 to 41 out of band
    lock = [at(16) + LAUNCH_NS, at(17) - 24.0, at(33) + LAUNCH_NS, at(41) + LAUNCH_NS]
    lines, values = sequence(sequence_log(DECK_PLAN, lock=lock, keep=keep))
    assert values["comparisons"] == 42
    assert values["near_edge"] == 0
    assert values["move_wrong"] == values["extra_moves"] == 0
    assert values["lock_wrong"] == values["keeper_wrong"] == 0
    assert values["lock_skipped"] == values["keeper_skipped"] == values["pair_skipped"] == 0
    assert values["lock_in"] == 16
    assert values["lock_out"] == 4
    assert values["cap_ns"] == pytest.approx(5.0)
    assert values["pair_cap_ns"] == pytest.approx(5.0)
    assert values["move_error_ns"] == pytest.approx(0.0)
    assert "width 35 delay pw_fwd 2.50 ns" in lines and "width 39 delay nw_rev 2.50 ns" in lines
    assert values["stretch_cleared"] == 1


@pytest.mark.parametrize("change", [
    lambda text: text.replace("edges lock 1 1", "edges lock 1 2"),
    lambda text: text.replace(f"edge lock fall {math.floor(at(17) - 24.0)} 0", "edge lock rise 1 0"),
    lambda text: text.replace("complete\n", ""),
    lambda text: text.replace("period 2 ", "period 3 "),
    lambda text: text.replace("period 2 855 0", "period 2 855 O"),
    lambda text: text.replace("period 2 855 0 0 3", "period 2 855 0 0 4"),
    lambda text: text.replace("start keep 1", ""),
    lambda text: text.replace("start clk 0", "start clk 0.5"),
    lambda text: text.replace("stop ", "stop 1 "),
    lambda text: text.replace("edges clrn", "edges clkn"),
    lambda text: text.replace("step 0.5", "step 0"),
], ids=["edge_count", "out_of_order", "no_complete", "numbering", "garbled", "unknown_state", "no_start",
        "half_level", "short_stop", "unknown_signal", "zero_step"])
def test_an_incomplete_or_garbled_sequence_log_fails(change):
    plan = [period()] * 16 + [period(flag=1, state=1)] + [period()]
    text = sequence_log(plan, lock=[at(16) + LAUNCH_NS, at(17) - 24.0])
    sequence(text)
    changed = change(text)
    assert changed != text
    with pytest.raises(BenchError):
        sequence(changed)


@pytest.mark.parametrize("name, reason", [("sequence_missing_edge", "where the deck counted"),
                                          ("sequence_edges_out_of_order", "does not alternate"),
                                          ("sequence_no_complete", "did not reach its end")])
def test_a_short_hand_written_log_fails(name, reason):
    with pytest.raises(BenchError, match=reason):
        sequence((CASES / f"{name}.txt").read_text())


def test_a_short_hand_written_log_reads():
    lines, values = sequence((CASES / "sequence_short.txt").read_text())
    assert values["comparisons"] == 3
    assert values["move_wrong"] == values["keeper_wrong"] == values["lock_wrong"] == 0
    assert values["move_error_ns"] == pytest.approx(0.08)
    assert "width 2 delay nw_fwd 2.92 ns" in lines


# main

def test_main_prints_figures_and_fails_on_bad_input(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(rules_log({BLOCKED_LONG: {0: 0.6}}))
    assert cb.main(["rules", str(log)]) == 0
    out = capsys.readouterr().out
    assert "disagreements = 1" in out and "points = 768" in out
    log.write_text(sequence_log([period(), period(LONG)], keep=[(0.0, 1), (at(2) + 1.2, 0)]))
    assert cb.main(["sequence", str(log)]) == 0
    out = capsys.readouterr().out
    assert "move_error_ns = 0.00" in out and "stretch_cleared = 1" in out
    assert cb.main(["rules", str(log)]) == 1
    assert cb.main(["sequence", str(tmp_path / "absent.log")]) == 1
    assert cb.main(["pulses", str(log)]) == 1
    assert cb.main([]) == 1
    assert "controlbench:" in capsys.readouterr().err


def test_main_reads_the_run_log_in_the_signoff_folder(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(rules_log())
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cb.main(["rules"]) == 0
    assert "wrong_outputs = 0" in capsys.readouterr().out


# pulses

def pulses_log(plan, pulses=None):
    """A run.log of the pulse bench: the sequence's lines for the five move outputs only."""
    text = sequence_log(plan, pulses=pulses)
    keep = [line for line in text.splitlines()
            if line.split()[:1] not in (["start"], ["edges"], ["edge"]) or line.split()[1] in cb.PULSE_SIGNALS]
    return "\n".join(keep) + "\n"


def pulses(text):
    return cb.pulses_figures(cb.parse_sequence(text, cb.PULSE_SIGNALS))


BAND_PLAN = [period(), period(1.5), period(-1.5), period(0.5), period(-0.5), period(10.0), period(),
             period(pulse=2.0, state=1), period(pulse=10.0, state=1)]


def test_a_right_control_has_no_wrong_move_or_band():
    lines, values = pulses(pulses_log(BAND_PLAN))
    assert values["move_wrong"] == 0 and values["band_wrong"] == 0
    assert values["cap_ns"] == pytest.approx(CAP)
    assert values["pair_cap_ns"] == pytest.approx(CAP)
    assert "edge 2 1.5 moved" in lines


def test_an_error_of_one_and_a_half_ns_that_holds_is_a_band_miss():
    moves = right_moves(BAND_PLAN)
    for name in ("nw_rev", "pw_rev"):
        moves[name] = [pulse for pulse in moves[name] if not at(3) - 5 < pulse[0] < at(3) + 5]
    lines, values = pulses(pulses_log(BAND_PLAN, moves))
    assert values["band_wrong"] == 1
    assert values["move_wrong"] == 0
    assert "band 3: an error of -1.5 ns held" in lines


def test_an_error_of_half_a_ns_that_moves_is_a_band_miss_and_a_wrong_move():
    moves = right_moves(BAND_PLAN)
    moves["nw_fwd"].append((at(4) + 1.0, 0.5))
    _, values = pulses(pulses_log(BAND_PLAN, moves))
    assert values["band_wrong"] == 1
    assert values["move_wrong"] == 1


def test_a_pair_move_lost_is_a_wrong_move():
    moves = right_moves(BAND_PLAN)
    moves["pw_fwd"] = [pulse for pulse in moves["pw_fwd"] if not at(8) - 80 <= pulse[0] <= at(8) - 60]
    lines, values = pulses(pulses_log(BAND_PLAN, moves))
    assert values["move_wrong"] == 1
    assert any(line.startswith("moves 8: expected pair move") for line in lines)


def test_a_pulse_log_without_one_of_its_outputs_fails():
    text = pulses_log(BAND_PLAN)
    broken = "\n".join(line for line in text.splitlines() if " pair " not in f" {line} ") + "\n"
    with pytest.raises(cb.BenchError, match="pair"):
        pulses(broken)
