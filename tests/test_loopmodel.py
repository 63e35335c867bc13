import math
import shutil
from dataclasses import replace
from pathlib import Path

import pytest

from hilowell import loopdoc
from hilowell import loopmodel as lm

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases" / "loop"
VPWS = (0.0, 0.1, 0.2, 0.3, 0.4)
VNWS = (0.8, 1.2, 1.6, 2.0)
WELLS = lm.Wells(13.038, 8.847, 0.847)
SIZING = lm.Sizing(47.4, 33.6, 4.4, 47.4, 19.0)


def corner(delay=100.0, n_scale=18.0, p_scale=18.0, supply=1.2, name="tt", band=5.0):
    replica = {(p, n): delay + 35 * (n - supply) - 35 * p for p in VPWS for n in VNWS}
    sensor_n = {(p, n): n_scale * math.exp(-3 * p) for p in VPWS for n in VNWS}
    sensor_p = {(p, n): p_scale * math.exp(-3 * (supply - n)) for p in VPWS for n in VNWS}
    return lm.Corner(name, supply, lm.Grid(replica, "replica"), lm.Grid(sensor_n, "n", logarithmic=True),
                     lm.Grid(sensor_p, "p", logarithmic=True), 1.0, 0.0, 100.0,
                     {"n": [(6.0, band), (47.0, band)], "p": [(6.0, band), (47.0, band)]})


def flat(delay, **options):
    """A corner whose replica delay does not follow the wells."""
    item = corner(**options)
    item.replica = lm.Grid({key: delay for key in item.replica.points}, "replica")
    return item


def data_of(*corners):
    return lm.Data({item.name: item for item in corners}, WELLS, {lm.NW: 47.4, lm.PW: 33.6})


def copy_doc(tmp_path):
    doc = tmp_path / "doc"
    (doc / "loop_data").mkdir(parents=True)
    for name in ("replica.csv", "sensors.csv", "pfd.csv"):
        shutil.copy(ROOT / "doc" / "loop_data" / name, doc / "loop_data" / name)
    for name in ("thcomp_dead_band.rst", "sizing.rst"):
        shutil.copy(ROOT / "doc" / name, doc / name)
    return doc


# tables

def test_grid_reads_points_and_between():
    grid = corner().replica
    assert grid.at(0.1, 1.2) == pytest.approx(100 - 3.5)
    assert grid.at(0.05, 1.4) == pytest.approx(100 + 7 - 1.75)


def test_grid_outside_fails():
    with pytest.raises(lm.ModelError, match="outside"):
        corner().replica.at(-0.001, 1.2)
    with pytest.raises(lm.ModelError, match="outside"):
        corner().replica.at(0.2, 2.01)


def test_grid_missing_point_fails_unless_bounded():
    points = {(p, n): 10.0 for p in VPWS for n in VNWS}
    points[(0.1, 1.2)] = None
    grid = lm.Grid(points, "sensor", logarithmic=True)
    with pytest.raises(lm.ModelError, match="no value"):
        grid.at(0.05, 1.0)
    assert grid.at(0.1, 1.2, missing=400.0) == pytest.approx(400.0)


def test_grid_not_a_rectangle_fails():
    points = {(p, n): 1.0 for p in VPWS for n in VNWS}
    del points[(0.4, 2.0)]
    with pytest.raises(lm.ModelError, match="rectangle"):
        lm.Grid(points, "replica")


def test_committed_tables_load():
    data = lm.load()
    assert set(lm.CORNERS) <= set(data.corners)
    assert data.wells.couple_pf < data.wells.pw_pf < data.wells.nw_pf


@pytest.mark.parametrize("name", ["replica.csv", "sensors.csv", "pfd.csv"])
def test_missing_table_fails(tmp_path, name):
    doc = copy_doc(tmp_path)
    (doc / "loop_data" / name).unlink()
    with pytest.raises(lm.ModelError, match="No such file"):
        lm.load(doc)


