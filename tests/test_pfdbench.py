import dataclasses
import math
from pathlib import Path

import pytest

from hilowell import pfdbench as pb
from hilowell.pfdbench import BenchError

CASES = Path(__file__).parent / "cases" / "pfd"
PERIOD = 100.0
FIRST_EDGE = 50.0
HIGH = 99.7           # P high time
LAUNCH_DELAY = 0.7    # P rises this long after its CLK edge
LONG_DELAY = 0.4      # LONG after the fall of P
SHORT_DELAY = 1.5     # SHORT after the rise of R
RESET_DELAY = 0.3     # both outputs fall this long after the later rise
PLAN = ([270, 270, 311, 311, 265, 240, 215, 185, 160, 130, 100]
        + [HIGH + error for error in (0, 0.25, -0.25, 0.5, -0.5, 1, -1, 3, -3, 8, -8)]
        + [100, 103, 103, 103])
BEFORE = 23           # launches after power-up, the last cut by the reset
SWEEP = range(11, 22)


def release_after(rise, edges=20):
    """RN rises 2 ns after the given count of CLK edges that follow RESET_N."""
    first = math.floor((rise - FIRST_EDGE) / PERIOD) + 1
    return FIRST_EDGE + (first + edges - 1) * PERIOD + 2


def model(plan=PLAN, stale=(), short_late=None, flag_broken=False, stretch=(20, 20), pulse_shift=None,
          reset_delay=None, offset=0.0):
    """Edges of a PFD that works as designed, and the deck's other lines.

    stale: comparisons whose SHORT was set 30 ns before their launch, by no
    edge of their own. short_late: extra ns of SHORT delay by comparison.
    flag_broken: FLAG stays low although the PFD is held. stretch: CLK edges
    of each release. pulse_shift: ns that LONG rises earlier, by comparison.
    reset_delay: the reset delay by comparison. offset: ns added to every edge.
    """
    short_late = short_late or {}
    pulse_shift = pulse_shift or {}
    reset_delay = reset_delay or {}
    edges = {signal: [] for signal in pb.SIGNALS}
    reset_fall = FIRST_EDGE + 20 * PERIOD + (BEFORE - 1) * 2 * PERIOD + 20
    reset_rise = reset_fall + 50
    releases = [release_after(10.05, stretch[0]), release_after(reset_rise, stretch[1])]
    edges["rn"] += [(releases[0], True), (reset_fall + 0.5, False), (releases[1], True)]

    launches = []
    for release, count in ((releases[0], BEFORE), (releases[1], len(plan) - BEFORE)):
        first = FIRST_EDGE + math.ceil((release - FIRST_EDGE) / PERIOD) * PERIOD + LAUNCH_DELAY
        launches += [first + 2 * PERIOD * index for index in range(count)]

    flag = False
    for index, (launch, delay) in enumerate(zip(launches, plan)):
        if index == BEFORE:
            flag = False
        cut = index == BEFORE - 1
        fall = reset_fall + 1.5 if cut else launch + HIGH
        edges["p"] += [(launch, True), (fall, False)]
        edges["tap"] += [(launch + delay / 2, True), (fall + delay / 2, False)]
        edges["r"] += [(launch + delay, True), (fall + delay, False)]
        if cut:
            continue
        held = flag
        sample = delay > 2 * HIGH
        if sample != flag and not flag_broken:
            edges["flag"].append((fall + 0.2, sample))
        flag = sample
        if held or sample:
            if sample and not held:
                edges["long"] += [(fall + 0.15, True), (fall + 0.75, False)]
            continue
        long_rise = fall + LONG_DELAY - pulse_shift.get(index, 0)
        short_rise = launch - 30 if index in stale else launch + delay + SHORT_DELAY + short_late.get(index, 0)
        reset = max(long_rise, short_rise) + reset_delay.get(index, RESET_DELAY)
        edges["long"] += [(long_rise, True), (reset, False)]
        edges["short"] += [(short_rise, True), (reset, False)]

    starts = [FIRST_EDGE + 20 * PERIOD + 2 * PERIOD * index for index in (0, 2, 4, 11, 22)]
    second = FIRST_EDGE + math.ceil((releases[1] - FIRST_EDGE) / PERIOD) * PERIOD
    lines = ["supply 1.2", "step 0.2", f"clock {PERIOD:g} {FIRST_EDGE:g}", "reset 0 10.05",
             f"reset {reset_fall + 0.05:.2f} {reset_rise + 0.05:.2f}"]
    lines += [f"case {name} {start:g}" for name, start in zip(pb.CASES, starts + [second])]
    stop = second + 4 * PERIOD + 190
    lines += [f"stop {stop:g}", "timing begin calibration", "calibration 1.3 67.5",
              "elapsed time since last call (seconds) = 18.9", "timing end calibration 3134.4",
              "timing begin run", "elapsed time since last call (seconds) = 0.05",
              "doAnalyses: Too many iterations without convergence", "pause 99.7 0.999",
              "elapsed time since last call (seconds) = 59.8", f"timing end run {stop:g}"]
    for signal in pb.SIGNALS:
        found = sorted(edge for edge in edges[signal] if edge[0] < stop)
        rises = sum(1 for _, rising in found if rising)
        lines.append(f"edges {signal} {rises} {len(found) - rises}")
        for way in (True, False):
            for time, rising in found:
                if rising == way:
                    time += offset
                    whole = math.floor(time)
                    lines.append(f"edge {signal} {'rise' if way else 'fall'} {whole} {time - whole:.6f}")
    lines += ["crossing = 2.0e-06", "complete"]
    return "\n".join(lines) + "\n"


