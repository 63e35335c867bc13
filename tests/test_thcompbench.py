from pathlib import Path

import pytest

from hilowell import thcompbench as tb
from hilowell import thcompdeck
from hilowell.thcompbench import BenchError

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "thcomp"
GOOD_CASES = (CASES / "good_cases.txt").read_text()
GOOD_SENSORS = (CASES / "good_sensors.txt").read_text()
GOOD_SEARCH = (CASES / "good_search.txt").read_text()
PSLOW = (0, 1, 0, 1)
NSLOW = (1, 0, 0, 1)
BALANCED = (0, 0, 1, 1)
NONE = (0, 0, 0, 0)


def cases(text):
    return tb.figures(tb.parse(text, "cases"), "cases")


def sensors(text):
    return tb.figures(tb.parse(text, "sensors"), "sensors")


def search(text):
    return tb.figures(tb.parse(text, "search"), "search")


def edited(text, old, new):
    assert old in text
    return text.replace(old, new)


def without(text, *starts):
    lines = [line for line in text.splitlines() if not line.startswith(starts)]
    return "\n".join(lines) + "\n"


def lines_of(text, tag, step):
    return [line for line in text.splitlines() if line.split()[:2] == [tag, step]]


def with_lines(text, step, tag, lines):
    """The log with the step's lines of one tag swapped for others, placed at the end of that step."""
    out, current, placed = [], None, False
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["step"]:
            if current == step and not placed:
                out += lines
                placed = True
            current = words[1]
        if words[:2] == [tag, step]:
            continue
        out.append(line)
    if not placed:
        out += lines
    return "\n".join(out) + "\n"


def with_sensors(*periods):
    """The good sensors log with the same sensor lines at both steps, one (dn, dp, flags) a period."""
    text = GOOD_SENSORS
    for step in tb.STEPS:
        lines = []
        for period, (dn, dp, flags) in enumerate(periods):
            cn = -1 if dn == -1 else 0.4
            cp = -1 if dp == -1 else 0.5
            lines.append(f"sensors {step} {period} {dn} {dp} {cn} {cp} {' '.join(map(str, flags))}")
        text = with_lines(text, step, "sensors", lines)
    return text


def with_thresholds(*rows):
    lines = [line for line in GOOD_SEARCH.splitlines() if not line.startswith("threshold")]
    lines += [f"threshold {delay} {order} {low} {high}" for delay, order, low, high in rows]
    return "\n".join(lines) + "\n"


def both_logs():
    """The good cases log with the sensor lines of the good sensors log in its steps, as one run would print."""
    text = GOOD_CASES
    for step in tb.STEPS:
        text = with_lines(text, step, "sensors", lines_of(GOOD_SENSORS, "sensors", step))
    return text


def deck_shaped():
    """The good cases log cut to what the deck prints: the first cases and their pulses at the fine step."""
    first = {name for name, *_ in thcompdeck.CASES[:thcompdeck.FINE_PERIODS]}
    lines = [line for line in GOOD_CASES.splitlines()
             if line.split()[:2] not in (["case", "fine"], ["pulse", "fine"]) or line.split()[2] in first]
    return "\n".join(lines) + "\n"


# hand calculations

def test_cases_log_figures_match_a_hand_calculation():
    out = cases(GOOD_CASES)
    assert set(out) == {"thcomp_wrong", "coarse_wrong", "step_disagreements", "pulse_error_ns",
                        "pulse_error_coarse_ns", "pulse_step_change_ns", "power_uw", "fine_step_ns",
                        "coarse_step_ns", "after_empty_wrong"}
    assert out["fine_step_ns"] == 0.05 and out["coarse_step_ns"] == 0.5
    assert out["thcomp_wrong"] == 0 and out["coarse_wrong"] == 0 and out["step_disagreements"] == 0
    assert out["after_empty_wrong"] == 0
    assert out["power_uw"] == pytest.approx(5.8)

    # fine |1.2 - 1.08| and |132.5 - 132.1|, coarse |1.3 - 1.08| and |132.2 - 132.1|
    assert out["pulse_error_ns"] == pytest.approx(0.4)
    assert out["pulse_error_coarse_ns"] == pytest.approx(0.22)
    # |1.2 - 1.3| and |132.5 - 132.2|
    assert out["pulse_step_change_ns"] == pytest.approx(0.3)