def test_garbled_tables_fail(tmp_path):
    doc = copy_doc(tmp_path)
    for case, target, message in (("replica_short_row.csv", "loop_data/replica.csv", "fields"),
                                  ("replica_columns.csv", "loop_data/replica.csv", "columns"),
                                  ("pfd_word.csv", "loop_data/pfd.csv", "not a number"),
                                  ("dead_band_word.rst", "thcomp_dead_band.rst", "not a dead band"),
                                  ("sizing_sum.rst", "sizing.rst", "do not add up")):
        saved = (doc / target).read_text()
        shutil.copy(CASES / case, doc / target)
        with pytest.raises(lm.ModelError, match=message):
            lm.load(doc)
        (doc / target).write_text(saved)
    lm.load(doc)


def test_dead_band_bounds_count_as_the_search_ends(tmp_path):
    bands = lm.read_dead_band(ROOT / "doc" / "thcomp_dead_band.rst")
    assert dict(bands["sf"]["n"])[47.0] == pytest.approx(7.91)
    assert dict(bands["tt"]["n"])[6.0] == pytest.approx(2.09)


def test_dead_band_columns_are_not_swapped():
    item = corner()
    item.dead_band = {"n": [(6.0, 3.0), (47.0, 3.0)], "p": [(6.0, 7.0), (47.0, 7.0)]}
    # 5% apart: past sensor_n first's 3%, inside sensor_p first's 7%
    item.sensor_n = lm.Grid({key: 20.0 for key in item.replica.points}, "n", logarithmic=True)
    item.sensor_p = lm.Grid({key: 21.0 for key in item.replica.points}, "p", logarithmic=True)
    assert lm.threshold_state(item, 0.1, 1.2) == (lm.PSLOW, pytest.approx(1.0))
    item.sensor_n, item.sensor_p = (lm.Grid({key: 21.0 for key in item.replica.points}, "n", logarithmic=True),
                                    lm.Grid({key: 20.0 for key in item.replica.points}, "p", logarithmic=True))
    assert lm.threshold_state(item, 0.1, 1.2) == (lm.BALANCED, pytest.approx(1.0))


# threshold state

@pytest.mark.parametrize("n_scale, p_scale, expected", [(19.0, 18.0, lm.NSLOW), (18.0, 19.0, lm.PSLOW)])
def test_state_names_the_slower_sensor_in_both_orders(n_scale, p_scale, expected):
    item = corner(n_scale=n_scale, p_scale=p_scale)
    state, pulse = lm.threshold_state(item, 0.0, 1.2)
    assert state == expected
    assert pulse == pytest.approx(1.0)


def test_dead_band_edge():
    assert lm.threshold_state(corner(n_scale=18.0 * 1.049), 0.0, 1.2)[0] == lm.BALANCED
    assert lm.threshold_state(corner(n_scale=18.0 * 1.051), 0.0, 1.2)[0] == lm.NSLOW


def test_slow_edge_past_the_window_gives_a_capped_pulse():
    state, pulse = lm.threshold_state(corner(n_scale=300.0), 0.0, 1.2)
    assert state == lm.NSLOW
    assert pulse == pytest.approx(lm.WINDOW_NS - 18.0)


def test_no_edge_in_the_window_is_undecided():
    assert lm.threshold_state(corner(n_scale=200.0, p_scale=180.0), 0.0, 1.2) == (None, 0.0)


# flags

@pytest.mark.parametrize("vpw, vnw, flag, raised", [
    (0.3701, 1.2, "pw_forward", True), (0.3699, 1.2, "pw_forward", False),
    (0.0499, 1.2, "pw_reverse", True), (0.0501, 1.2, "pw_reverse", False),
    (0.0199, 1.2, "keeper", True), (0.0201, 1.2, "keeper", False),
    (0.2, 0.8399, "nw_forward", True), (0.2, 0.8401, "nw_forward", False),
    (0.2, 1.8801, "nw_reverse", True), (0.2, 1.8799, "nw_reverse", False),
    (0.2, 1.2301, "above_vdd", True), (0.2, 1.2299, "above_vdd", False)])
