import math

import klayout.db as kdb
import pytest

from hilowell import devices, primitives, tech
from hilowell.tech import RuleError


def box_of(cell, name):
    layer, datatype = tech.LAYERS[name]
    return cell.bbox_per_layer(cell.layout().layer(layer, datatype))


def region_of(cell, name):
    layer, datatype = tech.LAYERS[name]
    region = kdb.Region(cell.begin_shapes_rec(cell.layout().layer(layer, datatype)))
    region.merge()
    return region


# kit and device names

def test_kit_accepts_sky130a():
    assert tech.kit("sky130A") == "sky130A"


def test_kit_refuses_an_unknown_name():
    with pytest.raises(RuleError, match="unknown kit 'nokit'"):
        tech.kit("nokit")


@pytest.mark.parametrize("name", ["nfet_01v8", "pfet_01v8"])
def test_device_knows_the_core_devices(name):
    assert tech.device(name).name == name


def test_device_refuses_an_unknown_name(layout):
    with pytest.raises(RuleError, match="unknown device 'nofet'"):
        tech.device("nofet")
    with pytest.raises(RuleError, match="unknown device 'nofet'"):
        devices.mosfet(layout, "nofet", 0.42, 0.15)


# width and length at the kit minimum

@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_width_at_the_minimum_passes(layout, device):
    assert devices.mosfet(layout, device, 0.42, 0.15).w == 420


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_width_under_the_minimum_fails(layout, device):
    with pytest.raises(RuleError, match=r"W 0\.415 um is under the kit minimum of 0\.42 um \(the model bins"):
        devices.mosfet(layout, device, 0.415, 0.15)


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_length_at_the_minimum_passes(layout, device):
    assert devices.mosfet(layout, device, 0.42, 0.15).l == 150


@pytest.mark.parametrize("device", ["nfet_01v8", "pfet_01v8"])
def test_length_under_the_minimum_fails(layout, device):
    with pytest.raises(RuleError, match=r"L 0\.145 um is under the kit minimum of 0\.15 um \(poly\.1a\)"):
        devices.mosfet(layout, device, 0.42, 0.145)


# the 5 nm grid

@pytest.mark.parametrize("value", [0.425, 1.0, 2.005])
def test_grid_values_pass(value):
    assert tech.nm(value) == round(value * 1000)


@pytest.mark.parametrize("value", [0.421, 0.424, 0.4205, 2.004])
def test_off_grid_values_fail(value):
    with pytest.raises(RuleError, match=r"x\.1b.*off the 5 nm grid"):
        tech.nm(value)


@pytest.mark.parametrize("w, l, what", [(0.421, 0.15, "W"), (0.419, 0.15, "W"),
                                         (0.42, 0.151, "L"), (0.42, 0.149, "L")])
def test_mosfet_off_grid_fails(layout, w, l, what):
    with pytest.raises(RuleError, match=rf"x\.1b: nfet_01v8 {what} .* off the 5 nm grid"):
        devices.mosfet(layout, "nfet_01v8", w, l)


def test_canvas_refuses_an_off_grid_edge(layout):
    canvas = devices.Canvas(layout, "grid")
    canvas.rect("met1", 0, 0, 420, 420)
    with pytest.raises(RuleError, match=r"x\.1b: met1 edge at 421 nm"):
        canvas.rect("met1", 0, 0, 421, 420)


# missing or garbled sizes

@pytest.mark.parametrize("w", [None, "0.42", math.nan])
def test_garbled_width_fails_with_a_rule_error(layout, w):
    with pytest.raises(RuleError):
        devices.mosfet(layout, "nfet_01v8", w, 0.15)


@pytest.mark.parametrize("fingers", [0, -1, 1.0, 2.5])
def test_bad_finger_count_fails(layout, fingers):
    with pytest.raises(RuleError, match="fingers must be a whole number of at least 1"):
        devices.mosfet(layout, "nfet_01v8", 0.42, 0.15, fingers=fingers)


# diff geometry

@pytest.mark.parametrize("device, w, l, fingers", [
    ("nfet_01v8", 0.42, 0.15, 1),
    ("nfet_01v8", 1.0, 0.5, 3),
    ("pfet_01v8", 0.84, 0.15, 2),
    ("pfet_01v8", 2.005, 1.0, 4),
])
def test_diff_box_size(layout, device, w, l, fingers):
    mos = devices.mosfet(layout, device, w, l, fingers=fingers)
    diff = box_of(mos.cell, "diff")
    assert diff.width() == round((l * fingers + (fingers + 1) * 0.29) * 1000)
    assert diff.height() == round(w * 1000)
    assert len(mos.gates) == fingers


# gate pad of a metal device

