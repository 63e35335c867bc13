import pytest

from hilowell import cells, rowcell, sensors, tech
from hilowell.rowcell import Fet, Terminal, assign_tracks, row_cell
from hilowell.tech import RuleError

from layout_probe import labels, on_metal

N, P = "nfet_01v8", "pfet_01v8"


def inverter_fets():
    return [Fet("n", N, 0.42, 0.15, "Y", "A", "VSS"), Fet("p", P, 0.84, 0.15, "Y", "A", "VDD")]


# track assignment

@pytest.mark.parametrize("lower, upper", [("A", "B"), ("B", "A")])
def test_an_n_vertical_under_a_p_vertical_takes_the_lower_track(lower, upper):
    terminals = [Terminal(lower, "n", 1000, 0), Terminal(upper, "p", 1100, 0),
                 Terminal(lower, "p", 5000, 0), Terminal(upper, "n", 9000, 0)]
    tracks = assign_tracks(terminals)
    assert tracks[lower] < tracks[upper]


def test_verticals_that_cross_both_ways_are_refused():
    terminals = [Terminal("A", "n", 1000, 0), Terminal("B", "p", 1000, 0),
                 Terminal("B", "n", 3000, 0), Terminal("A", "p", 3000, 0)]
    with pytest.raises(RuleError, match="cycle"):
        assign_tracks(terminals)


def test_nets_apart_share_a_track_and_overlapping_ones_do_not():
    apart = assign_tracks([Terminal("A", "n", 0, 0), Terminal("A", "n", 1000, 0),
                           Terminal("B", "n", 2000, 0), Terminal("B", "n", 3000, 0)])
    assert apart["A"] == apart["B"]
    overlapping = assign_tracks([Terminal("A", "n", 0, 0), Terminal("A", "n", 2000, 0),
                                 Terminal("B", "n", 1000, 0), Terminal("B", "n", 3000, 0)])
    assert overlapping["A"] != overlapping["B"]


@pytest.mark.parametrize("gap, shared", [(0, True), (-5, False)])
def test_tracks_are_shared_down_to_the_met2_spacing_and_not_below(gap, shared):
    # segment ends reach TRACK_END past the end terminals, and m2.2 must lie between them
    start = 1000 + 2 * rowcell.TRACK_END + tech.RULES["m2.2"] + gap
    tracks = assign_tracks([Terminal("A", "n", 0, 0), Terminal("A", "n", 1000, 0),
                            Terminal("B", "n", start, 0), Terminal("B", "n", start + 1000, 0)])
    assert (tracks["A"] == tracks["B"]) is shared


# bad requests

@pytest.mark.parametrize("fets, ports, rule", [
    ([Fet("n", N, 0.42, 0.15, "Y", "", "VSS"), Fet("p", P, 0.84, 0.15, "Y", "A", "VDD")], (), "unnamed"),
    ([Fet("n", N, 0.42, 0.15, "Y", "A", "VPW"), Fet("p", P, 0.84, 0.15, "Y", "A", "VDD")], (), "well net"),
    ([Fet("n", N, 0.42, 0.15, "Y", "A", "VSS"), Fet("n", P, 0.84, 0.15, "Y", "A", "VDD")], (), "two transistors"),
    (inverter_fets(), ("Z",), "on no transistor"),
    ([Fet("n", N, 0.42, 0.15, "Y", "A", "VSS")], ("A",), "both rows"),
    ([Fet("n", "nokit_nfet", 0.42, 0.15, "Y", "A", "VSS"), Fet("p", P, 0.84, 0.15, "Y", "A", "VDD")], (), "unknown device"),
    ([Fet("n", N, 0.30, 0.15, "Y", "A", "VSS"), Fet("p", P, 0.84, 0.15, "Y", "A", "VDD")], (), "kit minimum"),
])
def test_bad_row_cells_name_the_rule(layout, fets, ports, rule):
    with pytest.raises(RuleError, match=rule):
        row_cell(layout, "bad", fets, ports)


# cells

def test_a_row_inverter_labels_its_ports_on_metal(layout):
    cell = row_cell(layout, "row_inverter", inverter_fets(), ("A", "Y", "VDD", "VSS", "VNW", "VPW"))
    for metal in ("met1", "met2"):
        for port, point in labels(cell.cell, metal).items():
            assert on_metal(cell.cell, metal, point), port
    assert set(labels(cell.cell, "met1")) | set(labels(cell.cell, "met2")) == {"A", "Y", "VDD", "VSS", "VNW", "VPW"}
    assert cell.transistors == 2


@pytest.mark.parametrize("kind, count", [("n", 11), ("p", 11)])
def test_sensors_label_every_port_and_count_their_transistors(layout, kind, count):
    cell = sensors.sensor(layout, kind)
    found = {**labels(cell.cell, "met1"), **labels(cell.cell, "met2")}
    assert set(found) == set(sensors.PORTS)
    for port, (metal, _) in cell.ports.items():
        assert on_metal(cell.cell, metal, found[port]), port
    assert cell.transistors == count == len(sensors.fets(kind))


def test_sensor_schematics_hold_the_drawn_sizes():
    for kind in "np":
        text = open(f"schematics/sensor_{kind}.spice").read().lower()
        for fet in sensors.fets(kind):
            model = tech.device(fet.device).model
            assert f"{model} w={fet.w:g} l={fet.l:g}" in text, (kind, fet.name)


def test_the_island_labels_the_sensor_ports_beside_the_replica(layout):
    cell = cells.island(layout)
    found = {}
    for metal in ("met2", "met3"):
        for port, point in labels(cell, metal).items():
            assert on_metal(cell, metal, point), port
            found[port] = point
    assert set(found) == {"IN", "OUT", "TAP", "VDDR", "VSS", "VNW", "VPW", "LAUNCH", "SN", "SP", "VDD"}


def test_an_unknown_sensor_kind_is_refused(layout):
    with pytest.raises(ValueError, match="unknown sensor kind"):
        sensors.fets("q")
