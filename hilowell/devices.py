"""Transistors, taps and MIM units drawn in klayout.db, in nm."""

import os
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech
from .tech import RULES as R, RuleError


def write_gds(directory, name, draw):
    """Draw one cell into a fresh layout and write directory/gds/name.gds; returns its path."""
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    draw(layout)
    path = os.path.join(directory, "gds", f"{name}.gds")
    layout.write(path, kdb.SaveLayoutOptions())
    return path


class Canvas:
    """A cell with rectangle and label helpers on the kit's layers."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def layer(self, name):
        layer, datatype = tech.LAYERS[name]
        return self.layout.layer(layer, datatype)

    def rect(self, name, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise RuleError(f"empty {name} box ({x0}, {y0}, {x1}, {y1}) nm")
        for value in (x0, y0, x1, y1):
            if value % tech.GRID_NM:
                raise RuleError(f"x.1b: {name} edge at {value} nm is off the {tech.GRID_NM} nm grid")
        self.cell.shapes(self.layer(name)).insert(kdb.Box(x0, y0, x1, y1))
        return (x0, y0, x1, y1)

    def pin(self, name, text, box):
        """Label a port: a pin shape and its text on the metal's own purposes."""
        label, pin = tech.LABELS[name]
        x0, y0, x1, y1 = box
        self.cell.shapes(self.layout.layer(*pin)).insert(kdb.Box(x0, y0, x1, y1))
        centre = kdb.Trans((x0 + x1) // 2 // tech.GRID_NM * tech.GRID_NM,
                           (y0 + y1) // 2 // tech.GRID_NM * tech.GRID_NM)
        self.cell.shapes(self.layout.layer(*label)).insert(kdb.Text(text, centre))

    def place(self, child, x=0, y=0, mirror_x=False):
        """Place a child cell, optionally mirrored about its own y axis."""
        trans = kdb.Trans(x, y) * (kdb.Trans.M90 if mirror_x else kdb.Trans.R0)
        self.cell.insert(kdb.CellInstArray(child.cell_index(), trans))


def cut_positions(start, stop, size, space, enclosure):
    """Centred cut positions along [start, stop] with the given end enclosure."""
    room = stop - start - 2 * enclosure
    count = (room + space) // (size + space)
    if count < 1:
        raise RuleError(f"no room for a {size} nm cut in {stop - start} nm with {enclosure} nm enclosure")
    used = count * size + (count - 1) * space
    first = start + tech.snap_down((stop - start - used) // 2)
    return [first + index * (size + space) for index in range(count)]


def contact_column(canvas, x0, y0, x1, y1, bottom, enclosure_y):
    """A column of licons or mcons centred in a box, with cuts along y."""
    cut, space = (R["licon.1"], R["licon.2"]) if bottom == "licon" else (R["ct.1"], R["ct.2"])
    xc = x0 + tech.snap_down((x1 - x0 - cut) // 2)
    cuts = []
    for y in cut_positions(y0, y1, cut, space, enclosure_y):
        cuts.append(canvas.rect(bottom, xc, y, xc + cut, y + cut))
    return cuts


def contact_row(canvas, x0, y0, x1, y1, bottom, enclosure_x):
    cut, space = (R["licon.1"], R["licon.2"]) if bottom == "licon" else (R["ct.1"], R["ct.2"])
    yc = y0 + tech.snap_down((y1 - y0 - cut) // 2)
    cuts = []
    for x in cut_positions(x0, x1, cut, space, enclosure_x):
        cuts.append(canvas.rect(bottom, x, yc, x + cut, yc + cut))
    return cuts


@dataclass
class Mosfet:
    """A drawn transistor and the boxes that a cell wires to, in nm."""

    cell: object
    device: tech.Device
    w: int
    l: int
    fingers: int
    diff: tuple
    gates: list
    columns: list = field(default_factory=list)     # li over each source or drain
    gate_pad: tuple = None                           # li over the poly contact
    gate_metal: tuple = None                         # met1 over gate_pad
    source_bar: tuple = None                         # met1 joining the sources
    drain_bar: tuple = None                          # met2 joining the drains


SD_LENGTH = R["licon.5c"] + R["licon.1"] + R["licon.5c"]
DRAIN_STRIP = R["via.5a"] - (R["ct.1"] - R["via.1a"]) // 2   # met1 beyond the mcon, so via1 has via.5a


def mosfet(layout, device, w, l, fingers=1, gate_contact="top", metal=False, name=None):
    """Draw nfet_01v8 or pfet_01v8 with its diff at the origin.

    Fingers are vertical poly lines. Every source and drain column is
    contacted and covered in li, sources on even columns, and with metal
    each column also gets mcons under a met1 strip. The poly contact sits
    above ("top") or below ("bottom") the diff, or is left to the caller
    (None). Implants are drawn, wells are the caller's.
    """
    spec = tech.device(device)
    if not isinstance(fingers, int) or fingers < 1:
        raise RuleError(f"{device}: fingers must be a whole number of at least 1, not {fingers}")
    w_nm = tech.nm(w, f"{device} W")
    l_nm = tech.nm(l, f"{device} L")
    if w_nm < round(spec.w_min * 1000):
        raise RuleError(f"{device}: W {w} um is under the kit minimum of {spec.w_min} um (the model bins start there)")
    if l_nm < round(spec.l_min * 1000):
        raise RuleError(f"{device}: L {l} um is under the kit minimum of {spec.l_min} um (poly.1a)")
    if gate_contact not in ("top", "bottom", None):
        raise RuleError(f"{device}: gate contact must be 'top', 'bottom' or None, not {gate_contact!r}")

    canvas = Canvas(layout, name or f"{device}_w{w_nm}_l{l_nm}_f{fingers}")
    pitch = l_nm + SD_LENGTH
    length = fingers * l_nm + (fingers + 1) * SD_LENGTH
    diff = canvas.rect("diff", 0, 0, length, w_nm)
    implant = "nsdm" if spec.polarity == "n" else "psdm"
    canvas.rect(implant, -R["nsd.5a"], -R["nsd.5a"], length + R["nsd.5a"], w_nm + R["nsd.5a"])

    mos = Mosfet(canvas.cell, spec, w_nm, l_nm, fingers, diff, [])
    mcon_rows = []
    for column in range(fingers + 1):
        x = column * pitch
        cuts = contact_column(canvas, x, 0, x + SD_LENGTH, w_nm, "licon", R["licon.5a"])
        box = canvas.rect("li", cuts[0][0], cuts[0][1] - 85, cuts[0][2], cuts[-1][3] + 85)
        mos.columns.append(box)
        if metal:
            mcon_rows.append(contact_column(canvas, *box, "mcon", 0))
    li_top = max(box[3] for box in mos.columns)
    li_bottom = min(box[1] for box in mos.columns)

    end = R["poly.8"]
    for finger in range(fingers):
        x = SD_LENGTH + finger * pitch
        mos.gates.append((x, -end, x + l_nm, w_nm + end))

    # sources on a met1 bar away from the gate contact, drains on a met2 bar
    if metal:
        metal_bottom = mcon_rows[0][0][1] - R["m1.5"]
        metal_top = mcon_rows[0][-1][3] + R["m1.5"]
        bar_height = 290
        if gate_contact == "bottom":
            bar = (metal_top + R["m1.2"], metal_top + R["m1.2"] + bar_height)
        else:
            bar = (metal_bottom - R["m1.2"] - bar_height, metal_bottom - R["m1.2"])
        drains = []
        for column, mcons in enumerate(mcon_rows):
            x0, x1 = mcons[0][0], mcons[0][2]
            if column % 2:
                strip = canvas.rect("met1", x0 - DRAIN_STRIP, metal_bottom, x1 + DRAIN_STRIP, metal_top)
                drains.append(strip)
            else:
                canvas.rect("met1", x0 - R["m1.4"], min(metal_bottom, bar[0]), x1 + R["m1.4"], max(metal_top, bar[1]))
        first, last = mcon_rows[0][0], mcon_rows[-1][0]
        mos.source_bar = canvas.rect("met1", first[0] - R["m1.4"], bar[0], last[2] + R["m1.4"], bar[1])
        yc = tech.snap_down((metal_bottom + metal_top) // 2)
        half = R["via.1a"] // 2
        for strip in drains:
            xc = (strip[0] + strip[2]) // 2
            canvas.rect("via1", xc - half, yc - half, xc + half, yc + half)
        mos.drain_bar = canvas.rect("met2", drains[0][0], yc - 145, drains[-1][2], yc + 145)

    if gate_contact is None:
        for box in mos.gates:
            canvas.rect("poly", *box)
        return mos

    # poly contact row clear of the diff (licon.14), the column li (li.3) and the met1 (m1.2)
    cut = R["licon.1"]
    clearance = R["licon.14"] if spec.polarity == "n" else R["licon.9"]
    if gate_contact == "top":
        floor = max(w_nm + clearance, li_top + R["li.3"])
        if metal:
            floor = max(floor, metal_top + R["m1.2"] + R["m1.5"])
        cy0 = tech.snap_up(floor)
    else:
        ceiling = min(-clearance, li_bottom - R["li.3"])
        if metal:
            ceiling = min(ceiling, metal_bottom - R["m1.2"] - R["m1.5"])
        cy0 = tech.snap_down(ceiling) - cut
    pad_y0, pad_y1 = cy0 - R["licon.8a"], cy0 + cut + R["licon.8a"]
    extra = max(0, tech.snap_up(-(-(cut + 2 * R["licon.8"] - l_nm) // 2)))
    bar_x0 = mos.gates[0][0] - extra
    bar_x1 = mos.gates[-1][2] + extra
    for x0, _, x1, _ in mos.gates:
        canvas.rect("poly", x0, min(-end, pad_y0), x1, max(w_nm + end, pad_y1))
    canvas.rect("poly", bar_x0, pad_y0, bar_x1, pad_y1)
    cuts = contact_row(canvas, bar_x0, cy0, bar_x1, cy0 + cut, "licon", R["licon.8"])
    canvas.rect("npc", cuts[0][0] - R["licon.15"], cy0 - R["licon.15"],
                cuts[-1][2] + R["licon.15"], cy0 + cut + R["licon.15"])
    mos.gate_pad = canvas.rect("li", cuts[0][0] - 85, cy0, cuts[-1][2] + 85, cy0 + cut)
    if metal:
        x0, y0, x1, y1 = mos.gate_pad
        contact_row(canvas, x0, y0, x1, y1, "mcon", R["m1.4"])
        mos.gate_metal = canvas.rect("met1", x0, y0 - R["m1.5"], x1, y1 + R["m1.5"])
    return mos


def tap(layout, kind, length, name=None, with_metal=True):
    """A horizontal tap strip with licons, li and optionally mcons and met1.

    kind is "ptap" (p+ in a P-well or the substrate) or "ntap" (n+ in an
    N-well). The tap sits at y 0 to 410 nm. The implant is drawn, the well
    is the caller's.
    """
    if kind not in ("ptap", "ntap"):
        raise RuleError(f"unknown tap kind '{kind}': ptap or ntap")
    height = R["licon.7"] * 2 + R["licon.1"]
    if length < height:
        raise RuleError(f"{kind}: length {length} nm is under {height} nm (licon.7)")
    canvas = Canvas(layout, name or f"{kind}_{length}")
    canvas.rect("tap", 0, 0, length, height)
    implant = "psdm" if kind == "ptap" else "nsdm"
    canvas.rect(implant, -R["nsd.5a"], -R["nsd.5a"], length + R["nsd.5a"], height + R["nsd.5a"])
    cuts = contact_row(canvas, 0, 0, length, height, "licon", R["licon.7"])
    y0, y1 = cuts[0][1], cuts[0][3]
    canvas.rect("li", cuts[0][0] - 85, y0, cuts[-1][2] + 85, y1)
    if with_metal:
        mcons = contact_row(canvas, cuts[0][0] - 85, y0, cuts[-1][2] + 85, y1, "mcon", 0)
        canvas.rect("met1", mcons[0][0] - R["m1.5"], y0 - R["m1.5"], mcons[-1][2] + R["m1.5"], y1 + R["m1.5"])
    return canvas.cell


# capm.8 asks 0.1 um, but Magic measures from its via2 contact area, which is larger than the cut
MIM_VIA2_GAP = 200


@dataclass
class MimUnit:
    cell: object
    w: int
    l: int
    capm: tuple
    plate: tuple          # met3 bottom plate with its via2 landing strip
    landing: tuple        # where a via2 may land on the plate


def mim_unit(layout, w, l, name=None):
    """A cap_mim_m3_1 unit with its capm at the origin.

    The met3 bottom plate reaches past the capm's right edge far enough to
    take a via2 (capm.8). The top plate is contacted by a grid of via3 under
    a met4 pad of the capm's size.
    """
    w_nm = tech.nm(w, "MIM W")
    l_nm = tech.nm(l, "MIM L")
    for value, what in ((w_nm, "W"), (l_nm, "L")):
        if value < R["capm.1"]:
            raise RuleError(f"cap_mim_m3_1: {what} {value / 1000} um is under {R['capm.1'] / 1000} um (capm.1)")
    canvas = Canvas(layout, name or f"mim_w{w_nm}_l{l_nm}")
    capm = canvas.rect("capm", 0, 0, w_nm, l_nm)
    landing_x0 = w_nm + MIM_VIA2_GAP
    landing = (landing_x0, 0, landing_x0 + R["via2.1a"], l_nm)
    plate = canvas.rect("met3", -R["capm.3"], -R["capm.3"], landing[2] + R["via2.5"], l_nm + R["capm.3"])

    # top plate: via3 grid about 2 um apart, inside the capm (capm.4)
    inner = R["capm.4"]
    cut = R["via3.1"]
    xs = spread(inner, w_nm - inner - cut, 2000)
    ys = spread(inner, l_nm - inner - cut, 2000)
    for x in xs:
        for y in ys:
            canvas.rect("via3", x, y, x + cut, y + cut)
    canvas.rect("met4", 0, 0, w_nm, l_nm)
    return MimUnit(canvas.cell, w_nm, l_nm, capm, plate, landing)


def spread(first, last, step):
    """Cut origins from first to last, about step apart, on the grid."""
    if last <= first:
        return [tech.snap_down((first + last) // 2)]
    count = max(1, (last - first) // step) + 1
    return [tech.snap_down(first + (last - first) * index // (count - 1)) for index in range(count)]


def mim_capacitance_ff(w, l):
    """Area capacitance of one cap_mim_m3_1, as the kit's model computes it."""
    return tech.MIM_CAP_AREA_FF * (w + tech.MIM_DW_UM) * (l + tech.MIM_DW_UM)
