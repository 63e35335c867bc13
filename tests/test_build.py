from pathlib import Path

import pytest

from hilowell import build

CASES = Path(__file__).parent / "cases" / "count"


def test_transistors_are_counted_through_instances():
    counts = build.transistors([CASES / "nested.spice"])
    assert counts == {"leaf": 2, "middle": 4, "top": 7}


def test_an_instance_continued_on_the_next_line_is_counted():
    counts = build.transistors([CASES / "continued.spice"])
    assert counts == {"leaf": 2, "top": 4}


def test_a_continuation_line_that_continues_nothing_fails():
    with pytest.raises(ValueError, match="continuation line"):
        build.transistors([CASES / "orphan.spice"])


def test_the_control_counts_its_rule_table_as_drawn():
    import klayout.db as kdb

    from hilowell import blocks, tech
    counts = build.transistors(sorted(Path("schematics").glob("*.spice")))
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    assert counts["control"] == blocks.block(layout, "control").transistors > counts["rules"]


def test_a_subcircuit_that_holds_itself_is_refused():
    with pytest.raises(ValueError, match="instantiates itself"):
        build.transistors([CASES / "loop.spice"])


def test_the_generator_fits_its_budget():
    counts = build.transistors(sorted(Path("schematics").glob("*.spice")))
    assert counts["sensor_n"] == 11 and counts["sensor_p"] == 11
    assert counts["island"] == counts["replica"] + counts["sensor_n"] + counts["sensor_p"]
    assert build.within_budget(build.generator_transistors(counts))


@pytest.mark.parametrize("extra, fits", [(0, True), (1, False)])
def test_the_budget_holds_800_and_not_801(extra, fits):
    counts = {"a": 500, "b": 300 + extra}
    assert build.within_budget(build.generator_transistors(counts, ("a", "b"))) is fits


def test_a_generator_cell_without_a_schematic_fails():
    with pytest.raises(ValueError, match="no schematic defines b"):
        build.generator_transistors({"a": 3}, ("a", "b"))