def test_sensors_log_figures_match_a_hand_calculation():
    out = sensors(GOOD_SENSORS)
    assert set(out) == {"sensor_wrong", "sensor_undecided_periods", "coarse_wrong", "step_disagreements",
                        "sensor_n_ns", "sensor_p_ns", "sensor_ratio_pct", "sensor_clear_min_ns",
                        "sensor_clear_max_ns", "sensor_uncleared", "fine_step_ns", "coarse_step_ns"}
    assert out["fine_step_ns"] == 0.05 and out["coarse_step_ns"] == 0.5

    # periods 0 and 2 (9.95% to 10.45%) read PSLOW, period 1 (4.74% and 4.76%) may read BALANCED
    assert out["sensor_wrong"] == 0 and out["coarse_wrong"] == 0 and out["step_disagreements"] == 0
    assert out["sensor_undecided_periods"] == 0

    # period 0 at the fine step: |20 - 22| / 20
    assert out["sensor_n_ns"] == 20.0 and out["sensor_p_ns"] == 22.0
    assert out["sensor_ratio_pct"] == pytest.approx(10.0)

    # fine clears only: 0.44 0.56, 0.58 0.42, 0.45 0.55; the coarse ones lie outside
    assert out["sensor_clear_min_ns"] == pytest.approx(0.42)
    assert out["sensor_clear_max_ns"] == pytest.approx(0.58)


def test_search_log_figures_match_a_hand_calculation():
    out = search(GOOD_SEARCH)
    # centres (5.0 + 5.09375) / 2 and (5.28125 + 5.375) / 2
    assert out["threshold_n_first_18ns_pct"] == pytest.approx(5.046875)
    assert out["threshold_p_first_18ns_pct"] == pytest.approx(5.328125)
    assert out["threshold_min_pct"] == pytest.approx(5.046875)
    assert out["threshold_max_pct"] == pytest.approx(5.328125)
    assert out["threshold_order_spread_pct"] == pytest.approx(0.28125)
    # 6% over 2^6 steps
    assert out["threshold_resolution_pct"] == pytest.approx(0.09375)
    assert out["threshold_at_search_end"] == 0


def test_the_good_logs_follow_the_decks():
    for kind, text in (("cases", GOOD_CASES), ("sensors", GOOD_SENSORS)):
        assert tb.parse(text, kind).steps == {"fine": thcompdeck.FINE, "coarse": thcompdeck.COARSE}

    bench = tb.parse(GOOD_CASES, "cases")
    coarse = {name: expected for (step, name), (expected, _) in bench.cases.items() if step == "coarse"}
    assert coarse == {name: expected for name, _, _, expected in thcompdeck.CASES}
    pulses = {name: expected for (step, name), (_, expected) in bench.pulses.items() if step == "coarse"}
    assert pulses == {thcompdeck.CASES[k][0]: pytest.approx(expected) for k, expected in thcompdeck.PULSES}

    bench = tb.parse(GOOD_SENSORS, "sensors")
    assert sorted(bench.sensors) == [(step, period) for step in sorted(tb.STEPS)
                                     for period in range(thcompdeck.SENSOR_PERIODS)]


def test_each_kind_reads_only_its_own_lines():
    assert set(cases(both_logs())) == set(cases(GOOD_CASES))
    assert set(sensors(both_logs())) == set(sensors(GOOD_SENSORS))
    assert "threshold_min_pct" not in cases(GOOD_CASES + GOOD_SEARCH.replace("window", "# window"))
    assert "sensor_wrong" not in search(GOOD_SEARCH + GOOD_SENSORS.replace("window", "# window"))
    assert "thcomp_wrong" not in search(GOOD_SEARCH + GOOD_CASES.replace("window", "# window"))

    # lines of another kind are not checked either
    assert cases(GOOD_CASES + "threshold 18 n 9 1\nsensors fine 7 -5 -5 0 0 0 0 0 0\n") == cases(GOOD_CASES)
    assert sensors(GOOD_SENSORS + "power fine -1\ncase fine x SLOW 0 0 0 0\n") == sensors(GOOD_SENSORS)
    assert search(GOOD_SEARCH + "step loop 1\npulse fine x nan 1\n") == search(GOOD_SEARCH)


def test_a_wrong_case_and_a_wrong_sensor_period_each_count_in_their_own_kind():
    text = edited(both_logs(), "case fine n_first_6 PSLOW 0 1 0 1", "case fine n_first_6 PSLOW 0 0 1 1")
    text = edited(text, "sensors fine 0 20.0 22.0 0.44 0.56 0 1 0 1", "sensors fine 0 20.0 22.0 0.44 0.56 0 0 1 1")
    assert cases(text)["thcomp_wrong"] == 1
    out = sensors(text)
    assert out["sensor_wrong"] == 1 and out["coarse_wrong"] == 0 and out["step_disagreements"] == 1


# limits of the dead band, both orders

@pytest.mark.parametrize("dp, allowed", [
    (20.798, {"BALANCED"}),            # 3.99%
    (20.802, {"BALANCED", "PSLOW"}),   # 4.01%
    (21.198, {"BALANCED", "PSLOW"}),   # 5.99%
    (21.202, {"PSLOW"}),               # 6.01%
])
def test_dead_band_limits_with_the_nmos_sensor_first(dp, allowed):
    assert tb.expected_states(20.0, dp) == allowed


