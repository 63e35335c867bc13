import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from hilowell import blocks, build, logic, tech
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


# quiet nets

def crowded(tracks, quiet):
    """Quiet nets that share their track with another net or have one on a track beside them."""
    return sorted(net for net in quiet
                  if any(abs(tracks[other] - tracks[net]) <= 1 for other in tracks if other != net))


@pytest.mark.parametrize("tracks, quiet, found", [
    ({"q": 0, "a": 2}, ("q",), []),
    ({"q": 0, "a": 1}, ("q",), ["q"]),
    ({"a": 0, "q": 2}, ("q",), []),
    ({"a": 0, "q": 1}, ("q",), ["q"]),
    ({"q": 0, "a": 0}, ("q",), ["q"]),
    ({"q": 0, "r": 2, "a": 4}, ("q", "r"), []),
    ({"q": 0, "r": 1, "a": 3}, ("q", "r"), ["q", "r"]),
])
def test_a_quiet_net_needs_an_empty_track_on_either_side(tracks, quiet, found):
    assert crowded(tracks, quiet) == found


@pytest.mark.parametrize("quiet", [("A",), ("B",), ("A", "B"), ("B", "A")])
def test_quiet_nets_take_tracks_of_their_own(quiet):
    start = 1000 + 2 * blocks.PAD_X + R["m2.2"]
    spans = {"A": (0, 1000), "B": (start, start + 1000), "C": (0, 500), "D": (start, start + 500)}
    tracks = assign_channel(spans, quiet)
    assert [tracks[net] for net in quiet] == list(range(0, 2 * len(quiet), 2))
    assert crowded(tracks, quiet) == []


def test_a_quiet_net_without_a_span_takes_no_track():
    assert assign_channel({"A": (0, 1000)}, ("B",)) == {"A": 0}


@pytest.fixture
def channels(monkeypatch):
    """The spans, quiet nets and tracks of every channel that is drawn."""
    found = []

    def spy(spans, quiet=()):
        tracks = assign_channel(spans, quiet)
        found.append((spans, tuple(quiet), tracks))
        return tracks

    monkeypatch.setattr(blocks, "assign_channel", spy)
    return found


def channel_faults(block, tracks, quiet):
    """Tracks at and beside each quiet net's track that hold other met2 in the drawn block.

    Its own track must hold exactly one piece of met2, and the tracks beside it none.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    top = logic.logic_cell(layout, "inv_1").bounds[3]
    met2 = kdb.Region(block.cell.begin_shapes_rec(block.cell.layout().layer(*tech.LAYERS["met2"])))
    met2.merge()
    x0, _, x1, _ = block.bounds
    faults = []
    for net in quiet:
        for index in (tracks[net] - 1, tracks[net], tracks[net] + 1):
            y = top + blocks.CHANNEL_GAP + blocks.PAD_Y + index * blocks.CHANNEL_PITCH
            pieces = (met2 & kdb.Region(kdb.Box(x0, y - blocks.PAD_Y, x1, y + blocks.PAD_Y))).count()
            if index >= 0 and pieces != (1 if index == tracks[net] else 0):
                faults.append((net, index))
    return faults


def small_block(layout, quiet):
    instances = [wire("a", "inv_1", "x", "y"), wire("b", "nand2", "y", "x", "z"), wire("c", "inv_1", "z", "w"),
                 wire("d", "nor2", "y", "w", "v")]
    return logic_row(layout, "small", instances, ("x", "v"), quiet=quiet)


def test_a_quiet_net_is_drawn_alone_between_empty_tracks(layout, channels):
    block = small_block(layout, ("y",))
    assert crowded(channels[-1][2], ("y",)) == []
    assert channel_faults(block, channels[-1][2], ("y",)) == []


def test_a_net_drawn_without_its_quiet_tracks_is_found(layout, channels):
    block = small_block(layout, ())
    assert crowded(channels[-1][2], ("y",)) == ["y"]
    assert channel_faults(block, channels[-1][2], ("y",)) != []


def test_the_comparator_keeps_its_quiet_nets_apart(layout, channels):
    block = blocks.block(layout, "thcomp")
    spans, quiet, tracks = channels[-1]
    assert quiet == blocks.QUIET["thcomp"]
    assert set(quiet) <= set(spans)
    assert crowded(tracks, quiet) == []
    assert channel_faults(block, tracks, quiet) == []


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


def schematic_caps(path):
    """MIM units of a schematic, counted by top plate, bottom plate, W and L."""
    found = Counter()
    for line in open(path):
        words = line.split()
        if tech.MIM_MODEL in words:
            sizes = dict(word.split("=") for word in words if "=" in word)
            found[(words[1], words[2], float(sizes["w"]), float(sizes["l"]))] += 1
    return found


def block_caps(name):
    return Counter({(group.net, "VSS", group.side, group.side): group.units for group in blocks.CAPS.get(name, ())})


@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_block_capacitors_match_their_schematics(name):
    assert block_caps(name) == schematic_caps(f"schematics/{name}.spice")


@pytest.mark.parametrize("bug", ["side", "unit"])
def test_a_capacitor_that_differs_from_the_schematic_is_found(tmp_path, bug):
    text = Path("schematics/thcomp.spice").read_text()
    if bug == "side":
        line = re.search(r"^xc2 .*$", text, re.M).group(0)
        side = float(re.search(r" w=([0-9.]+)", line).group(1))
        changed = re.sub(r"=[0-9.]+", f"={side + 0.1:g}", line)
    else:
        line = re.search(r"^xc1_1 .*\n", text, re.M).group(0)
        changed = ""
    copy = tmp_path / "thcomp.spice"
    copy.write_text(f"* deliberate test bug: one capacitor {bug} differs\n" + text.replace(line, changed))
    assert block_caps("thcomp") != schematic_caps(copy)


def test_a_net_on_one_port_with_capacitors_gets_its_vertical(layout, monkeypatch):
    placed = []

    def spy(requests):
        found = assign_verticals(requests)
        placed.append(found)
        return found

    monkeypatch.setattr(blocks, "assign_verticals", spy)
    logic_row(layout, "one_port", [wire("a", "inv_1", "x", "y")], ("x",), caps=[blocks.Caps("y", 1, 1.0)])
    assert ("a", "Y") in placed[-1]
    logic_row(layout, "no_caps", [wire("a", "inv_1", "x", "y")], ("x",))
    assert ("a", "Y") not in placed[-1]