def test_flags_just_past_each_threshold(vpw, vnw, flag, raised):
    assert lm.flags_of(vpw, vnw, 1.2)[flag] is raised


# rule table

def flags(**raised):
    found = {name: False for name in ("pw_forward", "pw_reverse", "nw_forward", "nw_reverse", "keeper", "above_vdd")}
    found.update(raised)
    return found


@pytest.mark.parametrize("state, slow, fast", [(lm.NSLOW, lm.PW, lm.NW), (lm.PSLOW, lm.NW, lm.PW)])
def test_slow_and_fast_wells_in_both_orders(state, slow, fast):
    _, moves, _ = lm.rule_table(state, "long", flags(), 2.0, 0.0, SIZING)
    assert [move[:2] for move in moves] == [(slow, lm.FORWARD)]
    _, moves, _ = lm.rule_table(state, "short", flags(), 2.0, 0.0, SIZING)
    assert [move[:2] for move in moves] == [(fast, lm.REVERSE)]
    _, moves, pair = lm.rule_table(state, "band", flags(), 2.0, 3.0, SIZING)
    assert pair and sorted(move[:2] for move in moves) == sorted([(slow, lm.FORWARD), (fast, lm.REVERSE)])


def test_slow_well_at_its_clamp_moves_vnw_toward_vdd_only_while_above_it():
    _, moves, _ = lm.rule_table(lm.NSLOW, "long", flags(pw_forward=True, above_vdd=True), 2.0, 0.0, SIZING)
    assert [move[:2] for move in moves] == [(lm.NW, lm.FORWARD)]
    _, moves, _ = lm.rule_table(lm.NSLOW, "long", flags(pw_forward=True), 2.0, 0.0, SIZING)
    assert moves == []
    # the fast P-well is never moved forward
    _, moves, _ = lm.rule_table(lm.PSLOW, "long", flags(nw_forward=True, above_vdd=True), 2.0, 0.0, SIZING)
    assert moves == []


def test_fast_well_at_its_reverse_limit_passes_to_the_slow_well():
    _, moves, _ = lm.rule_table(lm.NSLOW, "short", flags(nw_reverse=True), 2.0, 0.0, SIZING)
    assert [move[:2] for move in moves] == [(lm.PW, lm.REVERSE)]
    _, moves, _ = lm.rule_table(lm.PSLOW, "short", flags(pw_reverse=True), 2.0, 0.0, SIZING)
    assert [move[:2] for move in moves] == [(lm.NW, lm.REVERSE)]


@pytest.mark.parametrize("raised", ["pw_forward", "nw_reverse"])
def test_pair_move_needs_both_halves(raised):
    _, moves, pair = lm.rule_table(lm.NSLOW, "band", flags(**{raised: True}), 0.5, 3.0, SIZING)
    assert moves == [] and not pair


@pytest.mark.parametrize("raised, left", [("pw_forward", lm.NW), ("nw_forward", lm.PW)])
def test_balanced_moves_the_other_well_alone(raised, left):
    _, moves, _ = lm.rule_table(lm.BALANCED, "long", flags(**{raised: True}), 2.0, 0.0, SIZING)
    assert [move[:2] for move in moves] == [(left, lm.FORWARD)]


def test_no_forward_move_before_a_state_is_decided():
    assert lm.rule_table(None, "long", flags(), 2.0, 0.0, SIZING)[1] == []
    _, moves, _ = lm.rule_table(None, "short", flags(), 2.0, 0.0, SIZING)
    assert sorted(move[:2] for move in moves) == [(lm.NW, lm.REVERSE), (lm.PW, lm.REVERSE)]


# one comparison