def run(text=None, **options):
    values, found = pb.figures(pb.parse(text if text is not None else model(**options)))
    return values, found


# the design's own behaviour

def test_a_working_pfd_pairs_every_period():
    values, found = run()
    assert values["wrong_pairing"] == 0
    assert values["flag_wrong"] == 0
    assert values["arming_wrong"] == 0
    assert values["long_270_ok"] == 1
    assert values["long_311_flag"] == 1
    assert values["ramp_wrong_pairing"] == 0
    assert values["ramp_idle"] == 1
    assert values["rearm_wrong_pairing"] == 0
    assert values["stretch_edges_min"] == values["stretch_edges_max"] == 20
    assert values["launches_in_reset"] == 0
    assert values["cut_launches"] == 1
    assert values["comparisons"] == 25
    assert [item.reading for item in found[:8]] == ["flag"] * 7 + ["idle"]


def test_one_pulse_matches_a_hand_calculation():
    _, found = run()
    item = found[11 + 7]                      # the sweep's +3 ns point
    launch = FIRST_EDGE + 20 * PERIOD + 2 * PERIOD * 18 + LAUNCH_DELAY
    assert item.launch == pytest.approx(launch, abs=1e-5)
    # the replica edge at launch + 102.7, P falling at launch + 99.7
    assert item.delay == pytest.approx(102.7, abs=1e-5)
    assert item.error == pytest.approx(3.0, abs=1e-5)
    # LONG from fall + 0.4 to edge + 1.5 + 0.3, SHORT from edge + 1.5 for 0.3
    assert item.widths[0] == pytest.approx(3.0 - 0.4 + 1.5 + 0.3, abs=1e-5)
    assert item.widths[1] == pytest.approx(0.3, abs=1e-5)
    assert item.pulse == pytest.approx(3.0 + 1.5 - 0.4, abs=1e-5)
    assert item.reading == "long" and item.paired


