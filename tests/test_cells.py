import re

import pytest

from hilowell import cells, netlist, sensors, tech
from hilowell.cells import Replica
from hilowell.tech import RULES as R, RuleError

from layout_probe import cuts, labels, on_metal, piece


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
    assert set(found) == {"IN", "OUT", "TAP", "VDDR", "VSS", "VNW", "VPW"}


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


# middle tap

def landing(params, stage):
    """Centre of a stage's via stack to its MIM plate, in the replica's frame."""
    mim_nm = tech.nm(params.mim, "MIM side")
    pitch_x, pitch_y = cells.stage_pitch(mim_nm)
    x = cells.MIM_X0 + mim_nm + cells.devices.MIM_VIA2_GAP + R["via2.1a"] // 2
    row, order = divmod(stage - 1, params.columns)
    if row % 2:
        x = (params.columns - 1 - order) * pitch_x + pitch_x - 2 * cells.EDGE - x
    else:
        x += order * pitch_x
    return x, row * pitch_y + sum(cells.LINK) // 2


def tap_wire(cell):
    found = labels(cell, "met2")
    assert "TAP" in found
    assert on_metal(cell, "met2", found["TAP"])
    wire = piece(cell, "met2", found["TAP"])
    assert wire is not None
    return found["TAP"], wire


@pytest.mark.parametrize("make", [cells.replica, cells.island])
def test_tap_is_labelled_on_met2_below_the_island(layout, make):
    cell = make(layout)
    point, _ = tap_wire(cell)
    island = layout.cell(f"{cell.name}_island")
    assert point.y < island.bbox().bottom


@pytest.mark.parametrize("params", [Replica(), Replica(stages=12, columns=4), Replica(stages=8, columns=8)])
def test_tap_wire_lands_on_the_middle_stage_only(layout, params):
    cell = cells.replica(layout, params)
    _, wire = tap_wire(cell)
    assert cuts(cell, "via2", wire) == [landing(params, params.tap)]
    assert cuts(cell, "via1", wire) == [landing(params, params.tap)]


def test_netlist_names_the_stage_20_output_tap():
    assert cells.REPLICA.tap == 20
    lines = netlist.replica().splitlines()
    assert ".subckt replica IN OUT TAP VDDR VSS VNW VPW" in lines
    stages = {line.split()[0]: line.split() for line in lines if line.startswith("x")}
    assert stages["x20"][2] == "TAP"
    assert stages["x21"][1] == "TAP"
    assert stages["xc20"][2] == "TAP"
    assert sum(line.split().count("TAP") for line in lines) == 4
    assert "n20" not in " ".join(lines).split()


def test_committed_island_passes_tap_to_the_replica():
    lines = open("schematics/island.spice").read().splitlines()
    assert ".subckt island IN OUT TAP VDDR VSS VNW VPW LAUNCH SN SP VDD" in lines
    assert "xreplica IN OUT TAP VDDR VSS VNW VPW replica" in lines


# sensors

def schematic_devices(path):
    """(instance without its leading x, device, W, L) of every transistor in a schematic."""
    found = []
    for line in open(path):
        words = line.split()
        if not words or not words[0].startswith("x") or not any("__" in word for word in words):
            continue
        device = next(word for word in words if word.startswith("sky130_fd_pr__"))
        sizes = dict(word.split("=") for word in words if "=" in word)
        found.append((words[0][1:], device.removeprefix("sky130_fd_pr__"), float(sizes["w"]), float(sizes["l"])))
    return sorted(found)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_sensor_layout_devices_match_the_schematic(kind):
    drawn = sorted((re.sub(r"\d+$", "", fet.name), fet.device, fet.w, fet.l) for fet in sensors.fets(kind))
    assert drawn == schematic_devices(f"schematics/sensor_{kind}.spice")
