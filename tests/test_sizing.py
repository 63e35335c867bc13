import math
from pathlib import Path

import klayout.db as kdb
import pytest

from hilowell import netlist, sizing, tech
from hilowell.cells import REPLICA
from hilowell.sizing import SizingError

CASES = Path(__file__).parent / "cases" / "sizing"
ROOT = Path(__file__).resolve().parent.parent


def case(name):
    return (CASES / name).read_text()


# equation 2

def test_equation_2_with_the_paper_values():
    # 20 pF * 100 ns / (150 uA * 7.03 ns/V) = 1.89663 us
    tau = sizing.loop_tau(**sizing.PAPER)
    assert tau == pytest.approx(1.89663e-6, rel=1e-5)
    assert sizing.check_tau(tau) == tau


@pytest.mark.parametrize("factor", [1.0099, 0.9901])
def test_tau_just_inside_one_percent_passes(factor):
    sizing.check_tau(1.897e-6 * factor)


@pytest.mark.parametrize("factor", [1.0101, 0.9899, 2.0, 0.5])
def test_tau_just_past_one_percent_fails(factor):
    with pytest.raises(SizingError, match="over the 1% allowed"):
        sizing.check_tau(1.897e-6 * factor)


@pytest.mark.parametrize("value", [math.nan, math.inf, "1.897e-6", None])
def test_garbled_tau_fails(value):
    with pytest.raises(SizingError, match="not a finite number"):
        sizing.check_tau(value)


# pump current

def test_pump_current_matches_a_hand_calculation():
    # 12 pF * 200 ns / (1.5 us * 39 ns/V) = 41.026 uA
    assert sizing.pump_current(12e-12, 200e-9, 1.5e-6, 39e-9) == pytest.approx(41.026e-6, rel=1e-3)
    # 8 pF * 200 ns / (1.5 us * 40 ns/V) = 26.667 uA, with the falling slope of the p-well
    assert sizing.pump_current(8e-12, 200e-9, 1.5e-6, -40e-9) == pytest.approx(26.667e-6, rel=1e-3)


def test_pump_current_returns_the_wanted_tau():
    icp = sizing.pump_current(12e-12, 200e-9, 1.5e-6, 36.5e-9)
    assert sizing.loop_tau(12e-12, 200e-9, icp, 36.5e-9) == pytest.approx(1.5e-6, rel=1e-12)


@pytest.mark.parametrize("kcpr", [0.0, math.nan, math.inf])
def test_pump_current_refuses_a_zero_or_garbled_slope(kcpr):
    with pytest.raises(SizingError):
        sizing.pump_current(12e-12, 200e-9, 1.5e-6, kcpr)


@pytest.mark.parametrize("argument", ["cl", "tin", "tau"])
def test_pump_current_refuses_a_negative_term(argument):
    values = {"cl": 12e-12, "tin": 200e-9, "tau": 1.5e-6, "kcpr": 39e-9}
    values[argument] = -values[argument]
    with pytest.raises(SizingError, match="must be positive"):
        sizing.pump_current(**values)


# least squares

def test_least_squares_on_an_exact_line():
    slope, intercept = sizing.least_squares([(0.0, 1.0), (1.0, 3.0), (2.0, 5.0)])
    assert slope == pytest.approx(2.0)
    assert intercept == pytest.approx(1.0)


def test_least_squares_is_the_same_in_both_orders():
    points = [(-0.1, 96.3), (-0.05, 98.2), (0.0, 100.0), (0.05, 101.8), (0.1, 103.6)]
    forward = sizing.least_squares(points)
    backward = sizing.least_squares(points[::-1])
    assert forward == pytest.approx(backward, rel=1e-12)
    # (0.1 (103.6 - 96.3) + 0.05 (101.8 - 98.2)) / 0.025 = 36.4
    assert forward[0] == pytest.approx(36.4, rel=1e-9)


@pytest.mark.parametrize("points", [[], [(0.0, 100.0)]])
def test_least_squares_refuses_too_few_points(points):
    with pytest.raises(SizingError, match="at least two points"):
        sizing.least_squares(points)