def test_state_acts_one_period_late():
    item = corner(delay=100.0, n_scale=30.0)
    data = data_of(item)
    state = lm.State(vpw=0.1, vnw=1.2, keeper=False)
    first = lm.comparison(item, data, SIZING, state, 1)
    second = lm.comparison(item, data, SIZING, state, 2)
    assert first.state is None and second.state == lm.NSLOW


def test_pulse_cap_just_past_and_just_inside():
    for width, expected in ((SIZING.cap_ns + 0.01, SIZING.cap_ns), (SIZING.cap_ns - 0.01, SIZING.cap_ns - 0.01)):
        item = flat(100.0 + width)
        state = lm.State(vpw=0.2, vnw=1.5, keeper=False, decided=lm.PSLOW, pending=lm.PSLOW)
        step = lm.comparison(item, data_of(item), SIZING, state, 1)
        expected_v, _ = WELLS.steps(-SIZING.i_nw_ua * expected / 1000, 0.0)
        assert step.delay_dvnw_mv == pytest.approx(1000 * expected_v, rel=1e-9)


def test_step_against_hand_calculation_and_sign():
    item = flat(103.0)
    state = lm.State(vpw=0.2, vnw=1.5, keeper=False, decided=lm.NSLOW, pending=lm.NSLOW)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert step.delay_dvpw_mv == pytest.approx(SIZING.i_pw_ua * 3.0 / WELLS.pw_pf, rel=0.01)
    assert step.delay_dvpw_mv > 0 and 0 < step.delay_dvnw_mv < 0.1 * step.delay_dvpw_mv


def test_keeper_closes_below_its_threshold_only():
    item = flat(97.0)
    for vpw, closes in ((0.0199, True), (0.0201, False)):
        state = lm.State(vpw=vpw, vnw=1.2, keeper=False, decided=lm.BALANCED, pending=lm.BALANCED)
        step = lm.comparison(item, data_of(item), SIZING, state, 1)
        assert step.keeper_closed is closes
        assert (state.vpw == lm.KEEPER_TAP) is closes


def test_keeper_opens_on_a_forward_move():
    item = flat(103.0)
    state = lm.State(vpw=lm.KEEPER_TAP, vnw=1.2, keeper=True, decided=lm.NSLOW, pending=lm.NSLOW)
    lm.comparison(item, data_of(item), SIZING, state, 1)
    assert not state.keeper and state.vpw > lm.KEEPER_TAP


def test_held_keeper_takes_no_kick_from_the_n_well():
    item = flat(97.0)
    state = lm.State(vpw=lm.KEEPER_TAP, vnw=1.2, keeper=True, decided=lm.NSLOW, pending=lm.NSLOW)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert step.delay_dvnw_mv > 0 and state.vpw == lm.KEEPER_TAP


@pytest.mark.parametrize("count, locked", [(15, False), (16, True)])
def test_lock_after_sixteen_in_band(count, locked):
    item = flat(100.0)
    state = lm.State(vpw=0.1, vnw=1.2, keeper=False, decided=lm.BALANCED)
    for index in range(count):
        step = lm.comparison(item, data_of(item), SIZING, state, index)
    assert step.lock is locked


@pytest.mark.parametrize("count, locked", [(3, True), (4, False)])
def test_lock_cleared_after_four_out_of_band(count, locked):
    item = flat(110.0)
    state = lm.State(vpw=0.2, vnw=1.5, keeper=False, decided=lm.BALANCED, lock=True, count_in=20)
    held = replace(SIZING, i_nw_ua=0.0, i_pw_ua=0.0)
    for index in range(count):
        step = lm.comparison(item, data_of(item), held, state, index)
    assert step.lock is locked


def test_long_delay_past_two_high_times_holds_lock_low():
    item = flat(201.0)
    state = lm.State(vpw=0.2, vnw=1.5, keeper=False, decided=lm.BALANCED, lock=True, count_in=20)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert not step.lock and step.delay_state == "long" and step.pulse_ns == SIZING.cap_ns


# timing of the pair move

