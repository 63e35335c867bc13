import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from hilowell import sweep, tech
from hilowell.sweep import N, P, SWEEP, Variant

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def cell():
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    yield sweep.sweep(layout)


# the list

@pytest.mark.parametrize("variant", [
    Variant(N, 1.595, 1.425, 2, "top", True),
    Variant(N, 0.445, 1.6, 5, "top", True),
    Variant(P, 3.365, 1.08, 2, "top", True),
    Variant(P, 2.905, 1.04, 2, "top", True),
    Variant(P, 3.77, 1.48, 2, "top", True),
])
def test_sweep_holds_the_devices_that_failed_m1_4(variant):
    assert variant in SWEEP


@pytest.mark.parametrize("device", [N, P])
def test_sweep_spans_the_range_for_each_polarity(device):
    members = [variant for variant in SWEEP if variant.device == device]
    assert min(v.w for v in members) == 0.42
    assert max(v.w for v in members) >= 5.0
    assert min(v.l for v in members) == 0.15
    assert max(v.l for v in members) >= 2.0
    assert {v.fingers for v in members} >= set(range(1, 7))
    for metal in (True, False):
        assert {v.gate for v in members if v.metal == metal} == {"top", "bottom"}


# ports and schematic

def test_configuration_ports_are_the_sweep_ports():
    config = tomllib.loads((ROOT / "signoff" / "bbgen.toml").read_text())
    entry = [c for c in config["cell"] if c["name"] == sweep.NAME]
    assert len(entry) == 1
    assert entry[0]["ports"].split() == sweep.ports()
    assert sweep.NAME in config["library"]["cells"]


def test_ports_are_unique():
    names = sweep.ports()
    assert len(names) == len(set(names))


def test_metal_device_joins_its_fingers():
    pins, fingers = sweep.terminals(4, Variant(N, 1.0, 0.5, 3, "top", True))
    assert pins == ["D4", "G4", "S4"]
    assert fingers == [("D4", "G4", "S4")] * 3


def test_bare_device_keeps_each_column_apart():
    pins, fingers = sweep.terminals(7, Variant(P, 1.0, 0.5, 3, "top", False))
    assert pins == ["S7_0", "D7_1", "S7_2", "D7_3", "G7"]
    assert fingers == [("D7_1", "G7", "S7_0"), ("D7_1", "G7", "S7_2"), ("D7_3", "G7", "S7_2")]


def test_schematic_has_one_instance_per_finger():
    lines = sweep.schematic().splitlines()
    instances = [line for line in lines if line.startswith("x")]
    assert len(instances) == sum(v.fingers for v in SWEEP)
    assert not any(" m=" in line for line in lines)
    assert lines[1].split()[2:] == sweep.ports()


def test_schematic_puts_each_bulk_on_its_well():
    for line in sweep.schematic().splitlines():
        if line.startswith("xn"):
            assert line.split()[4:6] == ["SUB", "sky130_fd_pr__nfet_01v8"]
        elif line.startswith("xp"):
            assert line.split()[4:6] == ["NW", "sky130_fd_pr__pfet_01v8"]


# layout

def test_every_port_is_labelled_once_on_its_metal(cell):
    layout = cell.layout()
    found = []
    for metal, (label, _) in tech.LABELS.items():
        drawn = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS[metal])))
        for shape in cell.shapes(layout.layer(*label)).each():
            if shape.is_text():
                point = shape.text_pos
                probe = kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                assert not (drawn & probe).is_empty(), shape.text_string
                found.append(shape.text_string)
    assert sorted(found) == sorted(sweep.ports())


def test_nfets_stay_out_of_the_nwell(cell):
    layout = cell.layout()
    nwell = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["nwell"])))
    nsdm = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["nsdm"])))
    diff = kdb.Region(cell.begin_shapes_rec(layout.layer(*tech.LAYERS["diff"])))
    assert (diff & nsdm & nwell).is_empty()
    assert not (diff & nwell).is_empty()