def test_least_squares_refuses_equal_x_values():
    with pytest.raises(SizingError, match="slope is undefined"):
        sizing.least_squares([(0.05, 99.0), (0.05, 101.0), (0.05, 100.0)])


def test_least_squares_refuses_a_garbled_point():
    with pytest.raises(SizingError, match="not a finite number"):
        sizing.least_squares([(0.0, 100.0), (0.05, math.nan)])


# bench output

def test_bench_output_is_read():
    figures = sizing.parse_figures(case("bench_ok.txt"), sizing.BENCH_FIGURES)
    assert figures == {"delay_ns": 100.001, "target_offset_pct": 0.001,
                       "kcpr_nw": 36.537, "kcpr_pw": -35.003}


def test_missing_figure_fails():
    with pytest.raises(SizingError, match="kcpr_pw is missing"):
        sizing.parse_figures(case("bench_missing.txt"), sizing.BENCH_FIGURES)


@pytest.mark.parametrize("name", ["bench_text.txt", "bench_nan.txt", "bench_inf.txt",
                                  "bench_empty.txt", "bench_trailing.txt"])
def test_garbled_figure_fails(name):
    with pytest.raises(SizingError, match="kcpr_nw has no numeric value"):
        sizing.parse_figures(case(name), sizing.BENCH_FIGURES)


def test_duplicate_figure_fails():
    with pytest.raises(SizingError, match="delay_ns is printed 2 times"):
        sizing.parse_figures(case("bench_duplicate.txt"), sizing.BENCH_FIGURES)


def test_ngspice_error_line_fails():
    text = case("ngspice_error.txt")
    with pytest.raises(SizingError, match="out of interval"):
        sizing.check_log(text)


def test_clean_output_passes_the_error_check():
    sizing.check_log(case("bench_ok.txt"))
    sizing.check_log(case("sweep_ok.txt"))


def test_sweep_fit_matches_a_hand_calculation():
    points = sizing.sweep_points(sizing.parse_figures(case("sweep_ok.txt"), sizing.SWEEP_FIGURES))
    fits = sizing.fit_kcpr(points)
    # symmetric points: sum(x y) / sum(x^2), with sum(x^2) = 0.025 V^2
    # nw: (0.1 (103.624 - 96.322) + 0.05 (101.821 - 98.1673)) / 0.025 = 36.5154
    # pw: (0.1 (96.441 - 103.445) + 0.05 (98.2307 - 101.731)) / 0.025 = -35.0166
    assert fits["nw"]["kcpr"] == pytest.approx(36.5154, rel=1e-6)
    assert fits["pw"]["kcpr"] == pytest.approx(-35.0166, rel=1e-6)
    assert [x for x, _ in points["nw"]] == [-0.1, -0.05, 0.0, 0.05, 0.1]


@pytest.mark.parametrize("bump", [0, 9])
def test_largest_residual_is_found_at_either_end(bump):
    # y = 10 x for x = 0 .. 9 with 1 added at one end; sxx = 82.5, so the slope moves by
    # (x - 4.5) / 82.5 and that point keeps 1 - 0.1 - 4.5^2 / 82.5 = 0.65455 of its bump
    points = [(float(x), 10.0 * x + (1.0 if x == bump else 0.0)) for x in range(10)]
    fit = sizing.fit_kcpr({"nw": points})["nw"]
    assert fit["kcpr"] == pytest.approx(10.0 + (bump - 4.5) / 82.5)
    assert fit["residual"] == pytest.approx(0.65455, rel=1e-4)


# fit against the bench's central difference

def compare_case(kcpr_nw=36.5, kcpr_pw=-35.0, zero=100.0):
    fits = {"nw": {"kcpr": kcpr_nw}, "pw": {"kcpr": kcpr_pw}}
    bench = {"delay_ns": 100.0, "kcpr_nw": 36.5, "kcpr_pw": -35.0}
    sizing.compare(fits, {"delay_zero_ns": zero}, bench)