def pair_state(vpw=0.1, vnw=1.2, used=lm.NSLOW, last_delay="band"):
    return lm.State(vpw=vpw, vnw=vnw, keeper=False, decided=used, pending=used, last_delay=last_delay)


def pair_step(pulse_ns, nw_ua, pw_ua, used=lm.NSLOW):
    """Well changes in V of a pair move under ``used``, by hand."""
    width = min(pulse_ns, SIZING.cap_ns)
    slow_pw = used == lm.NSLOW
    charge_nw = nw_ua * width / 1000 * (1 if slow_pw else -1)
    charge_pw = pw_ua * width / 1000 * (1 if slow_pw else -1)
    return WELLS.steps(charge_nw, charge_pw)


def test_pair_move_uses_the_live_pulse_and_the_state_before():
    item = flat(100.0, n_scale=40.0)
    state = pair_state(used=lm.PSLOW)
    tn, tp = lm.sensors_at(item, 0.1, 1.2)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert step.pair and step.state == lm.PSLOW and state.pending == lm.NSLOW
    assert step.sensor_pulse_ns == pytest.approx(tn - tp)
    dnw, dpw = pair_step(tn - tp, SIZING.pair_nw_ua, SIZING.pair_pw_ua, lm.PSLOW)
    assert step.pair_dvnw_mv == pytest.approx(1000 * dnw) and step.pair_dvpw_mv == pytest.approx(1000 * dpw)
    assert step.pair_dvnw_mv < 0 and step.pair_dvpw_mv < 0


def test_pair_move_then_delay_move_in_one_comparison():
    # 100.9 ns at the launch is in band; the pair move's larger N-well half makes it long
    item = corner(delay=104.4, n_scale=40.0)
    state = pair_state()
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert item.replica.at(0.1, 1.2) == pytest.approx(100.9)
    dnw, dpw = pair_step(SIZING.cap_ns, SIZING.pair_nw_ua, SIZING.pair_pw_ua)
    assert step.pair and step.pair_dvnw_mv == pytest.approx(1000 * dnw)
    assert step.delay_ns == pytest.approx(item.replica.at(0.1 + dpw, 1.2 + dnw))
    assert step.delay_state == "long" and state.last_delay == "long"
    assert step.moves == [(lm.PW, lm.FORWARD, pytest.approx(step.pulse_ns), SIZING.i_pw_ua)]
    assert state.vpw == pytest.approx(0.1 + dpw + step.delay_dvpw_mv / 1000)
    assert state.vnw == pytest.approx(1.2 + dnw + step.delay_dvnw_mv / 1000)


def test_delay_move_reads_the_flags_after_the_pair_move():
    # the pair move's P-well half lifts VPW past the 0.37 V clamp, which then blocks the delay move
    item = flat(103.0, n_scale=65.0)
    state = pair_state(vpw=0.365)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert step.pair and "pw_forward" not in step.flags and "pw_forward" in step.delay_flags
    assert step.delay_state == "long" and step.moves == []


@pytest.mark.parametrize("last_delay", ["long", "short", None])
def test_no_pair_move_after_a_comparison_out_of_band(last_delay):
    item = flat(100.0, n_scale=40.0)
    state = pair_state(last_delay=last_delay)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert not step.pair and step.pair_moves == [] and step.sensor_pulse_ns > 1
    assert (state.vpw, state.vnw) == (0.1, 1.2) and state.last_delay == "band"
    assert lm.comparison(item, data_of(item), SIZING, state, 2).pair


def test_no_pair_move_after_the_tap_low():
    state = pair_state()
    low = flat(201.0, n_scale=40.0)
    step = lm.comparison(low, data_of(low), replace(SIZING, i_nw_ua=0.0, i_pw_ua=0.0), state, 1)
    assert step.delay_state == "long" and step.pulse_ns == SIZING.cap_ns and state.last_delay == "long"
    item = flat(100.0, n_scale=40.0)
    assert not lm.comparison(item, data_of(item), SIZING, state, 2).pair


