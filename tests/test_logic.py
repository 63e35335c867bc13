import dataclasses
import tomllib
from pathlib import Path

import pytest

from hilowell import build, logic, tech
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


# drawn cells against their schematics

SCHEMATICS = sorted(Path("schematics").glob("*.spice"))


def subcircuits(paths):
    """Ports and instance lines of every subcircuit in the schematics."""
    found, name = {}, None
    for path in paths:
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                if words[1] in found:
                    raise ValueError(f"{words[1]} is defined twice")
                name = words[1]
                found[name] = (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name is not None and words[0][0] in "xX":
                found[name][1].append(words)
    return found


def flatten(name, circuits, nets=None, found=None):
    """Transistors of a subcircuit through its instances, by instance name.

    Each is (model, W, L, gate, drain and source in either order, bulk). A
    nested transistor keeps only its own name, so a name used twice fails.
    """
    nets, found = nets or {}, {} if found is None else found
    for words in circuits[name][1]:
        terminals = [nets.get(word, word) for word in words[1:] if "=" not in word]
        if build.MOSFET.match(terminals[-1]):
            drain, gate, source, bulk, model = terminals
            sizes = dict(word.split("=") for word in words if "=" in word)
            if words[0][1:] in found:
                raise ValueError(f"{name} holds two transistors named {words[0][1:]}")
            found[words[0][1:]] = (model, float(sizes["w"]), float(sizes["l"]), gate,
                                   tuple(sorted((drain, source))), bulk)
        elif terminals[-1] in circuits:
            child = terminals[-1]
            if len(terminals) - 1 != len(circuits[child][0]):
                raise ValueError(f"{words[0]} in {name} does not connect every port of {child}")
            flatten(child, circuits, dict(zip(circuits[child][0], terminals[:-1])), found)
        else:
            raise ValueError(f"{name} holds {words[0]}, which is neither a transistor nor a subcircuit")
    return found


def drawn(name):
    bulks = {"nfet": "VSS", "pfet": "VDD"}
    return {fet.name: (tech.device(fet.device).model, fet.w, fet.l, fet.g, tuple(sorted((fet.d, fet.s))),
                       bulks[fet.device[:4]]) for fet in logic.fets(name)}


def written(name, paths=SCHEMATICS):
    circuits = subcircuits(paths)
    return circuits[name][0], flatten(name, circuits)


@pytest.mark.parametrize("name", sorted(logic.CELLS))
def test_logic_cells_match_their_schematics_device_by_device(name):
    home = "thcomp" if name in logic.DRAWN_ONLY else name
    assert name in subcircuits([Path(f"schematics/{home}.spice")])
    assert written(name) == (list(logic.ports(name)), drawn(name))


def test_the_drawn_only_parts_have_no_schematic_or_layout_of_their_own(tmp_path):
    assert set(logic.DRAWN_ONLY) == {"ramps", "compare"}
    for name in logic.DRAWN_ONLY:
        assert not Path(f"schematics/{name}.spice").exists()
    (tmp_path / "gds").mkdir()
    built = {Path(path).stem for path in logic.build(str(tmp_path))}
    assert built == set(logic.CELLS) - set(logic.DRAWN_ONLY)


def test_the_library_holds_every_logic_cell_with_its_ports():
    config = tomllib.loads(Path("signoff/bbgen.toml").read_text())
    listed = {cell["name"]: cell["ports"].split() for cell in config["cell"]}
    for name in logic.CELLS:
        if name in logic.DRAWN_ONLY:
            assert name not in config["library"]["cells"] and name not in listed
        else:
            assert name in config["library"]["cells"] and listed[name] == list(logic.ports(name)), name


# each a deliberate test bug in a copy of the comparator's schematic, which the match must find
@pytest.mark.parametrize("name, line, bug", [
    ("ramps", "xdummy V2 STOPN V2 VSS", "xdummy V2 STOP V2 VSS"),
    ("ramps", "xs1 k1 LN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15",
     "xs1 k1 LN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.3"),
    ("ramps", "xc1 V1 DONE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15\n", ""),
    ("ramps", ".subckt ramps LN NONE STOP STOPN DONE V1 V2", ".subckt ramps LN NONE STOP STOPN DONE V2 V1"),
    ("compare", "xsa A B CKN oa ob VDD VSS strongarm", "xsa B A CKN oa ob VDD VSS strongarm"),
    ("compare", "xaop YA oa_n VDD VDD", "xaop YB oa_n VDD VDD"),
    ("compare", "xbn ob_n ob VSS VSS sky130_fd_pr__nfet_01v8", "xbn ob_n ob VSS VDD sky130_fd_pr__nfet_01v8"),
    ("compare", "xbop YB ob_n VDD VDD sky130_fd_pr__pfet_01v8 w=1.68",
     "xbop YB ob_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84"),
])
def test_a_drawn_part_that_differs_from_its_subcircuit_is_found(tmp_path, name, line, bug):
    text = Path("schematics/thcomp.spice").read_text()
    assert line in text
    copy = tmp_path / "thcomp.spice"
    copy.write_text(f"* deliberate test bug: {line.strip()} becomes {bug.strip() or 'nothing'}\n" + text.replace(line, bug))
    paths = [copy if path.name == "thcomp.spice" else path for path in SCHEMATICS]
    assert written(name, paths) != (list(logic.ports(name)), drawn(name))


def test_a_subcircuit_defined_twice_fails(tmp_path):
    for name in ("one", "two"):
        (tmp_path / f"{name}.spice").write_text(".subckt inv_1 A Y VDD VSS\n.ends inv_1\n")
    with pytest.raises(ValueError, match="inv_1 is defined twice"):
        subcircuits(sorted(tmp_path.glob("*.spice")))


def test_a_transistor_name_used_twice_in_a_part_fails():
    nfet = ["sky130_fd_pr__nfet_01v8", "w=1", "l=1"]
    circuits = {"top": (["A"], [["xa", "A", "inner"], ["xn", "A", "A", "VSS", "VSS", *nfet]]),
                "inner": (["B"], [["xn", "B", "B", "VSS", "VSS", *nfet]])}
    with pytest.raises(ValueError, match="two transistors named n"):
        flatten("top", circuits)


def test_an_instance_short_of_a_port_fails():
    circuits = {"top": (["A"], [["xa", "A", "inner"]]), "inner": (["B", "C"], [])}
    with pytest.raises(ValueError, match="does not connect every port of inner"):
        flatten("top", circuits)


def test_a_part_with_another_device_fails():
    circuits = {"top": (["A"], [["xc", "A", "VSS", "sky130_fd_pr__cap_mim_m3_1", "w=1", "l=1"]])}
    with pytest.raises(ValueError, match="neither a transistor nor a subcircuit"):
        flatten("top", circuits)


def test_the_flip_flop_needs_its_devices_staggered(layout):
    with pytest.raises(RuleError, match="cycle"):
        row_cell(layout, "aligned", logic.fets("dffr"), logic.ports("dffr"), tie_wells=True)
    cell = row_cell(layout, "staggered", logic.fets("dffr"), logic.ports("dffr"), tie_wells=True, stagger=True)
    assert cell.transistors == 22