@pytest.mark.parametrize("fits", [{"kcpr_nw": 36.5 * 1.0299}, {"kcpr_nw": 36.5 * 0.9701},
                                  {"kcpr_pw": -35.0 * 1.0299}, {"kcpr_pw": -35.0 * 0.9701}])
def test_fit_within_three_percent_of_the_bench_passes(fits):
    compare_case(**fits)


@pytest.mark.parametrize("fits", [{"kcpr_nw": 36.5 * 1.0301}, {"kcpr_nw": 36.5 * 0.9699},
                                  {"kcpr_pw": -35.0 * 1.0301}, {"kcpr_pw": -35.0 * 0.9699},
                                  {"kcpr_nw": 73.0}, {"kcpr_pw": 35.0}])
def test_fit_past_three_percent_or_of_the_wrong_sense_fails(fits):
    with pytest.raises(SizingError, match="central difference"):
        compare_case(**fits)


@pytest.mark.parametrize("zero", [100.11, 99.89])
def test_zero_bias_delays_that_differ_fail(zero):
    with pytest.raises(SizingError, match="zero-bias delay"):
        compare_case(zero=zero)


# replica load

def linear_delays(sides, intercept=20.0, slope=0.8):
    return [(side, intercept + slope * 2.0 * (side + 0.15) ** 2) for side in sides]


def test_load_fit_matches_a_hand_calculation():
    # 100 ns = 20 ns + 0.8 ns/fF * C gives C = 100 fF, a side of sqrt(100 / 2) - 0.15 = 6.921 um
    assert sizing.fit_mim_side(linear_delays([6.0, 7.0])) == 6.92
    assert sizing.fit_mim_side(linear_delays([7.0, 6.0])) == 6.92
    assert sizing.fit_mim_side(linear_delays([6.0, 6.5, 7.0])) == 6.92


def test_load_fit_refuses_one_size():
    with pytest.raises(SizingError, match="two or more distinct MIM sizes"):
        sizing.fit_mim_side(linear_delays([6.0, 6.0]))
    with pytest.raises(SizingError, match="two or more distinct MIM sizes"):
        sizing.fit_mim_side(linear_delays([6.0]))


def test_load_fit_at_the_minimum_side_passes():
    # 1.0 um is 2 * 1.15^2 = 2.645 fF, so 20 + 0.8 * 2.645 = 22.116 ns
    assert sizing.fit_mim_side(linear_delays([2.0, 3.0]), target=22.116) == 1.0


def test_load_fit_just_under_the_minimum_side_fails():
    # 0.995 um is 2 * 1.145^2 = 2.62205 fF, so 20 + 0.8 * 2.62205 = 22.09764 ns
    with pytest.raises(SizingError, match="capm.1"):
        sizing.fit_mim_side(linear_delays([2.0, 3.0]), target=22.09764)


def test_load_fit_refuses_a_delay_that_falls_with_load():
    with pytest.raises(SizingError, match="falls as the MIM grows"):
        sizing.fit_mim_side([(6.0, 110.0), (7.0, 100.0)])


def test_mim_side_is_read_and_rewritten():
    text = netlist.replica()
    assert sizing.mim_side(text) == REPLICA.mim
    assert sizing.mim_side(sizing.resize_mim(text, 5.645)) == 5.645


def test_mim_units_of_two_sizes_fail():
    text = netlist.replica().replace(f"w={REPLICA.mim:g} l={REPLICA.mim:g}", "w=5 l=5", 1)
    with pytest.raises(SizingError, match="differ in size"):
        sizing.mim_side(text)


def test_a_missing_mim_unit_fails():
    lines = [line for line in netlist.replica().splitlines(keepends=True) if not line.startswith("xc40 ")]
    with pytest.raises(SizingError, match=f"{REPLICA.stages - 1} MIM units"):
        sizing.mim_side("".join(lines))


def test_resize_refuses_an_off_grid_side():
    with pytest.raises(tech.RuleError, match="x.1b"):
        sizing.resize_mim(netlist.replica(), 6.272)


