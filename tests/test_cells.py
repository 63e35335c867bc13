import pytest

from hilowell import cells, tech
from hilowell.cells import Replica
from hilowell.tech import RuleError

from layout_probe import labels, on_metal


# inverter

def test_inverter_labels_every_port_on_met1(layout):
    cell, _ = cells.inverter(layout)
    found = labels(cell, "met1")
    assert set(found) == {"A", "Y", "VDD", "VSS", "VNW", "VPW"}
    for port, point in found.items():
        assert on_metal(cell, "met1", point), port


def test_inverter_without_labels_has_none(layout):
    cell, _ = cells.inverter(layout, labels=False)
    assert labels(cell, "met1") == {}


# replica

def test_replica_labels_its_ports_on_metal_in_the_top_cell(layout):
    cell = cells.replica(layout)
    found = {}
    for metal in tech.LABELS:
        for port, point in labels(cell, metal).items():
            assert on_metal(cell, metal, point), port
            found[port] = metal
    assert set(found) == {"IN", "OUT", "VDDR", "VSS", "VNW", "VPW"}


def test_replica_default_has_40_stages(layout):
    cell = cells.replica(layout)
    stage = layout.cell("replica_stage")
    assert sum(1 for instance in cell.each_inst() if instance.cell_index == stage.cell_index()) == 40


@pytest.mark.parametrize("stages, columns", [(41, 41), (7, 7), (13, 13)])
def test_replica_refuses_an_odd_stage_count(layout, stages, columns):
    with pytest.raises(RuleError, match=f"replica: {stages} stages would invert the edge"):
        cells.replica(layout, Replica(stages=stages, columns=columns))


@pytest.mark.parametrize("stages, columns", [(44, 8), (42, 8), (14, 4)])
def test_replica_refuses_a_count_that_leaves_a_row_short(layout, stages, columns):
    with pytest.raises(RuleError, match=f"replica: {stages} stages do not fill rows of {columns}"):
        cells.replica(layout, Replica(stages=stages, columns=columns))


@pytest.mark.parametrize("stages, columns", [(8, 8), (12, 4), (40, 8), (42, 42)])
def test_replica_accepts_an_even_count_in_full_rows(layout, stages, columns):
    cell = cells.replica(layout, Replica(stages=stages, columns=columns))
    stage = layout.cell("replica_stage")
    assert sum(1 for instance in cell.each_inst() if instance.cell_index == stage.cell_index()) == stages


@pytest.mark.parametrize("stages, columns, cause", [(0, 8, "stage"), (-8, 8, "stage"), (40, 0, "column")])
def test_replica_refuses_an_empty_or_negative_count(layout, stages, columns, cause):
    with pytest.raises(RuleError, match=f"replica: .*{cause}"):
        cells.replica(layout, Replica(stages=stages, columns=columns))


def test_replica_refuses_a_chain_that_ends_on_the_left(layout):
    with pytest.raises(RuleError, match="the chain must end on the right"):
        cells.replica(layout, Replica(stages=16, columns=8))


def test_replica_mim_off_grid_fails(layout):
    with pytest.raises(RuleError, match=r"x\.1b: MIM side 6\.601 um"):
        cells.replica(layout, Replica(mim=6.601))


def test_replica_refuses_a_mim_under_capm1(layout):
    with pytest.raises(RuleError, match=r"capm\.1"):
        cells.replica(layout, Replica(mim=0.995))