def test_balanced_read_drives_a_pair_move_under_the_state_before():
    # 3% apart at the launch: BALANCED is read, and its small pulse is the pair move's
    item = flat(100.0, n_scale=18.54 / math.exp(-0.3))
    state = pair_state()
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert state.pending == lm.BALANCED and step.state == lm.NSLOW
    assert step.sensor_pulse_ns == pytest.approx(0.54)
    dnw, dpw = pair_step(0.54, SIZING.pair_nw_ua, SIZING.pair_pw_ua)
    assert step.pair and step.pair_dvpw_mv == pytest.approx(1000 * dpw) and step.pair_dvnw_mv == pytest.approx(1000 * dnw)
    assert not lm.comparison(item, data_of(item), SIZING, state, 2).pair


def test_no_pair_move_without_an_edge_in_the_window():
    item = flat(100.0, n_scale=200.0 / math.exp(-0.3), p_scale=180.0)
    state = pair_state()
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert step.sensor_pulse_ns == 0.0 and not step.pair and state.pending is None and state.decided == lm.NSLOW


@pytest.mark.parametrize("n_scale, p_scale, closes", [(18.0, 19.5, True), (200.0, 180.0, False)])
def test_pair_move_closes_the_keeper_only_with_a_pulse(n_scale, p_scale, closes):
    item = flat(100.0, n_scale=n_scale, p_scale=p_scale)
    state = pair_state(vpw=0.019, used=lm.PSLOW)
    step = lm.comparison(item, data_of(item), SIZING, state, 1)
    assert (step.sensor_pulse_ns > 0) is closes
    assert not step.pair and step.keeper_closed is closes and state.keeper is closes


@pytest.mark.parametrize("first, second", [(1.0, 3.0), (3.0, 1.0)])
def test_pair_end_is_the_latest_in_both_orders(first, second):
    data = data_of(*(corner(name=name) for name in lm.CORNERS))
    runs = {name: ([], None, None) for name in lm.CORNERS}
    steps = [lm.Step(index, 0.1, 1.2, 100.0, 0.0, "band", lm.NSLOW, pulse, 0.0, (), pair=True)
             for index, pulse in enumerate((first, second, 9.0), 1)]
    steps[2].pair = False
    runs["fs"] = (steps, None, None)
    fast = min(lm.sensors_at(data.corners["fs"], 0.1, 1.2))
    assert loopdoc.pair_end_ns(data, SIZING, runs) == pytest.approx(fast + 3.0)


@pytest.mark.parametrize("used, counted", [(lm.NSLOW, 0), (lm.PSLOW, 1)])
def test_pair_moves_against_the_live_difference_are_counted(used, counted):
    item = corner(n_scale=40.0)
    step = lm.Step(1, 0.1, 1.2, 100.0, 0.0, "band", used, 1.0, 0.0, (), pair=True)
    found = lm.figures(item, data_of(item), SIZING, [step], lm.State(vpw=0.1, vnw=1.2))
    assert found["pairs"] == 1 and found["pairs_against"] == counted


# figures and sizing

@pytest.mark.parametrize("first, second", [(3.0, 5.0), (5.0, 3.0)])
def test_largest_step_in_both_orders(first, second):
    item = corner()
    steps = [lm.Step(1, 0.1, 1.2, 100.0, 0.0, "band", None, 0.0, 0.0, ()),
             lm.Step(2, 0.1, 1.2, 100.0, 0.0, "band", None, 0.0, 0.0, ())]
    steps[0].delay_dvpw_mv, steps[1].delay_dvpw_mv = first, second
    steps[0].delay_dvnw_mv, steps[1].delay_dvnw_mv = -second, -first
    found = lm.figures(item, data_of(item), SIZING, steps, lm.State(vpw=0.1, vnw=1.2))
    assert found["step_pw_mv"] == 5.0 and found["step_nw_mv"] == 5.0


