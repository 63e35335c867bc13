import math
from pathlib import Path

import pytest

from hilowell import sensorbench as sb
from hilowell.sensorbench import BenchError

CASES = Path(__file__).parent / "cases" / "sensors"
VPWS = [0.05 * i for i in range(9)]
VNWS = [0.80 + 0.05 * i for i in range(24)]


def model_n(vpw):
    return 30.0 * math.exp(-4.0 * vpw)


def model_p(vnw):
    return 30.0 * math.exp(2.0 * (vnw - 1.225))


def model_replica(vpw, vnw):
    return 100.0 + 40.0 * (vnw - 1.2) - 60.0 * vpw


def synthetic(n=model_n, p=model_p, override=None, window=None, edges=2, rise=(0.5, 0.4)):
    """A run.log of the sensor bench from closed-form delays, in ns.

    With edges=1 each grid run stops at the first edge, as in the rows' runs,
    so the slower edge reads -1 and the runs below the N-well limit are left out.
    rise holds the output rise times of the zero-bias run.
    """
    override = override or {}
    lines = ["supply 1.2", f"grid_edges {edges}", f"zero {n(0.0):.6f} {p(1.2):.6f}", f"edge {rise[0]} {rise[1]}"]
    for vpw in VPWS:
        for vnw in VNWS:
            dn, dp = override.get((round(vpw, 2), round(vnw, 2)), (n(vpw), p(vnw)))
            if edges == 1 and dn != -1 and dp != -1:
                dn, dp = (dn, -1) if dn < dp else (-1, dp)
            lines.append(f"grid {vpw:.2f} {vnw:.2f} {dn:.6f} {dp:.6f}")
    if edges == 2:
        for vnw in (0.50, 0.55, 0.60, 0.65, 0.70, 0.75):
            lines.append(f"beyond 0 {vnw:.2f} {n(0.0):.6f} {p(vnw):.6f}")
    for line in window or ["window 0 0.80 1 30 6 0", "window 0 0.80 2 30.2 6 0"]:
        lines.append(line)
    lines.append("ngspice noise that is not a bench line")
    return "\n".join(lines) + "\n"


def lock_log():
    lines = ["supply 1.2"]
    for vpw in (0.0, 0.05, 0.10):
        for vnw in (1.1, 1.2, 1.3):
            lines.append(f"grid {vpw:.2f} {vnw:.2f} {model_n(vpw):.6f} {model_p(vnw):.6f}")
            lines.append(f"replica {vpw:.2f} {vnw:.2f} {model_replica(vpw, vnw):.6f}")
    return "\n".join(lines) + "\n"


def figures(text, kind="sensors"):
    return sb.figures(sb.parse(text, kind), kind)


# hand calculations

def test_locus_matches_the_closed_form_balance():
    # dn = dp where -4 vpw = 2 (vnw - 1.225), so vnw = 1.225 - 2 vpw
    out = figures(synthetic())
    for vpw, expected in ((0, 1.225), (50, 1.125), (100, 1.025), (150, 0.925), (200, 0.825)):
        assert out[f"locus_vnw_v_at_vpw_{vpw:03d}mv"] == pytest.approx(expected, abs=0.003)
    assert out["locus_points"] == 5
    assert "locus_vnw_v_at_vpw_250mv" not in out


def test_slopes_match_a_hand_calculation():
    out = figures(synthetic())
    # forward difference over 50 mV of 30 exp(-4 vpw), per 100 mV
    assert out["slope_n_pct"] == pytest.approx(100 * (math.exp(-0.2) - 1) * 2, rel=1e-4)
    assert out["slope_n_ns_per_v"] == pytest.approx(30 * (math.exp(-0.2) - 1) / 0.05, rel=1e-4)
    # central difference over 1.15 and 1.25 V, forward being down in VNW
    dp0 = model_p(1.2)
    assert out["slope_p_pct"] == pytest.approx(100 * (model_p(1.15) - model_p(1.25)) / dp0, rel=1e-4)
    assert out["slope_p_pct"] < 0 and out["slope_n_pct"] < 0