@pytest.mark.parametrize("dn, allowed", [
    (20.798, {"BALANCED"}),
    (20.802, {"BALANCED", "NSLOW"}),
    (21.198, {"BALANCED", "NSLOW"}),
    (21.202, {"NSLOW"}),
])
def test_dead_band_limits_with_the_pmos_sensor_first(dn, allowed):
    assert tb.expected_states(dn, 20.0) == allowed


def test_balanced_just_past_six_percent_is_wrong():
    assert sensors(with_sensors((20.0, 21.202, BALANCED)))["sensor_wrong"] == 1
    assert sensors(with_sensors((20.0, 21.198, BALANCED)))["sensor_wrong"] == 0
    assert sensors(with_sensors((21.202, 20.0, BALANCED)))["sensor_wrong"] == 1
    assert sensors(with_sensors((21.198, 20.0, BALANCED)))["sensor_wrong"] == 0


def test_slow_flag_just_inside_four_percent_is_wrong():
    assert sensors(with_sensors((20.0, 20.798, PSLOW)))["sensor_wrong"] == 1
    assert sensors(with_sensors((20.0, 20.802, PSLOW)))["sensor_wrong"] == 0
    assert sensors(with_sensors((20.798, 20.0, NSLOW)))["sensor_wrong"] == 1
    assert sensors(with_sensors((20.802, 20.0, NSLOW)))["sensor_wrong"] == 0


def test_the_later_sensor_is_the_slow_one_in_both_orders():
    assert tb.expected_states(30.0, 20.0) == {"NSLOW"}
    assert tb.expected_states(20.0, 30.0) == {"PSLOW"}
    assert sensors(with_sensors((30.0, 20.0, NSLOW)))["sensor_wrong"] == 0
    assert sensors(with_sensors((20.0, 30.0, PSLOW)))["sensor_wrong"] == 0

    # a swapped sense reads wrong
    assert sensors(with_sensors((30.0, 20.0, PSLOW)))["sensor_wrong"] == 1
    assert sensors(with_sensors((20.0, 30.0, NSLOW)))["sensor_wrong"] == 1


def test_a_lone_edge_is_the_fast_one():
    assert tb.expected_states(20.0, None) == {"PSLOW"}
    assert tb.expected_states(None, 20.0) == {"NSLOW"}
    out = sensors(with_sensors((20.0, -1, PSLOW)))
    assert out["sensor_wrong"] == 0 and out["sensor_n_ns"] == 20.0
    assert "sensor_ratio_pct" not in out and "sensor_p_ns" not in out
    out = sensors(with_sensors((-1, 20.0, NSLOW)))
    assert out["sensor_wrong"] == 0 and out["sensor_p_ns"] == 20.0 and "sensor_n_ns" not in out
    assert sensors(with_sensors((-1, 20.0, PSLOW)))["sensor_wrong"] == 1
    assert sensors(with_sensors((20.0, -1, NSLOW)))["sensor_wrong"] == 1


# held and undecided states

def test_no_edge_from_reset_is_undecided_and_reads_no_state():
    out = sensors(with_sensors((-1, -1, NONE), (-1, -1, NONE)))
    assert out["sensor_wrong"] == 0 and out["coarse_wrong"] == 0
    assert out["sensor_undecided_periods"] == 2
    assert "sensor_n_ns" not in out and "sensor_ratio_pct" not in out
    assert "sensor_clear_min_ns" not in out

    # a decision from reset without an edge is wrong
    out = sensors(with_sensors((-1, -1, BALANCED)))
    assert out["sensor_wrong"] == 1 and out["coarse_wrong"] == 1


def test_no_edge_holds_the_last_state():
    assert sensors(with_sensors((20.0, 30.0, PSLOW), (-1, -1, PSLOW)))["sensor_wrong"] == 0
    assert sensors(with_sensors((30.0, 20.0, NSLOW), (-1, -1, NSLOW), (-1, -1, NSLOW)))["sensor_wrong"] == 0

    # dropping or changing a held state is wrong
    out = sensors(with_sensors((20.0, 30.0, PSLOW), (-1, -1, NONE)))
    assert out["sensor_wrong"] == 1 and out["sensor_undecided_periods"] == 1
    assert sensors(with_sensors((20.0, 30.0, PSLOW), (-1, -1, NSLOW)))["sensor_wrong"] == 1


def test_inside_the_dead_band_either_state_is_held():
    # 5% allows both, and the one read is the one held
    assert sensors(with_sensors((20.0, 21.0, BALANCED), (-1, -1, BALANCED)))["sensor_wrong"] == 0
    assert sensors(with_sensors((20.0, 21.0, PSLOW), (-1, -1, PSLOW)))["sensor_wrong"] == 0
    assert sensors(with_sensors((20.0, 21.0, PSLOW), (-1, -1, BALANCED)))["sensor_wrong"] == 1


# sensor periods at the two steps

def test_a_coarse_sensor_flag_that_differs_is_one_disagreement():
    text = edited(GOOD_SENSORS, "sensors coarse 0 20.1 22.2 0.30 0.90 0 1 0 1",
                  "sensors coarse 0 20.1 22.2 0.30 0.90 0 0 1 1")
    out = sensors(text)
    assert out["step_disagreements"] == 1 and out["coarse_wrong"] == 1
    assert out["sensor_wrong"] == 0