@pytest.mark.parametrize("pair, delay", [(3.0, 5.0), (5.0, 3.0)])
def test_largest_step_is_one_pulse_of_either_move(pair, delay):
    item = corner()
    step = lm.Step(1, 0.1, 1.2, 100.0, 0.0, "band", None, 0.0, 0.0, ())
    step.pair_dvpw_mv, step.delay_dvpw_mv = pair, delay
    step.pair_dvnw_mv, step.delay_dvnw_mv = -delay, -pair
    found = lm.figures(item, data_of(item), SIZING, [step], lm.State(vpw=0.1, vnw=1.2))
    assert found["step_pw_mv"] == 5.0 and found["step_nw_mv"] == 5.0


@pytest.mark.parametrize("nw, pw", [(47.4, 33.6), (33.6, 47.4)])
def test_cap_is_set_by_the_larger_step_in_both_orders(nw, pw):
    data = data_of(corner())
    cap = lm.cap_for_step(data, {lm.NW: nw, lm.PW: pw})
    sizing = lm.Sizing(nw, pw, cap, 0.0, 0.0)
    assert lm.largest_step_mv(data, sizing) <= lm.STEP_LIMIT_MV
    assert lm.largest_step_mv(data, replace(sizing, cap_ns=cap + 0.05)) > lm.STEP_LIMIT_MV


def test_committed_sizing_is_the_models_choice():
    assert loopdoc.read_sizing() == loopdoc.choose(lm.load())


def test_garbled_sizing_fails(tmp_path):
    path = tmp_path / "loop_sizing.toml"
    path.write_text("[pump]\nnw_ua = 47.4\n")
    with pytest.raises(lm.ModelError, match="no"):
        loopdoc.read_sizing(path)


def test_run_ends_sixteen_after_lock():
    item = flat(100.0)
    steps, _ = lm.simulate(item, data_of(item), SIZING)
    assert steps[15].lock and not steps[14].lock
    assert len(steps) == 16 + lm.RUN_AFTER


@pytest.mark.parametrize("name, count", [("fs", lm.RUN_MAX), ("ss", lm.RUN_MAX_UNLOCKED),
                                         ("ff_vdd_1.14", lm.RUN_MAX_UNLOCKED)])
def test_run_without_lock_ends_at_its_count(name, count):
    item = flat(120.0, name=name)
    steps, _ = lm.simulate(item, data_of(item), SIZING)
    assert len(steps) == count


def test_supply_runs_carry_their_own_tables():
    data = lm.load()
    sag = data.corners["fs_vdd_1.14"]
    assert sag.supply == 1.14 and data.corners["fs"].supply == 1.2
    assert sag.replica.at(0.3, 1.6) > data.corners["fs"].replica.at(0.3, 1.6) + 5


def test_cpu_law_by_hand():
    stretch = 0.68 * (0.254 * 800 + 16)
    per_us = 0.58 * (0.127 * 800 - 6.5)
    assert loopdoc.cpu_minutes(64, 800) == pytest.approx((stretch + per_us * 64 * 0.2) / 60)