def test_lock_point_matches_a_hand_calculation():
    # locus 1.225 - 2 vpw meets the 100 ns line 1.2 + 1.5 vpw at vpw = 0.025 / 3.5
    out = figures(lock_log(), "lockpoint")
    vpw = 0.025 / 3.5
    assert out["lock_balance_vpw_v"] == pytest.approx(vpw, abs=2e-4)
    assert out["lock_balance_vnw_v"] == pytest.approx(1.2 + 1.5 * vpw, abs=5e-4)
    assert out["pwell_clamp_margin_mv"] == pytest.approx(1000 * (0.37 - vpw), abs=0.3)
    assert out["nwell_clamp_margin_mv"] == pytest.approx(1000 * (1.2 + 1.5 * vpw - 0.84), abs=0.6)


def test_balance_below_the_nwell_limit_matches_a_hand_calculation():
    # a fast nfet: 10 ns against 30 exp(2 (vnw - 1.225)) closes at 1.225 + ln(1/3) / 2
    out = figures(synthetic(n=lambda vpw: 10.0))
    assert out["balance_vnw_at_vpw0_v"] == pytest.approx(1.225 + math.log(1 / 3) / 2, abs=0.005)
    # the pMOS sensor is 10% slower where dp = 10 * 1.05 / 0.95
    assert out["row3_vnw_at_vpw0_v"] == pytest.approx(1.225 + math.log(10 * 1.05 / 0.95 / 30) / 2, abs=0.005)
    assert "locus_vnw_v_at_vpw_000mv" not in out


def test_zero_bias_figures():
    out = figures(synthetic())
    assert out["delay_n_ns"] == pytest.approx(30.0)
    assert out["gap_zero_pct"] == pytest.approx(sb.gap_pct(30.0, model_p(1.2)))
    assert out["balance_error_pct"] == abs(out["gap_zero_pct"])
    assert out["grid_repeat_pct"] == pytest.approx(0.0, abs=1e-4)


# picks and limits

def test_gap_sign_in_both_orders():
    assert sb.gap_pct(40.0, 20.0) == pytest.approx(200 / 3)
    assert sb.gap_pct(20.0, 40.0) == pytest.approx(-200 / 3)
    assert sb.gap_pct(None, 20.0) is None


def test_a_fast_edge_just_past_the_window_is_late():
    late = figures(synthetic(override={(0.40, 1.95): (170.5, 900.0)}))
    inside = figures(synthetic(override={(0.40, 1.95): (170.0, 900.0)}))
    assert late["late_points"] == 1
    assert inside["late_points"] == 0
    assert late["fast_edge_max_ns"] == pytest.approx(170.5)


@pytest.mark.parametrize("where", [(0.0, 0.80), (0.40, 1.95)])
def test_fast_edge_max_is_the_greatest_wherever_it_lies(where):
    out = figures(synthetic(override={where: (150.0, 160.0)}))
    assert out["fast_edge_max_ns"] == pytest.approx(150.0)


def test_no_edge_at_a_point_is_late_and_leaves_no_maximum():
    out = figures(synthetic(override={(0.20, 1.50): (-1, -1)}))
    assert out["late_points"] == 1
    assert out["slow_missing_points"] == 1
    assert "fast_edge_max_ns" not in out


@pytest.mark.parametrize("order", [(2.0, 3.0), (3.0, 2.0)])
def test_best_gap_is_the_smallest_in_either_order(order):
    first, second = order
    text = synthetic(override={(0.30, 1.90): (30.0 + first, 30.0), (0.35, 1.90): (30.0 + second, 30.0)},
                     n=lambda vpw: 60.0, p=lambda vnw: 20.0)
    out = figures(text)
    assert out["gap_best_pct"] == pytest.approx(sb.gap_pct(32.0, 30.0))
    assert out["gap_best_vpw_v"] == (0.30 if first < second else 0.35)


def test_uncleared_nodes_are_counted():
    out = figures(synthetic(window=["window 0 0.80 1 30 6 0", "window 0 0.80 2 30 6 2", "window 0.40 1.95 1 7 -1 1"]))
    assert out["uncleared"] == 3