def test_sweep_fit_matches_a_hand_calculation():
    values, _ = run()
    # every pulse is the error plus SHORT's delay less LONG's, so gain 1 and offset 1.1 ns
    assert values["pulse_gain"] == pytest.approx(1.0, abs=1e-6)
    assert values["pulse_offset_ns"] == pytest.approx(SHORT_DELAY - LONG_DELAY, abs=1e-5)
    assert values["pulse_error_max_ns"] == pytest.approx(1.1, abs=1e-5)
    assert values["pulse_residual_ns"] == pytest.approx(0.0, abs=1e-5)
    # -0.25, -0.5 and -1 read long with that offset, but each still follows the fit
    assert values["wrong_sign_max_ns"] == pytest.approx(1.0, abs=1e-5)
    assert values["dead_zone_ns"] == 0
    assert values["p_high_ns"] == pytest.approx(HIGH, abs=1e-5)
    assert values["sweep_points"] == 11


def test_run_time_per_simulated_us():
    values, _ = run()
    assert values["run_s"] == pytest.approx(59.8)
    assert values["run_us"] == pytest.approx(values["run_s"] / values["run_s_per_us"])
    assert values["calibration_s"] == pytest.approx(18.9)


# faults that the figures must show

def test_a_stale_edge_is_a_wrong_pairing():
    values, found = run(stale={12})
    assert values["wrong_pairing"] == 1
    assert not found[12].paired
    assert found[12].reading == "short"


def test_a_stale_edge_on_the_ramp_and_after_the_reset():
    values, _ = run(stale={8, BEFORE})
    assert values["ramp_wrong_pairing"] == 1
    assert values["rearm_wrong_pairing"] == 1
    assert values["arming_wrong"] == 1
    assert values["wrong_pairing"] == 2


def test_a_missing_flag_fails_the_long_cases():
    values, found = run(flag_broken=True)
    assert values["long_311_flag"] == 0
    assert values["long_270_ok"] == 0
    assert values["flag_wrong"] == 7
    assert values["arming_wrong"] == 1
    assert found[2].reading == "missing"


@pytest.mark.parametrize("edges", [19, 21])
def test_a_stretch_of_another_length_is_seen_in_either_order(edges):
    text = model(stretch=(20, edges))
    lines = text.splitlines()
    first, second = (index for index, line in enumerate(lines) if line.startswith("reset "))
    lines[first], lines[second] = lines[second], lines[first]
    for version in (text, "\n".join(lines)):
        values, _ = run(version)
        assert values["stretch_edges_min"] == min(20, edges)
        assert values["stretch_edges_max"] == max(20, edges)


def test_a_short_stretch_at_power_up_misses_the_plan():
    with pytest.raises(BenchError, match="before the first case"):
        run(stretch=(19, 20))


# limits of the figures

def test_short_just_past_its_window_is_not_paired():
    values, found = run(short_late={13: pb.OUTPUT_NS - SHORT_DELAY - 0.01})
    assert found[13].paired and values["wrong_pairing"] == 0
    values, found = run(short_late={13: pb.OUTPUT_NS - SHORT_DELAY + 0.01})
    assert not found[13].paired and values["wrong_pairing"] == 1


def test_tap_guard_around_two_high_times():
    # 2 x 99.7 + 10 = 209.4: just above expects the flag, just below is not judged
    plan = list(PLAN)
    plan[6] = 209.5
    values, found = run(plan=plan)
    assert found[6].flag_expected() is True and values["flag_wrong"] == 0
    plan[6] = 209.3
    values, found = run(plan=plan)
    assert found[6].flag_expected() is None
    # the model flags above 199.4, so a delay of 189.3 without the flag is right, 189.5 is not judged
    plan[6] = 189.3
    assert run(plan=plan)[1][6].flag_expected() is False


@pytest.mark.parametrize("delay, good", [(299.9, False), (300.1, True), (329.9, True), (330.1, False)])
def test_the_311_case_must_be_above_three_periods(delay, good):
    plan = list(PLAN)
    plan[2] = plan[3] = delay
    if good:
        assert run(plan=plan)[0]["long_311_flag"] == 1
    else:
        with pytest.raises(BenchError, match="long_311"):
            run(plan=plan)