# island areas

def island_layout(boxes):
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = layout.create_cell("island")
    for name, box in boxes:
        top.shapes(layout.layer(*tech.LAYERS[name])).insert(kdb.Box(*box))
    return layout


def test_island_areas_match_the_drawing():
    # dnwell 20 x 10 um, an N-well strip 4 um wide across its right edge
    layout = island_layout([("dnwell", (0, 0, 20000, 10000)), ("nwell", (18000, 0, 22000, 10000))])
    areas = sizing.island_areas(layout)
    assert areas["dnwell"] == pytest.approx((200.0, 60.0))
    assert areas["pwell"] == pytest.approx((180.0, 56.0))
    assert areas["nwell_outside"] == pytest.approx((20.0, 24.0))


def test_island_without_a_dnwell_fails():
    with pytest.raises(SizingError, match="no dnwell"):
        sizing.island_areas(island_layout([("nwell", (0, 0, 2000, 2000))]))


def test_island_with_two_top_cells_fails():
    layout = island_layout([("dnwell", (0, 0, 20000, 10000))])
    layout.create_cell("stray")
    with pytest.raises(SizingError, match="2 top cells"):
        sizing.island_areas(layout)


# runs without the tools

def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SizingError, match="ngspice is not on the PATH"):
        sizing.run_deck(ROOT / sizing.SWEEP, CASES / "stub_replica.spice", tmp_path / "run",
                        sizing.SWEEP_FIGURES)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SizingError, match="PDK_ROOT is not set"):
        sizing.run_deck(ROOT / sizing.SWEEP, CASES / "stub_replica.spice", tmp_path / "run",
                        sizing.SWEEP_FIGURES)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(SizingError, match="netlist .* is missing"):
        sizing.run_deck(ROOT / sizing.SWEEP, tmp_path / "none.spice", tmp_path / "run",
                        sizing.SWEEP_FIGURES)


# ngspice runs, about 10 s each for the kit's library

def test_well_deck_matches_a_hand_calculation_ngspice(tmp_path):
    areas = {"dnwell": (1000.0, 0.0), "pwell": (500.0, 0.0), "nwell_outside": (100.0, 0.0)}
    wells = sizing.well_capacitance(areas, tmp_path / "wells")
    # tt area terms at 1.2 V reverse bias, cj / (1 + V / pb) ^ mj in fF:
    # pw2dn 0.3824 * 500 / (1 + 1.2 / 0.58758) ^ 0.33982 = 131.005
    # ps2dn 0.07743 * 1000 / (1 + 1.2 / 0.5348) ^ 0.49 = 43.500
    # pd2nw 0.09 * 100 / (1 + 1.2 / 0.5348) ^ 0.4509 = 5.294
    assert wells["pw"] == pytest.approx(131.005, rel=1e-3)
    assert wells["nw"] == pytest.approx(131.005 + 43.500 + 5.294, rel=1e-3)


def test_sweep_fit_agrees_with_the_bench_on_a_stub_ngspice(tmp_path):
    stub = [CASES / "stub_replica.spice", ROOT / "schematics" / "inv_1.spice"]
    sweep = sizing.run_deck(ROOT / sizing.SWEEP, stub, tmp_path / "sweep", sizing.SWEEP_FIGURES)
    bench = sizing.run_deck(ROOT / sizing.BENCH, stub, tmp_path / "bench", sizing.BENCH_FIGURES)
    fits = sizing.fit_kcpr(sizing.sweep_points(sweep))
    sizing.compare(fits, sweep, bench)
    assert fits["nw"]["kcpr"] > 0 > fits["pw"]["kcpr"]
    assert (tmp_path / "sweep" / "run.log").is_file()


def test_netlist_without_the_replica_fails_ngspice(tmp_path):
    with pytest.raises(SizingError, match="ngspice exited with 1"):
        sizing.run_deck(ROOT / sizing.SWEEP, CASES / "no_replica.spice", tmp_path / "run",
                        sizing.SWEEP_FIGURES)