def test_relaunch_shift_is_the_largest_change_of_a_delay():
    out = figures(synthetic(window=["window 0 0.80 1 30 6 0", "window 0 0.80 2 30.5 6.1 0",
                                    "window 0 0.80 3 29.0 6 0"]))
    assert out["relaunch_shift_ns"] == pytest.approx(1.0)


def test_a_crossing_next_to_a_missing_edge_is_not_placed():
    found = sb.crossings([(0.8, 10.0), (0.85, None), (0.9, -10.0)])
    assert found == []
    assert sb.crossings([(0.8, 10.0), (0.9, -10.0)]) == [pytest.approx(0.85)]


# bad input

@pytest.mark.parametrize("name, cause", [("no_zero", "no zero line"), ("garbled_grid", "not a number"),
                                         ("short_line", "needs 4 numbers"), ("duplicate_point", "appears twice"),
                                         ("ragged_grid", "rectangle"), ("negative_delay", "negative delay"),
                                         ("not_finite", "not finite"), ("empty", "no supply line"),
                                         ("no_beyond", "no beyond line"), ("no_grid_edges", "no grid_edges line"),
                                         ("grid_edges_three", "1 or 2 edges, not 3"), ("no_edge", "no edge line"),
                                         ("garbled_edge", "not a number"), ("short_edge", "needs 2 numbers"),
                                         ("second_edge", "a second edge line")])
def test_bad_bench_output_fails(name, cause):
    with pytest.raises(BenchError, match=cause):
        figures((CASES / f"{name}.txt").read_text())


def test_no_zero_bias_edge_fails():
    with pytest.raises(BenchError, match="no edge at zero bias"):
        figures((CASES / "zero_missing_edge.txt").read_text())


def test_lockpoint_without_replica_lines_fails():
    with pytest.raises(BenchError, match="replica"):
        figures((CASES / "lockpoint_no_replica.txt").read_text(), "lockpoint")


def test_main_fails_on_a_missing_file_and_a_garbled_one(tmp_path, capsys):
    assert sb.main(["sensors", str(tmp_path / "absent.log")]) == 1
    assert sb.main(["sensors", str(CASES / "garbled_grid.txt")]) == 1
    assert sb.main([]) == 2
    good = tmp_path / "run.log"
    good.write_text(synthetic())
    assert sb.main(["sensors", str(good)]) == 0
    assert "edge_max_ns = 0.5" in capsys.readouterr().out


def test_lock_point_delay_and_gap_slopes():
    out = figures(lock_log(), "lockpoint")
    vpw = 0.025 / 3.5
    vnw = 1.2 + 1.5 * vpw
    # on the locus both delays are equal, so the mean is the nMOS delay
    assert out["lock_delay_ns"] == pytest.approx(model_n(vpw), rel=0.01)
    assert out["lock_five_pct_ns"] == pytest.approx(0.05 * out["lock_delay_ns"])
    # near balance the gap is about 100 (ln dn - ln dp): -400 %/V on VPW, -200 %/V on VNW
    assert out["lock_gap_slope_vpw_pct_per_v"] == pytest.approx(-400, rel=0.05)
    assert out["lock_gap_slope_vnw_pct_per_v"] == pytest.approx(-200, rel=0.05)


@pytest.mark.parametrize("first, second", [(200.0, 300.0), (300.0, 200.0)])
def test_slow_edge_max_is_the_greatest_in_either_order(first, second):
    out = figures(synthetic(override={(0.0, 0.80): (30.0, first), (0.40, 1.95): (5.0, second)}))
    assert out["slow_edge_max_ns"] == pytest.approx(300.0)


@pytest.mark.parametrize("shifts", [(0.2, 0.9), (0.9, 0.2)])
def test_relaunch_shift_is_the_largest_in_either_period(shifts):
    second, third = shifts
    out = figures(synthetic(window=["window 0 0.80 1 30 6 0", f"window 0 0.80 2 {30 + second} 6 0",
                                    f"window 0 0.80 3 {30 + third} 6 0"]))
    assert out["relaunch_shift_ns"] == pytest.approx(0.9)