def test_bench_point_must_match_the_wells(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("supply 1.2\npoint 0.3168 1.6011 99.605\n")
    assert loopdoc.bench_point(log, (0.3168, 1.6011)) == 99.605
    with pytest.raises(lm.ModelError, match="not"):
        loopdoc.bench_point(log, (0.3, 1.6011))
    with pytest.raises(lm.ModelError, match="No such file"):
        loopdoc.bench_point(tmp_path / "none.log", (0.3168, 1.6011))
    log.write_text("supply 1.2\n")
    with pytest.raises(lm.ModelError):
        loopdoc.bench_point(log, (0.3168, 1.6011))


# the model's predictions on the committed tables

@pytest.fixture(scope="module")
def committed():
    data = lm.load()
    sizing = loopdoc.read_sizing()
    return data, sizing, loopdoc.end_states(data, sizing)


@pytest.mark.parametrize("name", ["tt", "sf", "fs"])
def test_rows_one_and_two_predicted_met(committed, name):
    figures = committed[2][name][2]
    assert figures["lock_end"] and figures["lock_flag_ok"]
    assert figures["lock_error_pct"] <= lm.LOCK_ERROR_PCT
    assert figures["settle_us"] <= lm.SETTLE_US


def test_row_three_predicted_met_at_fs(committed):
    assert committed[2]["fs"][2]["sensor_gap_pct"] <= lm.GAP_PCT


@pytest.mark.parametrize("name", lm.CORNERS)
def test_wells_inside_their_limits_and_steps_small(committed, name):
    figures = committed[2][name][2]
    assert lm.VPW_MIN <= figures["vpw_min_v"] and figures["vpw_max_v"] <= lm.VPW_MAX
    assert lm.VNW_MIN <= figures["vnw_min_v"] and figures["vnw_max_v"] <= lm.VNW_MAX
    assert max(figures["step_pw_mv"], figures["step_nw_mv"]) <= lm.STEP_LIMIT_MV


def test_fast_wells_not_moved_forward(committed):
    assert committed[2]["sf"][2]["vpw_forward_mv"] <= 10
    assert committed[2]["fs"][2]["vnw_forward_mv"] <= 10


def test_balance_gain_within_its_limit(committed):
    data, sizing, runs = committed
    assert loopdoc.binding_gain(loopdoc.gains(data, sizing, runs)) <= lm.GAIN_LIMIT


@pytest.mark.parametrize("first, second", [(0.3, 0.45), (0.45, 0.3)])
def test_binding_gain_is_the_largest_free_one(first, second):
    table = {"a": {"end": [first, 0.9, 0.1], "free": [True, False, True], "pairs": None},
             "b": {"end": [0.1, 0.1, 0.1], "free": [True, True, True], "pairs": [second, 0.2, 0.1]}}
    assert loopdoc.binding_gain(table) == max(first, second)


@pytest.mark.parametrize("order", [(0.0, 0.1), (0.1, 0.0)])
def test_gap_and_ripple_take_the_worst_of_the_last_ten(order):
    item = corner(n_scale=18.0, p_scale=18.0)
    steps = [lm.Step(index, vpw, 1.2, 100.0, 0.0, "band", None, 0.0, 0.0, ()) for index, vpw in enumerate(order, 1)]
    state = lm.State(vpw=order[-1], vnw=1.2)
    found = lm.figures(item, data_of(item), SIZING, steps, state)
    assert found["sensor_gap_pct"] == pytest.approx(abs(lm.gap_pct(item, 0.1, 1.2)))
    assert found["ripple_vpw_mv"] == pytest.approx(100.0)


def test_held_state_without_a_pulse_makes_no_pair_move():
    wanted, moves, pair = lm.rule_table(lm.NSLOW, "band", flags(), 0.5, 0.0, SIZING)
    assert moves == [] and not pair and len(wanted) == 2


@pytest.mark.parametrize("delay, settled", [(109.9, True), (110.1, False)])
def test_settling_band_just_inside_and_past(delay, settled):
    item = flat(delay)
    held = replace(SIZING, i_nw_ua=0.0, i_pw_ua=0.0)
    steps, state = lm.simulate(item, data_of(item), held, count=5, end_after=None)
    assert (lm.figures(item, data_of(item), held, steps, state)["settle_us"] is not None) is settled


@pytest.mark.parametrize("model, bench", [(99.700, 99.651), (99.651, 99.700)])
def test_bench_agreement_just_inside(model, bench):
    loopdoc.agree(model, bench)


@pytest.mark.parametrize("model, bench", [(99.700, 99.649), (99.649, 99.700)])
def test_bench_agreement_just_past_fails(model, bench):
    with pytest.raises(lm.ModelError, match="check point"):
        loopdoc.agree(model, bench)
