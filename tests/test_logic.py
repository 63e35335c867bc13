import dataclasses

import pytest

from hilowell import logic, tech
from hilowell.rowcell import row_cell
from hilowell.tech import RuleError

from layout_probe import labels, on_metal


@pytest.mark.parametrize("name", sorted(logic.CELLS))
def test_logic_cells_label_their_ports_on_metal(layout, name):
    cell = logic.logic_cell(layout, name)
    found = {**labels(cell.cell, "met1"), **labels(cell.cell, "met2")}
    assert set(found) == set(logic.ports(name))
    for port, (metal, _) in cell.ports.items():
        assert on_metal(cell.cell, metal, found[port]), port


def test_logic_cells_share_their_height_and_rails(layout):
    drawn = [logic.logic_cell(layout, name) for name in logic.CELLS]
    assert len({(cell.bounds[1], cell.bounds[3]) for cell in drawn}) == 1
    for net in ("VDD", "VSS"):
        assert len({cell.rails[net][1::2] for cell in drawn}) == 1


def test_logic_schematics_hold_the_drawn_sizes():
    for name in (name for name in logic.CELLS if name not in logic.DRAWN_ONLY):
        lines = [line.split() for line in open(f"schematics/{name}.spice") if line.startswith("x")]
        drawn = sorted((tech.device(fet.device).model, fet.w, fet.l) for fet in logic.fets(name))
        written = sorted((words[5], float(words[6][2:]), float(words[7][2:])) for words in lines)
        assert drawn == written, name


def test_the_wells_are_tied_to_the_rails(layout):
    cell = logic.logic_cell(layout, "inv_1")
    met1 = set(labels(cell.cell, "met1"))
    assert met1 == {"VDD", "VSS"}
    with pytest.raises(RuleError, match="tied to its rail"):
        row_cell(layout, "well_pin", logic.fets("inv_1"), ("A", "Y", "VNW"), tie_wells=True)


@pytest.mark.parametrize("spare, fits", [(0, True), (-1, False)])
def test_a_cell_fits_a_frame_of_its_own_tracks_and_not_one_fewer(layout, spare, fits):
    own = row_cell(layout, "own", logic.fets("dffr"), logic.ports("dffr"), tie_wells=True, stagger=True).frame
    frame = dataclasses.replace(own, tracks=own.tracks + spare)
    if fits:
        row_cell(layout, "fits", logic.fets("dffr"), logic.ports("dffr"), frame=frame, tie_wells=True, stagger=True)
    else:
        with pytest.raises(RuleError, match="more than its frame"):
            row_cell(layout, "short", logic.fets("dffr"), logic.ports("dffr"), frame=frame, tie_wells=True, stagger=True)


def test_a_frame_too_low_for_the_pfets_is_refused(layout):
    frame = dataclasses.replace(logic.frame(), p_top=logic.frame().p_top - 5)
    with pytest.raises(RuleError, match="do not fit"):
        row_cell(layout, "low", logic.fets("inv_2"), logic.ports("inv_2"), frame=frame, tie_wells=True, stagger=True)


def test_an_unknown_logic_cell_is_refused():
    with pytest.raises(ValueError, match="no logic cell"):
        logic.fets("nokit_inv")


def test_the_ramp_switches_match_the_ramp_pair_of_the_comparator():
    text = open("schematics/thcomp.spice").read()
    body = text[text.index(".subckt ramp_pair"):text.index(".ends ramp_pair")]
    written = sorted((words[5], float(words[6][2:]), float(words[7][2:]))
                     for words in (line.split() for line in body.splitlines()) if words and words[0].startswith("xs")
                     or words and words[0].startswith("xr"))
    drawn = sorted((tech.device(fet.device).model, fet.w, fet.l) for fet in logic.fets("ramp_switches"))
    assert drawn == written


def test_the_flip_flop_needs_its_devices_staggered(layout):
    with pytest.raises(RuleError, match="cycle"):
        row_cell(layout, "aligned", logic.fets("dffr"), logic.ports("dffr"), tie_wells=True)
    cell = row_cell(layout, "staggered", logic.fets("dffr"), logic.ports("dffr"), tie_wells=True, stagger=True)
    assert cell.transistors == 22