@pytest.mark.parametrize("device, w, l, fingers", [
    ("nfet_01v8", 1.595, 1.425, 2),
    ("nfet_01v8", 0.445, 1.6, 5),
    ("pfet_01v8", 3.365, 1.08, 2),
    ("pfet_01v8", 2.905, 1.04, 2),
    ("pfet_01v8", 3.77, 1.48, 2),
    ("nfet_01v8", 0.42, 0.15, 1),
])
@pytest.mark.parametrize("side", ["top", "bottom"])
def test_gate_pad_mcons_sit_inside_its_met1(layout, device, w, l, fingers, side):
    mos = devices.mosfet(layout, device, w, l, fingers=fingers, gate_contact=side, metal=True)
    x0, y0, x1, y1 = mos.gate_metal
    inner = kdb.Box(x0 + tech.RULES["m1.4"], y0 + tech.RULES["m1.5"], x1 - tech.RULES["m1.4"], y1 - tech.RULES["m1.5"])
    pad = region_of(mos.cell, "mcon") & kdb.Region(kdb.Box(x0, y0, x1, y1))
    assert not pad.is_empty()
    assert (pad - kdb.Region(inner)).is_empty()


# MIM unit

def test_mim_at_capm1_passes(layout):
    assert devices.mim_unit(layout, 1.0, 1.0).capm == (0, 0, 1000, 1000)


@pytest.mark.parametrize("w, l, what", [(0.995, 1.0, "W"), (1.0, 0.995, "L")])
def test_mim_under_capm1_fails(layout, w, l, what):
    with pytest.raises(RuleError, match=rf"{what} 0\.995 um is under 1\.0 um \(capm\.1\)"):
        devices.mim_unit(layout, w, l)


def test_mim_off_grid_fails(layout):
    with pytest.raises(RuleError, match=r"x\.1b: MIM W 2\.001 um"):
        devices.mim_unit(layout, 2.001, 2.0)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (6.6, 6.6), (2.5, 4.005)])
def test_mim_capm_has_the_requested_size(layout, w, l):
    capm = box_of(devices.mim_unit(layout, w, l).cell, "capm")
    assert (capm.width(), capm.height()) == (round(w * 1000), round(l * 1000))


# deep n-well island

INTERIOR = (0, 0, 5000, 4000)


@pytest.mark.parametrize("nw_net, pw_net", [
    (None, "VPW"), ("", "VPW"), ("  ", "VPW"),
    ("VNW", None), ("VNW", ""), ("VNW", "\t"),
])
def test_island_refuses_an_unnamed_well_net(layout, nw_net, pw_net):
    with pytest.raises(RuleError, match="tap net is unnamed"):
        primitives.dnw_island(layout, INTERIOR, nw_net, pw_net)


def test_island_refuses_both_wells_on_one_net(layout):
    with pytest.raises(RuleError, match="both on VNW, which shorts the island"):
        primitives.dnw_island(layout, INTERIOR, "VNW", "VNW")


@pytest.mark.parametrize("sub_net, cause", [("", "substrate tap net is unnamed"),
                                            ("VPW", "substrate ring is on the well net VPW")])
def test_island_refuses_a_bad_substrate_net(layout, sub_net, cause):
    with pytest.raises(RuleError, match=cause):
        primitives.dnw_island(layout, INTERIOR, "VNW", "VPW", sub_net=sub_net)


def test_island_names_its_rings(layout):
    island = primitives.dnw_island(layout, INTERIOR, "VNW", "VPW", sub_net="VSS")
    assert set(island.rings) == {"VNW", "VPW", "VSS"}


def test_island_off_grid_edge_fails(layout):
    with pytest.raises(RuleError, match=r"x\.1b: island edge at 4001 nm"):
        primitives.dnw_island(layout, (0, 0, 5000, 4001), "VNW", "VPW")


@pytest.mark.parametrize("size, fails", [(835, True), (840, False)])
def test_island_interior_against_nwell1(layout, size, fails):
    if fails:
        with pytest.raises(RuleError, match=r"nwell\.1"):
            primitives.dnw_island(layout, (0, 0, size, 4000), "VNW", "VPW")
    else:
        primitives.dnw_island(layout, (0, 0, size, 4000), "VNW", "VPW")


def test_island_nwell_ring_straddles_the_dnwell_edge(layout):
    island = primitives.dnw_island(layout, INTERIOR, "VNW", "VPW", sub_net="VSS")
    dnwell = region_of(island.cell, "dnwell")
    nwell = region_of(island.cell, "nwell")
    assert dnwell.count() == 1

    # every point from 1.03 um inside to 0.4 um outside the dnwell edge is N-well
    outside = dnwell.sized(tech.RULES["nwell.5a"])
    inside = dnwell.sized(-tech.RULES["nwell.5b"])
    assert (outside - inside - nwell).is_empty()