@pytest.mark.parametrize("delay, good", [(254.9, False), (255.1, True), (294.9, True), (295.1, False)])
def test_the_270_case_band(delay, good):
    plan = list(PLAN)
    plan[1] = delay
    if good:
        assert run(plan=plan)[0]["long_270_ok"] == 1
    else:
        with pytest.raises(BenchError, match="long_270"):
            run(plan=plan)


def test_a_sweep_without_small_errors_of_both_signs_fails():
    # the 0, +0.25 and +0.5 points moved out, the +0.25 one just past the near limit
    plan = list(PLAN)
    plan[11], plan[14] = HIGH + 0.6, HIGH + 0.7
    plan[12] = HIGH + pb.SWEEP_NEAR_NS + 0.01
    with pytest.raises(BenchError, match="just above"):
        run(plan=plan)
    plan[12] = HIGH + pb.SWEEP_NEAR_NS - 0.01
    assert run(plan=plan)[0]["sweep_points"] == 11


@pytest.mark.parametrize("order", [(12, 14), (14, 12)])
def test_pulse_error_max_is_the_greatest_in_either_order(order):
    first, second = order
    values, _ = run(pulse_shift={first: 0.1, second: 0.3})
    assert values["pulse_error_max_ns"] == pytest.approx(1.1 + 0.3, abs=1e-5)


@pytest.mark.parametrize("order", [(-0.25, -0.5), (-0.5, -0.25)])
def test_wrong_sign_max_is_the_greatest_in_either_order(order):
    # without the offset every pulse equals its error, but two points read 0.1 ns long
    plan = list(PLAN)
    shift = {index: -1.1 for index in SWEEP}
    for index, error in zip((13, 15), order):
        plan[index] = HIGH + error
        shift[index] = -1.0 - error
    values, _ = run(plan=plan, pulse_shift=shift)
    assert values["wrong_sign_max_ns"] == pytest.approx(0.5, abs=1e-5)


def test_an_error_under_the_sign_floor_is_not_judged():
    plan = list(PLAN)
    plan[11] = HIGH + pb.SIGN_FLOOR_NS - 0.01
    shift = {index: -1.1 for index in SWEEP}
    values, _ = run(plan=plan, pulse_shift={**shift, 11: -1.1 - 0.2})
    assert values["wrong_sign_max_ns"] == 0
    plan[11] = HIGH + pb.SIGN_FLOOR_NS + 0.01
    values, _ = run(plan=plan, pulse_shift={**shift, 11: -1.1 - 0.2})
    assert values["wrong_sign_max_ns"] == pytest.approx(pb.SIGN_FLOOR_NS + 0.01, abs=1e-5)


def test_a_flat_pulse_near_the_pfd_zero_is_a_dead_zone():
    # the PFD's zero lies at -1.1 ns; the -0.5 point, 0.6 ns from it, gives 0.05 ns instead of 0.6
    values, _ = run(pulse_shift={15: -0.55})
    assert 0.45 < values["dead_zone_ns"] < 0.65
    assert values["pulse_residual_ns"] > 0.4
    values, _ = run(pulse_shift={15: -0.25})
    assert values["dead_zone_ns"] == 0


@pytest.mark.parametrize("order", [(8, 9), (9, 8)])
def test_reset_pulse_min_is_the_least_in_either_order(order):
    first, second = order
    values, _ = run(reset_delay={first: 0.25, second: 0.2})
    assert values["reset_pulse_min_ns"] == pytest.approx(0.2, abs=1e-5)


def test_the_step_is_read_and_a_missing_or_null_one_fails():
    assert run()[0]["max_step_ns"] == pytest.approx(0.2)
    assert run(model().replace("step 0.2", "step 0.001"))[0]["max_step_ns"] == pytest.approx(0.001)
    with pytest.raises(BenchError, match="maximum step of 0"):
        pb.parse(model().replace("step 0.2", "step 0"))
    with pytest.raises(BenchError, match="no step line"):
        pb.parse(model().replace("step 0.2\n", ""))
    with pytest.raises(BenchError, match="not a number"):
        pb.parse(model().replace("step 0.2", "step 0.2n"))


