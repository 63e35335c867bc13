from pathlib import Path

import pytest

from hilowell import thcompbench as tb
from hilowell.thcompbench import BenchError

CASES = Path(__file__).parent / "cases" / "thcomp"
GOOD = (CASES / "good.txt").read_text()


def figures(text):
    return tb.figures(tb.parse(text))


def with_sensors(*periods):
    """The good log with its sensor lines replaced, one (dn, dp, flags) a period."""
    lines = [line for line in GOOD.splitlines() if not line.startswith("sensors")]
    for period, (dn, dp, flags) in enumerate(periods):
        lines.append(f"sensors {period} {dn} {dp} 0.4 0.5 {' '.join(str(flag) for flag in flags)}")
    return "\n".join(lines) + "\n"


def with_thresholds(*rows):
    lines = [line for line in GOOD.splitlines() if not line.startswith("threshold")]
    lines += [f"threshold {delay} {order} {low} {high}" for delay, order, low, high in rows]
    return "\n".join(lines) + "\n"


# hand calculations

def test_good_log_figures_match_a_hand_calculation():
    out = figures(GOOD)
    assert out["thcomp_wrong"] == 0
    assert out["case_wrong"] == 0
    # |20 - 22| / 20
    assert out["sensor_ratio_pct"] == pytest.approx(10.0)
    assert out["sensor_n_ns"] == 20.0 and out["sensor_p_ns"] == 22.0
    # centres of the brackets: 4.95, 5.45, 5.05, 5.25
    assert out["threshold_min_pct"] == pytest.approx(4.95)
    assert out["threshold_max_pct"] == pytest.approx(5.45)
    assert out["threshold_n_first_18ns_pct"] == pytest.approx(5.05)
    assert out["threshold_order_spread_pct"] == pytest.approx(0.5)
    assert out["threshold_resolution_pct"] == pytest.approx(0.1)
    # 1.2 against 1.08 and 132.5 against 132.1
    assert out["pulse_error_ns"] == pytest.approx(0.4)
    assert out["sensor_clear_min_ns"] == pytest.approx(0.44)
    assert out["sensor_clear_max_ns"] == pytest.approx(0.56)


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
    balanced = (0, 0, 1, 1)
    assert figures(with_sensors((20.0, 21.202, balanced)))["sensor_wrong"] == 1
    assert figures(with_sensors((20.0, 21.198, balanced)))["sensor_wrong"] == 0
    assert figures(with_sensors((21.202, 20.0, balanced)))["sensor_wrong"] == 1


def test_slow_flag_just_inside_four_percent_is_wrong():
    assert figures(with_sensors((20.0, 20.798, (0, 1, 0, 1))))["sensor_wrong"] == 1
    assert figures(with_sensors((20.0, 20.802, (0, 1, 0, 1))))["sensor_wrong"] == 0


def test_the_later_sensor_is_the_slow_one_in_both_orders():
    assert tb.expected_states(30.0, 20.0) == {"NSLOW"}
    assert tb.expected_states(20.0, 30.0) == {"PSLOW"}
    # a swapped sense reads wrong
    assert figures(with_sensors((30.0, 20.0, (0, 1, 0, 1))))["sensor_wrong"] == 1
    assert figures(with_sensors((20.0, 30.0, (1, 0, 0, 1))))["sensor_wrong"] == 1


def test_a_lone_edge_is_the_fast_one():
    assert tb.expected_states(20.0, None) == {"PSLOW"}
    assert tb.expected_states(None, 20.0) == {"NSLOW"}


def test_no_edge_holds_the_last_state_and_is_undecided_from_reset():
    none = (0, 0, 0, 0)
    out = figures(with_sensors((-1, -1, none), (-1, -1, none)))
    assert out["sensor_wrong"] == 0
    assert out["sensor_undecided_periods"] == 2
    assert "sensor_n_ns" not in out
    # a decision from reset without an edge is wrong, and so is dropping a held state
    assert figures(with_sensors((-1, -1, (0, 0, 1, 1))))["sensor_wrong"] == 1
    out = figures(with_sensors((20.0, 30.0, (0, 1, 0, 1)), (-1, -1, none)))
    assert out["sensor_wrong"] == 1
    out = figures(with_sensors((20.0, 30.0, (0, 1, 0, 1)), (-1, -1, (0, 1, 0, 1))))
    assert out["sensor_wrong"] == 0


def test_wrong_cases_are_counted():
    text = GOOD.replace("case n_first_6 PSLOW 0 1 0 1", "case n_first_6 PSLOW 0 0 1 1")
    assert figures(text)["case_wrong"] == 1
    # two flags at once are no state
    text = GOOD.replace("case n_alone PSLOW 0 1 0 1", "case n_alone PSLOW 1 1 0 1")
    out = figures(text)
    assert out["case_wrong"] == 1 and out["thcomp_wrong"] == 1


def test_threshold_extremes_in_both_orders():
    low_first = figures(with_thresholds((18, "n", 3.9, 4.0), (18, "p", 6.0, 6.1)))
    low_second = figures(with_thresholds((18, "n", 6.0, 6.1), (18, "p", 3.9, 4.0)))
    for out in (low_first, low_second):
        assert out["threshold_min_pct"] == pytest.approx(3.95)
        assert out["threshold_max_pct"] == pytest.approx(6.05)
        assert out["threshold_order_spread_pct"] == pytest.approx(2.1)


def test_pulse_error_takes_the_larger_in_both_orders():
    short = GOOD.replace("pulse n_first_6 1.2 1.08", "pulse n_first_6 0.58 1.08")
    assert figures(short)["pulse_error_ns"] == pytest.approx(0.5)
    late = GOOD.replace("pulse n_alone 132.5 132.1", "pulse n_alone 133.1 132.1")
    assert figures(late)["pulse_error_ns"] == pytest.approx(1.0)


# missing or garbled input

@pytest.mark.parametrize("name", [
    "empty", "garbled_case", "short_threshold", "no_sensors", "no_threshold",
    "not_finite", "half_flag", "period_gap", "unknown_state",
])
def test_bad_logs_fail(name):
    with pytest.raises(BenchError):
        tb.parse((CASES / f"{name}.txt").read_text())


def test_a_duplicate_case_fails():
    with pytest.raises(BenchError):
        tb.parse(GOOD + "case n_alone PSLOW 0 1 0 1\n")


def test_a_bracket_upside_down_fails():
    with pytest.raises(BenchError):
        tb.parse(with_thresholds((18, "n", 5.1, 5.0)))


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert tb.main([str(tmp_path / "run.log")]) == 1
    assert "thcompbench" in capsys.readouterr().err


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    (tmp_path / "run.log").write_text(GOOD)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert tb.main([]) == 0
    assert "thcomp_wrong = 0" in capsys.readouterr().out


def test_the_committed_deck_is_the_generated_one():
    from hilowell import thcompdeck
    assert open(thcompdeck.DECK).read() == thcompdeck.deck()


@pytest.mark.parametrize("low, high, ends", [(0, 0.09375, 1), (0.09375, 0.1875, 0), (11.90625, 12, 1), (11.8125, 11.90625, 0)])
def test_a_bracket_at_either_end_of_the_search_is_counted(low, high, ends):
    out = figures(with_thresholds((18, "n", 5.0, 5.1), (6, "n", low, high)))
    assert out["threshold_at_search_end"] == ends
