from pathlib import Path

import pytest

from hilowell import blocks, build
from hilowell.blocks import Instance, assign_channel, assign_verticals, logic_row, wire
from hilowell.tech import RULES as R, RuleError

from layout_probe import labels, on_metal


# verticals and the channel

@pytest.mark.parametrize("order", [1, -1])
def test_verticals_keep_a_pitch_in_either_order(order):
    requests = [(("a", "A"), 0, 5000), (("b", "B"), 0, 5000)][::order]
    xs = assign_verticals(requests)
    assert sorted(xs.values()) == [0, blocks.M3_PITCH]


@pytest.mark.parametrize("room, fits", [(0, True), (-5, False)])
def test_a_vertical_fits_a_span_down_to_one_pitch(room, fits):
    requests = [(("a", "A"), 0, 0), (("b", "B"), 0, blocks.M3_PITCH + room)]
    if fits:
        assert assign_verticals(requests)[("b", "B")] == blocks.M3_PITCH
    else:
        with pytest.raises(RuleError, match="no room"):
            assign_verticals(requests)


@pytest.mark.parametrize("gap, shared", [(0, True), (-5, False)])
def test_channel_tracks_are_shared_down_to_the_met2_spacing(gap, shared):
    start = 1000 + 2 * blocks.PAD_X + R["m2.2"] + gap
    tracks = assign_channel({"A": (0, 1000), "B": (start, start + 1000)})
    assert (tracks["A"] == tracks["B"]) is shared


# bad blocks

@pytest.mark.parametrize("instances, pins, rule", [
    ([wire("a", "inv_1", "x", "y"), wire("a", "inv_1", "y", "z")], (), "two instances"),
    ([Instance("a", "inv_1", {"A": "x", "Z": "y", "VDD": "VDD", "VSS": "VSS"})], (), "no port Z"),
    ([Instance("a", "inv_1", {"A": "x", "VDD": "VDD", "VSS": "VSS"})], (), "leaves Y"),
    ([wire("a", "inv_1", "x", "y")], ("q",), "pin q"),
    ([Instance("a", "inv_1", {"A": "x", "Y": "y", "VDD": "VSS", "VSS": "VSS"})], ("x",), "rail VDD"),
])
def test_bad_blocks_are_refused(layout, instances, pins, rule):
    with pytest.raises(RuleError, match=rule):
        logic_row(layout, "bad", instances, pins)


# the blocks

@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_blocks_label_their_pins_on_metal(layout, name):
    block = blocks.block(layout, name)
    found = {**labels(block.cell, "met1"), **labels(block.cell, "met2")}
    assert set(found) == set(blocks.BLOCKS[name][1])
    for pin, (metal, _) in block.ports.items():
        assert on_metal(block.cell, metal, found[pin]), pin


@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_blocks_hold_as_many_transistors_as_their_schematics(layout, name):
    counts = build.transistors(sorted(Path("schematics").glob("*.spice")))
    assert blocks.block(layout, name).transistors == counts[name]


def test_a_tie_lands_on_its_rail(layout):
    block = logic_row(layout, "tie", [wire("a", "inv_1", "VDD", "y"), wire("b", "inv_1", "y", "z")], ("z",))
    assert "z" in block.ports


# capacitors

def test_capacitor_groups_need_a_net_of_the_cells(layout):
    with pytest.raises(RuleError, match="capacitors on q"):
        logic_row(layout, "caps", [wire("a", "inv_1", "x", "y")], ("x", "y"), caps=[blocks.Caps("q", 1, 4)])


def test_capacitor_groups_hold_their_units(layout):
    block = logic_row(layout, "caps", [wire("a", "inv_1", "x", "y"), wire("b", "inv_1", "y", "z")], ("x", "z"),
                      caps=[blocks.Caps("y", 3, 5), blocks.Caps("z", 1, 4)])
    capm = layout.layer(*blocks.tech.LAYERS["capm"])
    drawn = [it.shape().bbox().transformed(it.trans()) for it in block.cell.begin_shapes_rec(capm).each()]
    assert sorted(box.width() for box in drawn) == [4000] + [5000] * 3
    assert min(box.left for box in drawn) > block.bounds[0] + 2 * blocks.CAP_RISER