def test_a_fine_sensor_flag_that_differs_is_one_disagreement():
    text = edited(GOOD_SENSORS, "sensors fine 2 20.0 22.0 0.45 0.55 0 1 0 1",
                  "sensors fine 2 20.0 22.0 0.45 0.55 1 0 0 1")
    out = sensors(text)
    assert out["step_disagreements"] == 1 and out["sensor_wrong"] == 1 and out["coarse_wrong"] == 0


def test_a_dead_band_period_read_differently_at_the_steps_disagrees_but_is_not_wrong():
    text = edited(GOOD_SENSORS, "sensors coarse 1 21.1 22.1 0.31 0.89 0 0 1 1",
                  "sensors coarse 1 21.1 22.1 0.31 0.89 0 1 0 1")
    out = sensors(text)
    assert out["step_disagreements"] == 1 and out["sensor_wrong"] == 0 and out["coarse_wrong"] == 0


def test_the_same_wrong_sensor_flag_at_both_steps_is_no_disagreement():
    text = edited(GOOD_SENSORS, "sensors fine 0 20.0 22.0 0.44 0.56 0 1 0 1", "sensors fine 0 20.0 22.0 0.44 0.56 1 0 0 1")
    text = edited(text, "sensors coarse 0 20.1 22.2 0.30 0.90 0 1 0 1", "sensors coarse 0 20.1 22.2 0.30 0.90 1 0 0 1")
    out = sensors(text)
    assert out["step_disagreements"] == 0 and out["sensor_wrong"] == 1 and out["coarse_wrong"] == 1


# wrong cases and the two steps

def test_wrong_cases_are_counted():
    text = edited(GOOD_CASES, "case fine n_first_6 PSLOW 0 1 0 1", "case fine n_first_6 PSLOW 0 0 1 1")
    out = cases(text)
    assert out["thcomp_wrong"] == 1 and out["coarse_wrong"] == 0

    # two flags at once are no state
    text = edited(GOOD_CASES, "case fine n_alone PSLOW 0 1 0 1", "case fine n_alone PSLOW 1 1 0 1")
    assert cases(text)["thcomp_wrong"] == 1

    # a held case that lost its state
    text = edited(GOOD_CASES, "case fine none_held_n NSLOW 1 0 0 1", "case fine none_held_n NSLOW 0 0 0 0")
    assert cases(text)["thcomp_wrong"] == 1

    # a decision from reset
    text = edited(GOOD_CASES, "case fine reset_none NONE 0 0 0 0", "case fine reset_none NONE 0 0 1 1")
    assert cases(text)["thcomp_wrong"] == 1

    # every wrong case is one more
    text = edited(text, "case fine n_first_6 PSLOW 0 1 0 1", "case fine n_first_6 PSLOW 0 0 1 1")
    assert cases(text)["thcomp_wrong"] == 2


def test_a_coarse_flag_that_differs_is_one_disagreement():
    text = edited(GOOD_CASES, "case coarse p_first_6 NSLOW 1 0 0 1", "case coarse p_first_6 NSLOW 0 0 1 1")
    out = cases(text)
    assert out["step_disagreements"] == 1 and out["coarse_wrong"] == 1
    assert out["thcomp_wrong"] == 0


def test_a_fine_flag_that_differs_is_one_disagreement():
    text = edited(GOOD_CASES, "case fine p_first_6 NSLOW 1 0 0 1", "case fine p_first_6 NSLOW 0 0 1 1")
    out = cases(text)
    assert out["step_disagreements"] == 1 and out["thcomp_wrong"] == 1 and out["coarse_wrong"] == 0


def test_the_same_wrong_flag_at_both_steps_is_no_disagreement():
    text = GOOD_CASES
    for step in tb.STEPS:
        text = edited(text, f"case {step} p_first_6 NSLOW 1 0 0 1", f"case {step} p_first_6 NSLOW 0 0 1 1")
    out = cases(text)
    assert out["step_disagreements"] == 0 and out["thcomp_wrong"] == 1 and out["coarse_wrong"] == 1


