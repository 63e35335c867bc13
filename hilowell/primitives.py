"""Layout primitives built from the devices."""

from dataclasses import dataclass

from . import tech
from .devices import Canvas, cut_positions
from .tech import RULES as R, RuleError

TAP_WIDTH = 2 * R["licon.7"] + R["licon.1"]
PWELL_GAP = 500            # interior edge to the P-well tap ring
WELL_GAP = 400             # P-well tap ring to the N-well ring
NWELL_RING = 1600          # N-well ring width, of which 1100 lies over the dnwell
DNW_INSIDE = 1100
NTAP_INSET = 300           # N-well ring's inner edge to its tap ring
SUB_GAP = 600              # N-well ring to the substrate tap ring


@dataclass
class Island:
    cell: object
    interior: tuple
    dnwell: tuple
    rings: dict            # net name to the met1 ring's outer box and width


def tap_ring(canvas, kind, box):
    """A closed tap ring of TAP_WIDTH inside box, contacted up to met1."""
    x0, y0, x1, y1 = box
    width = TAP_WIDTH
    sides = [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
             (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]
    implant = "psdm" if kind == "ptap" else "nsdm"
    grow = R["nsd.5a"]
    for sx0, sy0, sx1, sy1 in sides:
        canvas.rect("tap", sx0, sy0, sx1, sy1)
        canvas.rect(implant, sx0 - grow, sy0 - grow, sx1 + grow, sy1 + grow)

    # cuts along the horizontal sides, then the vertical sides between them
    enclosure = R["licon.7"]
    for cut, space, layer in ((R["licon.1"], R["licon.2"], "licon"), (R["ct.1"], R["ct.2"], "mcon")):
        for y in (y0 + enclosure, y1 - enclosure - cut):
            for x in cut_positions(x0, x1, cut, space, enclosure):
                canvas.rect(layer, x, y, x + cut, y + cut)
        for x in (x0 + enclosure, x1 - enclosure - cut):
            for y in cut_positions(y0 + width, y1 - width, cut, space, space // 2 // 5 * 5):
                canvas.rect(layer, x, y, x + cut, y + cut)

    for layer, inset in (("li", 40), ("met1", 60)):
        for sx0, sy0, sx1, sy1 in ring_sides((x0 + inset, y0 + inset, x1 - inset, y1 - inset), width - 2 * inset):
            canvas.rect(layer, sx0, sy0, sx1, sy1)
    return (x0 + 60, y0 + 60, x1 - 60, y1 - 60), width - 120


def ring_sides(box, width):
    x0, y0, x1, y1 = box
    return [(x0, y0, x1, y0 + width), (x0, y1 - width, x1, y1),
            (x0, y0, x0 + width, y1), (x1 - width, y0, x1, y1)]


def grow(box, amount):
    return (box[0] - amount, box[1] - amount, box[2] + amount, box[3] + amount)


def dnw_island(layout, interior, nw_net, pw_net, sub_net=None, name="dnw_island"):
    """A deep n-well island around an interior box given in nm.

    The interior is isolated P-well on pw_net, tapped by a ring. The dnwell
    is ringed by N-well on nw_net with its own tap ring, and with sub_net
    named, by a substrate tap ring outside. Contents may put N-well strips
    anywhere in the interior; they join the island's N-well through the
    dnwell.
    """
    for net, what in ((nw_net, "N-well"), (pw_net, "P-well")):
        if not isinstance(net, str) or not net.strip():
            raise RuleError(f"dnw_island: the {what} tap net is unnamed; every well tap needs a net")
    if nw_net == pw_net:
        raise RuleError(f"dnw_island: the N-well and P-well taps are both on {nw_net}, which shorts the island")
    if sub_net is not None and (not isinstance(sub_net, str) or not sub_net.strip()):
        raise RuleError("dnw_island: the substrate tap net is unnamed; give a net or no substrate ring")
    if sub_net in (nw_net, pw_net):
        raise RuleError(f"dnw_island: the substrate ring is on the well net {sub_net}")
    x0, y0, x1, y1 = interior
    for value in interior:
        if value % tech.GRID_NM:
            raise RuleError(f"x.1b: island edge at {value} nm is off the {tech.GRID_NM} nm grid")
    if x1 - x0 < R["nwell.1"] or y1 - y0 < R["nwell.1"]:
        raise RuleError("dnw_island: the interior is smaller than one N-well width (nwell.1)")

    canvas = Canvas(layout, name)
    rings = {}
    pwell_ring = grow(interior, PWELL_GAP + TAP_WIDTH)
    rings[pw_net] = tap_ring(canvas, "ptap", pwell_ring)

    nwell_in = grow(pwell_ring, WELL_GAP)
    nwell_out = grow(nwell_in, NWELL_RING)
    for side in ring_sides(nwell_out, NWELL_RING):
        canvas.rect("nwell", *side)
    dnwell = canvas.rect("dnwell", *grow(nwell_in, DNW_INSIDE))
    rings[nw_net] = tap_ring(canvas, "ntap", grow(nwell_in, NTAP_INSET + TAP_WIDTH))
    outer = nwell_out
    if sub_net is not None:
        outer = grow(nwell_out, SUB_GAP + TAP_WIDTH)
        rings[sub_net] = tap_ring(canvas, "ptap", outer)
    canvas.rect("boundary", *outer)
    return Island(canvas.cell, interior, dnwell, rings)