# two runs of the bench at different steps

def changes(first, second):
    return pb.step_changes(run(model(**first))[1], run(model(**second))[1])


def test_a_wider_reset_changes_both_widths_and_not_their_difference():
    values = changes({}, {"reset_delay": {12: RESET_DELAY + 0.2}})
    assert values["width_change_max_ns"] == pytest.approx(0.2, abs=1e-5)
    assert values["pulse_change_max_ns"] == pytest.approx(0.0, abs=1e-5)
    assert values["reading_changes"] == 0
    # every comparison below two P high times has both pulses, the others none
    assert values["compared"] == 17


def test_an_earlier_long_changes_its_width_and_the_difference():
    values = changes({}, {"pulse_shift": {14: 0.15}})
    assert values["width_change_max_ns"] == pytest.approx(0.15, abs=1e-5)
    assert values["pulse_change_max_ns"] == pytest.approx(0.15, abs=1e-5)
    assert values["pulse_less_error_change_max_ns"] == pytest.approx(0.15, abs=1e-5)


def test_a_moved_delay_is_taken_out_of_the_difference():
    # the replica edge 0.3 ns later moves SHORT and the error alike
    plan = list(PLAN)
    plan[14] += 0.3
    values = changes({}, {"plan": plan})
    assert values["pulse_change_max_ns"] == pytest.approx(0.3, abs=1e-5)
    assert values["pulse_less_error_change_max_ns"] == pytest.approx(0.0, abs=1e-5)


@pytest.mark.parametrize("order", [(12, 14), (14, 12)])
def test_step_changes_take_the_greatest_in_either_order(order):
    first, second = order
    values = changes({}, {"pulse_shift": {first: 0.1, second: 0.3},
                          "reset_delay": {first: RESET_DELAY + 0.5, second: RESET_DELAY + 0.2}})
    assert values["pulse_change_max_ns"] == pytest.approx(0.3, abs=1e-5)
    assert values["pulse_less_error_change_max_ns"] == pytest.approx(0.3, abs=1e-5)
    # LONG of the first is 0.1 + 0.5 wider
    assert values["width_change_max_ns"] == pytest.approx(0.6, abs=1e-5)


def test_step_changes_do_not_depend_on_which_run_comes_first():
    one, other = {}, {"pulse_shift": {12: 0.2}, "reset_delay": {9: RESET_DELAY + 0.4}}
    assert changes(one, other) == changes(other, one)


def test_a_changed_pairing_is_counted():
    values = changes({}, {"stale": {12}})
    assert values["reading_changes"] == 1
    assert values["compared"] == 17


def test_launches_just_past_the_match_window_fail():
    values = changes({}, {"offset": pb.MATCH_NS - 0.01})
    assert values["width_change_max_ns"] == pytest.approx(0.0, abs=1e-5)
    with pytest.raises(BenchError, match="no match"):
        changes({}, {"offset": pb.MATCH_NS + 0.01})


def test_runs_with_other_comparisons_fail():
    _, found = run()
    with pytest.raises(BenchError, match="25 and 24 comparisons"):
        pb.step_changes(found, found[:-1])
    moved = list(found)
    moved[20] = dataclasses.replace(found[20], case="ramp")
    with pytest.raises(BenchError, match="no match"):
        pb.step_changes(found, moved)
    with pytest.raises(BenchError, match="no comparison has both pulses"):
        pb.step_changes(found[:7], found[:7])