def test_cases_that_only_the_coarse_step_runs_are_judged_there():
    text = deck_shaped()
    bench = tb.parse(text, "cases")
    assert sorted(name for step, name in bench.cases if step == "fine") == sorted(
        name for name, *_ in thcompdeck.CASES[:thcompdeck.FINE_PERIODS])
    out = cases(text)
    assert out["thcomp_wrong"] == 0 and out["coarse_wrong"] == 0 and out["step_disagreements"] == 0
    # the one fine pulse: |1.2 - 1.08| and |1.2 - 1.3|
    assert out["pulse_error_ns"] == pytest.approx(0.12)
    assert out["pulse_step_change_ns"] == pytest.approx(0.1)

    # a wrong case that only the coarse step runs
    wrong = edited(text, "case coarse none_held_b BALANCED 0 0 1 1", "case coarse none_held_b BALANCED 0 1 0 1")
    out = cases(wrong)
    assert out["thcomp_wrong"] == 1 and out["coarse_wrong"] == 1 and out["step_disagreements"] == 0

    # a wrong coarse case that the fine step also runs is judged at the fine step
    wrong = edited(text, "case coarse n_first_4 BALANCED 0 0 1 1", "case coarse n_first_4 BALANCED 0 1 0 1")
    out = cases(wrong)
    assert out["thcomp_wrong"] == 0 and out["coarse_wrong"] == 1 and out["step_disagreements"] == 1


# extremes in both orders

@pytest.mark.parametrize("first, second", [
    (("n", 3.9, 4.0), ("p", 6.0, 6.2)),
    (("n", 6.0, 6.2), ("p", 3.9, 4.0)),
])
def test_threshold_extremes_in_both_orders(first, second):
    out = search(with_thresholds((18, *first), (18, *second)))
    assert out["threshold_min_pct"] == pytest.approx(3.95)
    assert out["threshold_max_pct"] == pytest.approx(6.1)
    assert out["threshold_order_spread_pct"] == pytest.approx(2.15)
    assert out["threshold_resolution_pct"] == pytest.approx(0.2)


@pytest.mark.parametrize("wide, narrow", [(18, 6), (6, 18)])
def test_order_spread_takes_the_larger_delay_in_both_orders(wide, narrow):
    out = search(with_thresholds((wide, "n", 4.0, 4.1), (wide, "p", 5.0, 5.1),
                                 (narrow, "n", 4.5, 4.6), (narrow, "p", 4.7, 4.8)))
    assert out["threshold_order_spread_pct"] == pytest.approx(1.0)
    assert out[f"threshold_n_first_{wide}ns_pct"] == pytest.approx(4.05)
    assert out[f"threshold_p_first_{narrow}ns_pct"] == pytest.approx(4.75)


def test_a_lone_order_has_no_spread():
    out = search(with_thresholds((18, "n", 5.0, 5.1)))
    assert "threshold_order_spread_pct" not in out and "threshold_p_first_18ns_pct" not in out
    assert out["threshold_n_first_18ns_pct"] == pytest.approx(5.05)


@pytest.mark.parametrize("low, high, ends", [
    (2, 2.09375, 1), (2.09375, 2.1875, 0), (7.90625, 8, 1), (7.8125, 7.90625, 0),
])
def test_a_bracket_at_either_end_of_the_search_is_counted(low, high, ends):
    out = search(with_thresholds((18, "n", 5.0, 5.1), (6, "n", low, high)))
    assert out["threshold_at_search_end"] == ends


def test_pulse_error_takes_the_larger_in_both_orders():
    short = edited(GOOD_CASES, "pulse fine n_first_6 1.2 1.0800", "pulse fine n_first_6 0.58 1.0800")
    assert cases(short)["pulse_error_ns"] == pytest.approx(0.5)
    late = edited(GOOD_CASES, "pulse fine n_alone 132.5 132.1000", "pulse fine n_alone 133.1 132.1000")
    assert cases(late)["pulse_error_ns"] == pytest.approx(1.0)


def test_coarse_pulse_error_takes_the_larger_in_both_orders():
    # good log: 0.22 first, 0.1 second
    assert cases(GOOD_CASES)["pulse_error_coarse_ns"] == pytest.approx(0.22)
    late = edited(GOOD_CASES, "pulse coarse n_alone 132.2 132.1000", "pulse coarse n_alone 131.6 132.1000")
    assert cases(late)["pulse_error_coarse_ns"] == pytest.approx(0.5)


def test_pulse_step_change_takes_the_larger_in_both_orders():
    # good log: 0.1 first, 0.3 second
    narrow = edited(GOOD_CASES, "pulse coarse n_first_6 1.3 1.0800", "pulse coarse n_first_6 0.7 1.0800")
    out = cases(narrow)
    assert out["pulse_step_change_ns"] == pytest.approx(0.5)
    assert out["pulse_error_coarse_ns"] == pytest.approx(0.38)

    # a coarse pulse wider than the fine one
    wide = edited(GOOD_CASES, "pulse coarse n_alone 132.2 132.1000", "pulse coarse n_alone 133.0 132.1000")
    assert cases(wide)["pulse_step_change_ns"] == pytest.approx(0.5)


@pytest.mark.parametrize("clears", ["0.58 0.42", "0.42 0.58"])
def test_sensor_clear_extremes_in_both_orders(clears):
    text = edited(GOOD_SENSORS, "sensors fine 1 21.0 22.0 0.58 0.42", f"sensors fine 1 21.0 22.0 {clears}")
    out = sensors(text)
    assert out["sensor_clear_min_ns"] == pytest.approx(0.42)
    assert out["sensor_clear_max_ns"] == pytest.approx(0.58)