def test_a_second_crossing_on_one_vpw_is_counted():
    # along VPW 0 the gap is +66.7% but -40% at 1.00 V and 1.20 V, so it
    # changes sign four times; the first, from 0.95 V, is the locus
    wobble = {(0.0, 1.00): (20.0, 30.0), (0.0, 1.20): (20.0, 30.0)}
    out = figures(synthetic(override=wobble, n=lambda vpw: 60.0 if vpw == 0 else 5.0, p=lambda vnw: 30.0))
    assert out["locus_vnw_v_at_vpw_000mv"] == pytest.approx(0.95 + 0.05 * (200 / 3) / (200 / 3 + 40))
    assert out["locus_extra_crossings"] == 3


# grid runs that stop at the first edge

def test_first_edge_runs_give_the_window_figures_of_a_full_map():
    late = {(0.40, 1.95): (170.5, 900.0), (0.20, 1.50): (-1, -1)}
    full = figures(synthetic(override=late))
    first = figures(synthetic(override=late, edges=1))
    assert first["grid_edges"] == 1 and full["grid_edges"] == 2
    for name in ("late_points", "uncleared", "window_undecided", "relaunch_shift_ns", "delay_n_ns", "delay_p_ns",
                 "balance_error_pct", "edge_max_ns"):
        assert first[name] == full[name], name
    assert first["late_points"] == 2


@pytest.mark.parametrize("fast", [(20.0, 60.0), (60.0, 20.0)])
def test_first_edge_runs_take_the_edge_that_came_in_either_order(fast):
    out = figures(synthetic(override={(0.40, 1.95): fast}, n=lambda vpw: 5.0, p=lambda vnw: 6.0, edges=1))
    assert out["fast_edge_max_ns"] == pytest.approx(20.0)


def test_first_edge_runs_leave_out_what_needs_the_slower_edge():
    out = figures(synthetic(edges=1))
    for name in ("slow_missing_points", "slow_edge_max_ns", "slope_n_pct", "slope_p_pct", "grid_repeat_pct",
                 "gap_limit_pct", "gap_best_pct", "locus_points", "locus_vnw_v_at_vpw_000mv"):
        assert name not in out, name


def test_a_full_map_without_the_runs_below_the_limit_fails_and_a_first_edge_run_does_not():
    text = synthetic()
    cut = "".join(line + "\n" for line in text.splitlines() if not line.startswith("beyond"))
    with pytest.raises(BenchError, match="no beyond line"):
        figures(cut)
    assert figures(cut.replace("grid_edges 2", "grid_edges 1"))["late_points"] == 0


# output edges at zero bias

def test_edges_of_a_tt_run_match_its_measures():
    # from the rise_n and rise_p lines of the same log, targ less trig:
    # 23.42772 - 22.90096 = 0.52676 ns and 23.37044 - 22.94430 = 0.42614 ns
    out = figures((CASES / "edge_tt.txt").read_text())
    assert out["edge_n_ns"] == pytest.approx(0.52676, abs=2e-5)
    assert out["edge_p_ns"] == pytest.approx(0.42614, abs=2e-5)
    assert out["edge_max_ns"] == out["edge_n_ns"]
    assert out["grid_edges"] == 1


@pytest.mark.parametrize("rise", [(0.3, 0.8), (0.8, 0.3)])
def test_edge_max_is_the_larger_in_either_order(rise):
    out = figures(synthetic(rise=rise))
    assert (out["edge_n_ns"], out["edge_p_ns"]) == rise
    assert out["edge_max_ns"] == pytest.approx(0.8)


def test_a_missing_rise_fails():
    with pytest.raises(BenchError, match="no 10% to 90% rise on the output of sensor_p$"):
        figures((CASES / "edge_missing_rise.txt").read_text())
    with pytest.raises(BenchError, match="output of sensor_n and sensor_p"):
        figures(synthetic(rise=(-1, -1)))