def test_compare_fails_on_a_missing_or_garbled_log(tmp_path, capsys):
    fine, coarse = tmp_path / "fine.log", tmp_path / "coarse.log"
    fine.write_text(model())
    coarse.write_text(model(pulse_shift={14: 0.15}).replace("step 0.2", "step 0.5"))
    assert pb.main(["--compare", str(fine), str(coarse)]) == 0
    out = capsys.readouterr().out
    assert "second_step_ns = 0.5" in out
    assert "pulse_change_max_ns = 0.15" in out
    assert pb.main(["--compare", str(fine)]) == 1
    assert pb.main(["--compare", str(fine), str(tmp_path / "absent.log")]) == 1
    assert pb.main(["--compare", str(fine), str(CASES / "garbled_edge.txt")]) == 1


# bad input

@pytest.mark.parametrize("name", ["empty", "garbled_edge", "short_edge", "bad_fraction", "unknown_signal",
                                  "not_finite", "timing_without_begin"])
def test_bad_bench_output_fails(name):
    with pytest.raises(BenchError):
        pb.parse((CASES / f"{name}.txt").read_text())


def test_an_unfinished_run_fails():
    text = model()
    with pytest.raises(BenchError, match="did not reach its end"):
        pb.parse(text[:text.index("edges tap")])


def test_an_edge_count_that_disagrees_fails():
    text = model().replace("edges flag 1 1", "edges flag 2 1")
    with pytest.raises(BenchError, match="flag has 1 rises"):
        pb.parse(text)


def test_edges_that_do_not_alternate_fail():
    lines = model().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("edge long fall"))
    lines[index] = lines[index].replace("edge long fall", "edge long rise")
    text = "\n".join(lines).replace(*_swap_count(lines, "long"))
    with pytest.raises(BenchError, match="alternate"):
        pb.parse(text)


def _swap_count(lines, signal):
    count = next(line for line in lines if line.startswith(f"edges {signal} "))
    _, _, rises, falls = count.split()
    return count, f"edges {signal} {int(rises) + 1} {int(falls) - 1}"


def test_a_missing_case_fails():
    text = "\n".join(line for line in model().splitlines() if not line.startswith("case sweep"))
    with pytest.raises(BenchError, match="cases"):
        pb.parse(text)


def test_a_missing_replica_edge_fails():
    # the sweep's first launch loses its replica rise, and the launch before its fall
    launch = FIRST_EDGE + 20 * PERIOD + 2 * PERIOD * 11 + LAUNCH_DELAY
    gone = {f"edge r rise {math.floor(launch + HIGH)}", f"edge r fall {math.floor(launch - 2 * PERIOD + 2 * HIGH)}"}
    lines = [line for line in model().splitlines() if " ".join(line.split()[:4]) not in gone]
    count = next(line for line in lines if line.startswith("edges r "))
    _, _, rises, falls = count.split()
    text = "\n".join(lines).replace(count, f"edges r {int(rises) - 1} {int(falls) - 1}")
    with pytest.raises(BenchError, match="sweep: the launch at"):
        run(text)


def test_main_fails_on_a_missing_file_and_a_garbled_one(tmp_path, capsys):
    assert pb.main([str(tmp_path / "absent.log")]) == 1
    assert pb.main([str(CASES / "garbled_edge.txt")]) == 1
    good = tmp_path / "run.log"
    good.write_text(model())
    assert pb.main([str(good)]) == 0
    out = capsys.readouterr().out
    assert "wrong_pairing = 0" in out
    assert "long_311_flag = 1" in out
    assert "    18 sweep" in out


def test_a_fraction_printed_as_one_is_read_and_one_past_it_fails():
    head = "supply 1.2\nclock 100 50\n"
    with pytest.raises(BenchError, match="did not reach its end"):
        pb.parse(head + "edge p rise 2050 1\n")
    with pytest.raises(BenchError, match="not a time split"):
        pb.parse(head + "edge p rise 2050 1.000001\n")
    lines = model().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("edge p rise"))
    whole = int(lines[index].split()[3])
    part = float(lines[index].split()[4])
    lines[index] = f"edge p rise {whole - 1} 1"
    shifted = pb.parse("\n".join(lines))
    assert shifted.edges["p"][0][0] == pytest.approx(whole, abs=1e-9)
    assert 0 < part < 1