@pytest.mark.parametrize("low, high", [(0, 2), (2, 0)])
def test_sensor_clear_extremes_from_either_period(low, high):
    clears = {0: "0.44 0.56", 2: "0.45 0.55"}
    text = edited(GOOD_SENSORS, f"sensors fine {low} 20.0 22.0 {clears[low]}", f"sensors fine {low} 20.0 22.0 0.1 0.5")
    text = edited(text, f"sensors fine {high} 20.0 22.0 {clears[high]}", f"sensors fine {high} 20.0 22.0 0.5 0.9")
    out = sensors(text)
    assert out["sensor_clear_min_ns"] == pytest.approx(0.1)
    assert out["sensor_clear_max_ns"] == pytest.approx(0.9)


# missing or garbled input

@pytest.mark.parametrize("name, kind, message", [
    ("empty", "cases", "no window"),
    ("empty", "sensors", "no window"),
    ("empty", "search", "no window"),
    ("garbled_case", "cases", "not a number"),
    ("short_threshold", "search", "needs 4 fields"),
    ("no_sensors", "sensors", "no sensors"),
    ("no_threshold", "search", "no threshold"),
    ("good_cases", "sensors", "no sensors"),
    ("good_cases", "search", "no threshold"),
    ("good_sensors", "cases", "no case"),
    ("good_search", "cases", "no step"),
    ("good_search", "sensors", "no step"),
    ("not_finite", "cases", "not finite"),
    ("half_flag", "cases", "neither 0 nor 1"),
    ("period_gap", "sensors", "without a gap"),
    ("unknown_state", "cases", "not a state"),
    ("no_coarse_step", "cases", "no coarse step"),
    ("sensors_no_coarse_step", "sensors", "no coarse step"),
    ("steps_differ", "cases", "cases of the fine step are missing at the coarse step"),
    ("sensors_periods_differ", "sensors", "sensor periods at the fine and coarse steps differ"),
    ("case_before_step", "cases", "before its step line"),
    ("unknown_step", "cases", "not a new step"),
    ("unknown_step_case", "cases", "neither fine nor coarse"),
    ("duplicate_case", "cases", "appears twice"),
    ("upside_down_bracket", "search", "not a bracket"),
])
def test_bad_logs_fail(name, kind, message):
    with pytest.raises(BenchError, match=message):
        tb.parse((CASES / f"{name}.txt").read_text(), kind)


@pytest.mark.parametrize("old, new, message", [
    # more periods at the coarse step than at the fine step: the cases allow it, the sensors do not
    ("sensors coarse 2 20.1 22.1 0.32 0.88 0 1 0 1",
     "sensors coarse 2 20.1 22.1 0.32 0.88 0 1 0 1\nsensors coarse 3 20.1 22.1 0.32 0.88 0 1 0 1", "differ"),
    ("step fine 0.05\n", "", "before its step line"),
    ("sensors coarse 1", "sensors loop 1", "neither fine nor coarse"),
    ("sensors fine 2", "sensors fine 1", "not a new whole number"),
    ("sensors fine 2", "sensors fine 2.5", "not a new whole number"),
    ("sensors fine 2 20.0 22.0 0.45 0.55 0 1 0 1", "sensors fine 2 20.0 22.0 0.45 0.55 0 1 0", "needs 10 fields"),
    ("sensors fine 2 20.0 22.0 0.45 0.55 0 1 0 1", "sensors fine 2 20.0 22.0 0.45 0.55 0 1 0 0.5", "neither 0 nor 1"),
    ("sensors fine 2 20.0 22.0 0.45", "sensors fine 2 20.0 nan 0.45", "not finite"),
    ("sensors fine 2 20.0 22.0 0.45", "sensors fine 2 20.0 22.0 fast", "not a number"),
    ("step coarse 0.5", "step coarse 0", "a step of 0.0 ns"),
    ("step coarse 0.5", "step fine 0.5", "not a new step"),
])
def test_bad_sensor_logs_fail(old, new, message):
    with pytest.raises(BenchError, match=message):
        tb.parse(edited(GOOD_SENSORS, old, new), "sensors")


def test_sensor_periods_missing_at_the_fine_step_fail():
    with pytest.raises(BenchError, match="no sensor periods at the fine step"):
        tb.parse(with_lines(GOOD_SENSORS, "fine", "sensors", []), "sensors")
    with pytest.raises(BenchError, match="no fine step"):
        tb.parse(without(GOOD_SENSORS, "step fine", "sensors fine"), "sensors")


@pytest.mark.parametrize("starts, message", [
    (("case fine",), "no cases at the fine step"),
    (("pulse fine",), "no pulses at the fine step"),
    (("pulse coarse n_alone",), "pulses of the fine step are missing at the coarse step"),
])
def test_cases_or_pulses_missing_at_a_step_fail(starts, message):
    with pytest.raises(BenchError, match=message):
        tb.parse(without(GOOD_CASES, *starts), "cases")


def test_an_unknown_kind_fails():
    with pytest.raises(BenchError, match="no bench of kind"):
        tb.parse(GOOD_CASES, "nokind")


@pytest.mark.parametrize("dn, dp", [(20.0, -2), (-0.5, 20.0)])
def test_a_negative_time_other_than_no_edge_fails(dn, dp):
    with pytest.raises(BenchError, match="negative time"):
        tb.parse(with_sensors((dn, dp, PSLOW)), "sensors")


def test_a_negative_clearing_time_fails():
    text = edited(GOOD_SENSORS, "sensors fine 2 20.0 22.0 0.45 0.55", "sensors fine 2 20.0 22.0 -0.45 0.55")
    with pytest.raises(BenchError, match="negative time"):
        tb.parse(text, "sensors")


@pytest.mark.parametrize("dn, dp, flags", [(0, 20.0, NSLOW), (20.0, 0, PSLOW)])
def test_a_sensor_edge_at_the_launch_fails(dn, dp, flags):
    with pytest.raises(BenchError, match="no ratio"):
        sensors(with_sensors((dn, dp, flags)))


# dead-band table

def test_table_of_two_corners():
    inside = with_thresholds((18, "n", 3.96875, 4.0625), (18, "p", 5.9375, 6.03125))
    past = with_thresholds((18, "n", 5.0, 5.09375), (18, "p", 6.03125, 6.125),
                           (6, "n", 3.875, 3.96875), (6, "p", 5.0, 5.09375))
    text = tb.table([("tt", inside), ("ss", past)])
    lines = text.splitlines()
    assert lines[0].startswith("..") and "do not edit" in lines[0]
    rules = [index for index, line in enumerate(lines) if set(line) == {"=", " "}]
    assert rules == [2, 4, 8]
    assert lines[3].split("  ")[0] == "Corner"

    # centres 4.015625 and 5.984375 inside, 3.921875 and 6.078125 one bracket past
    assert [line.split() for line in lines[5:8]] == [
        ["tt", "18", "4.02", "5.98", "yes"],
        ["ss", "6", "3.92", "5.05", "no"],
        ["ss", "18", "5.05", "6.08", "no"],
    ]


@pytest.mark.parametrize("low, high, cell", [(2, 2.09375, "< 2.09"), (7.90625, 8, "> 7.91")])
def test_a_bracket_at_the_edge_of_the_search_is_a_bound_and_not_inside(low, high, cell):
    text = tb.table([("tt", with_thresholds((18, "n", 5.0, 5.1), (18, "p", low, high)))])
    row = next(line for line in text.splitlines() if line.startswith("tt"))
    assert cell in row and row.split()[-1] == "no"
    # one step in from either end is a centre again
    text = tb.table([("tt", with_thresholds((18, "n", 5.0, 5.1), (18, "p", 2.09375, 2.1875)))])
    assert "2.14" in text


def test_table_fails_on_a_missing_order():
    with pytest.raises(BenchError, match="p first"):
        tb.table([("tt", with_thresholds((18, "n", 5.0, 5.1)))])


def test_table_fails_without_logs():
    with pytest.raises(BenchError):
        tb.table([])


def test_table_fails_on_a_garbled_log():
    with pytest.raises(BenchError):
        tb.table([("tt", (CASES / "short_threshold.txt").read_text())])


def test_main_writes_the_table(tmp_path):
    log = tmp_path / "tt.log"
    log.write_text(GOOD_SEARCH)
    out = tmp_path / "dead_band.rst"
    assert tb.main(["table", str(out), f"tt={log}"]) == 0
    assert out.read_text() == tb.table([("tt", GOOD_SEARCH)])


def test_main_table_fails_on_a_missing_file(tmp_path, capsys):
    out = tmp_path / "dead_band.rst"
    assert tb.main(["table", str(out), f"tt={tmp_path / 'tt.log'}"]) == 1
    assert "thcompbench" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("argv", [["table"], ["table", "out.rst"], ["table", "out.rst", "tt.log"]])
def test_main_table_usage(argv, capsys):
    assert tb.main(argv) == 2
    assert "usage" in capsys.readouterr().err


# command line

@pytest.mark.parametrize("kind", ["cases", "sensors", "search"])
def test_main_fails_on_a_missing_file(kind, tmp_path, capsys):
    assert tb.main([kind, str(tmp_path / "run.log")]) == 1
    assert "thcompbench" in capsys.readouterr().err


@pytest.mark.parametrize("kind, name", [("cases", "garbled_case"), ("sensors", "period_gap")])
def test_main_fails_on_a_garbled_log(kind, name, capsys):
    assert tb.main([kind, str(CASES / f"{name}.txt")]) == 1
    assert "thcompbench" in capsys.readouterr().err


@pytest.mark.parametrize("kind, text, figure", [
    ("cases", GOOD_CASES, "thcomp_wrong = 0"),
    ("sensors", GOOD_SENSORS, "sensor_ratio_pct = 10"),
    ("search", GOOD_SEARCH, "threshold_n_first_18ns_pct = 5.04688"),
])
def test_main_reads_signoff_dir(kind, text, figure, tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tb.main([kind]) == 0
    assert figure in capsys.readouterr().out.splitlines()


@pytest.mark.parametrize("argv", [[], ["nokind"], ["run.log"]])
def test_main_fails_on_an_unknown_kind(argv, capsys):
    assert tb.main(argv) == 2
    assert "usage" in capsys.readouterr().err


def test_main_knows_the_sensors_kind(tmp_path, capsys):
    log = tmp_path / "run.log"
    log.write_text(GOOD_SENSORS)
    assert tb.main(["sensors", str(log)]) == 0
    assert "sensor_wrong = 0" in capsys.readouterr().out.splitlines()


# generated decks

@pytest.mark.parametrize("path, generate", [
    (thcompdeck.DECK, thcompdeck.cases_deck),
    (thcompdeck.SENSORS_DECK, thcompdeck.sensors_deck),
    (thcompdeck.SEARCH_DECK, thcompdeck.search_deck),
])
def test_the_committed_decks_are_the_generated_ones(path, generate):
    assert (ROOT / path).read_text() == generate()


def test_power_is_read_from_its_line():
    assert cases(GOOD_CASES)["power_uw"] == pytest.approx(5.8)


@pytest.mark.parametrize("old, new", [
    ("power fine 5.8\n", ""),
    ("power fine 5.8", "power fine five"),
    ("power fine 5.8", "power fine -5.8"),
    ("power fine 5.8", "power fine 0"),
    ("power fine 5.8", "power coarse 5.8"),
    ("power fine 5.8", "power fine 5.8\npower fine 5.9"),
    ("power fine 5.8", "power fine"),
])
def test_a_missing_or_garbled_power_line_fails(old, new):
    with pytest.raises(BenchError):
        tb.parse(edited(GOOD_CASES, old, new), "cases")


def test_a_power_line_at_the_coarse_step_fails():
    text = edited(GOOD_CASES, "power fine 5.8\n", "") + "power coarse 5.8\n"
    with pytest.raises(BenchError, match="not the one power line"):
        tb.parse(text, "cases")


@pytest.mark.parametrize("low, high", [(1.9, 2.0), (8.0, 8.1)])
def test_a_bracket_outside_the_search_range_fails(low, high):
    with pytest.raises(BenchError, match="not a bracket"):
        tb.parse(with_thresholds((18, "n", 5.0, 5.1), (18, "p", low, high)), "search")


def test_an_edge_that_does_not_clear_is_counted():
    assert sensors(GOOD_SENSORS)["sensor_uncleared"] == 0
    line = next(line for line in GOOD_SENSORS.splitlines() if line.startswith("sensors fine 1 "))
    words = line.split()
    for index in (5, 6):
        changed = words[:]
        changed[index] = "-1"
        assert sensors(edited(GOOD_SENSORS, line, " ".join(changed)))["sensor_uncleared"] == 1
    # no edge, no clearing: not counted
    changed = words[:]
    changed[3:7] = ["-1", "-1", "-1", "-1"]
    assert sensors(edited(GOOD_SENSORS, line, " ".join(changed)))["sensor_uncleared"] == 0


@pytest.mark.parametrize("line, read", [
    ("case coarse n_first_6_after_none PSLOW 0 1 0 1", "0 0 1 1"),
    ("case coarse none_held_p_again PSLOW 0 1 0 1", "0 0 1 1"),
    ("case coarse p_first_6_after_none NSLOW 1 0 0 1", "0 0 1 1"),
    ("case coarse p_first_6_after_none NSLOW 1 0 0 1", "0 1 0 1"),
])
def test_a_wrong_case_after_a_window_without_an_edge_is_counted_on_its_own(line, read):
    out = cases(edited(GOOD_CASES, line, " ".join(line.split()[:4] + [read])))
    assert out["after_empty_wrong"] == 1
    assert out["thcomp_wrong"] == 0 and out["coarse_wrong"] == 0


def test_both_cases_after_a_window_without_an_edge_wrong_count_two():
    text = edited(GOOD_CASES, "case coarse n_first_6_after_none PSLOW 0 1 0 1",
                  "case coarse n_first_6_after_none PSLOW 0 0 1 1")
    text = edited(text, "case coarse p_first_6_after_none NSLOW 1 0 0 1", "case coarse p_first_6_after_none NSLOW 0 0 0 0")
    assert cases(text)["after_empty_wrong"] == 2


def test_a_missing_case_after_a_window_without_an_edge_fails():
    with pytest.raises(BenchError, match="p_first_6_after_none"):
        tb.figures(tb.parse(edited(GOOD_CASES, "case coarse p_first_6_after_none NSLOW 1 0 0 1\n", ""), "cases"), "cases")
