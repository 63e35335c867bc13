"""Cells of single-finger transistors in two rows with a routed channel.

Nfets sit in the lower row over a VSS rail and a VPW tap strip, pfets in
the upper row in an N-well under a VDD rail and a VNW tap strip. Gates face
the channel between the rows. A terminal on its row's rail reaches the rail
in li. Every other terminal rises or drops on a met1 vertical to a met2
track of its net, and the tracks are packed by a constrained left-edge
assignment. The layout is in nm, with the nfet diffs' lower edge at y 0.
"""

from dataclasses import dataclass

from . import devices, tech
from .devices import Canvas
from .tech import RULES as R, RuleError

RAIL_NETS = ("VDD", "VSS")
WELL_NETS = ("VNW", "VPW")

PTAP_Y = -900
VSS_RAIL = (-400, -110)
RAIL_GAP = 110             # diff edge to its rail
TAP_GAP = 490              # diff edge to its tap strip
TAP_HEIGHT = 2 * R["licon.7"] + R["licon.1"]
EDGE = 400                 # cell edge to the first device's origin
TAP_INSET = 180

VERTICAL = 260             # met1 vertical width, which also lands a via1 (via.4a)
ESCAPE = 200               # column centre to its vertical
TRACK = 260                # met2 track width (m2.4 on both sides of via1)
TRACK_PITCH = 460          # lets verticals from both rows meet tracks in order
TRACK_END = R["via2.1a"] // 2 + R["via2.5"]   # room for a via2 up from any vertical
PAD_REACH = R["via.1a"] // 2 + R["via.5a"]
SPACE = R["m1.2"]
CHANNEL_MARGIN = 200       # gate pads to the nearest track's via pad
DEVICE_GAP = 2 * (ESCAPE + VERTICAL // 2) - devices.SD_LENGTH + SPACE


@dataclass(frozen=True)
class Fet:
    """One transistor of a row cell, named as in the cell's schematic.

    The source column is drawn on the left and the drain on the right, so
    swapping d and s mirrors the device in its row.
    """

    name: str
    device: str
    w: float
    l: float
    d: str
    g: str
    s: str


@dataclass
class Terminal:
    net: str
    row: str               # "n" rises into the channel, "p" drops into it
    x: int                 # vertical's centre
    y: int                 # where the vertical starts
    fet: str = None
    pad: tuple = None      # what draw_pad joins to the vertical


@dataclass(frozen=True)
class Frame:
    """Heights that cells of one row share, so that they abut."""

    first_track: int
    tracks: int
    p_top: int = None      # rows left as the devices need them while None
    n_top: int = None      # highest nfet diff top
    p_bottom: int = None   # lowest pfet diff bottom


@dataclass
class RowCell:
    cell: object
    ports: dict            # port name to (layer, box)
    tracks: dict           # channel net to its met2 box
    bounds: tuple
    transistors: int
    frame: Frame = None
    rails: dict = None     # VDD and VSS to their met1 boxes


def envelope(frames):
    """The smallest frame that holds every one of frames."""
    return Frame(max(f.first_track for f in frames), max(f.tracks for f in frames),
                 max(f.p_top for f in frames), max(f.n_top for f in frames),
                 min(f.p_bottom for f in frames))


def check(fets, ports):
    names = set()
    for fet in fets:
        tech.device(fet.device)
        if fet.name in names:
            raise RuleError(f"row cell: two transistors are named {fet.name}")
        names.add(fet.name)
        for net in (fet.d, fet.g, fet.s):
            if not isinstance(net, str) or not net.strip():
                raise RuleError(f"row cell: {fet.name} has an unnamed terminal")
            if net in WELL_NETS:
                raise RuleError(f"row cell: {fet.name} wires a terminal to the well net {net}")
    nets = {net for fet in fets for net in (fet.d, fet.g, fet.s)}
    for port in ports:
        if port not in nets and port not in RAIL_NETS + WELL_NETS:
            raise RuleError(f"row cell: port {port} is on no transistor")


def assign_tracks(terminals):
    """Track index of each channel net, lowest first.

    A net whose n-row vertical lies within reach of another net's p-row
    vertical must take a lower track, or the two verticals would cross.
    """
    spans, below = {}, {}
    for t in terminals:
        low, high = spans.get(t.net, (t.x, t.x))
        spans[t.net] = (min(low, t.x), max(high, t.x))
        below.setdefault(t.net, set())
    reach = VERTICAL + SPACE
    for a in terminals:
        for b in terminals:
            if a.row == "n" and b.row == "p" and a.net != b.net and abs(a.x - b.x) < reach:
                below[b.net].add(a.net)
    track, placed = 0, {}
    while len(placed) < len(spans):
        right = None
        progress = False
        for net in sorted((n for n in spans if n not in placed), key=lambda n: (spans[n][0], n)):
            low, high = spans[net]
            if right is not None and low - TRACK_END < right + TRACK_END + R["m2.2"]:
                continue
            if any(other not in placed for other in below[net]):
                continue
            placed[net] = track
            right = high
            progress = True
        if not progress:
            waiting = sorted(n for n in spans if n not in placed)
            raise RuleError(f"row cell: the channel's verticals cross in a cycle among {', '.join(waiting)}")
        track += 1
    return placed


def row_cell(layout, name, fets, ports, frame=None, tie_wells=False, stagger=False):
    """Draw fets in two rows and route them; returns a RowCell.

    A frame fixes the channel and the rows' heights, and a cell that needs
    more than its frame is refused. With tie_wells the tap strips join the
    rails in met1, so the wells sit on VDD and VSS. A staggered cell takes
    more width and never a cycle of tracks.
    """
    check(fets, ports)
    canvas = Canvas(layout, name)
    rows = {"n": [], "p": []}
    for fet in fets:
        polarity = tech.device(fet.device).polarity
        side = "top" if polarity == "n" else "bottom"
        mos = devices.mosfet(layout, fet.device, fet.w, fet.l, gate_contact=side, name=f"{name}_{fet.name}")
        rows[polarity].append((fet, mos))
    if not rows["n"] or not rows["p"]:
        raise RuleError(f"row cell {name}: both rows need a transistor")

    # x of every device, each row from the left, or one after another in the
    # order given when staggered, so that no vertical meets the other row's
    origins = {}
    right = 0
    if stagger:
        drawn = {fet.name: mos for row in rows.values() for fet, mos in row}
        for fet in fets:
            origins[fet.name] = right
            right += drawn[fet.name].diff[2] + DEVICE_GAP
    else:
        for row in rows.values():
            x = 0
            for fet, mos in row:
                origins[fet.name] = x
                x += mos.diff[2] + DEVICE_GAP
            right = max(right, x)

    # terminals in device coordinates; x does not depend on the p row's height
    ends, terminals = [], []
    for polarity, row in rows.items():
        for fet, mos in row:
            device_ends, device_terminals = terminals_of(fet, mos, origins[fet.name], polarity)
            ends += device_ends
            terminals += device_terminals

    # a rail net that reaches the channel is tied to its rail past the last device
    ties = []
    for net, polarity in (("VDD", "p"), ("VSS", "n")):
        if any(t.net == net for t in terminals):
            ties.append(Terminal(net, polarity, right + VERTICAL // 2, 0))
            right += VERTICAL + SPACE
    tracks = assign_tracks(terminals + ties)

    n_top = max(mos.w for _, mos in rows["n"])
    gate_top = max(mos.gate_pad[3] + R["m1.5"] for _, mos in rows["n"])
    first_track = tech.snap_up(gate_top + CHANNEL_MARGIN + PAD_REACH)
    count = max(tracks.values()) + 1
    if frame is not None:
        if first_track > frame.first_track or count > frame.tracks:
            raise RuleError(f"row cell {name}: needs {count} tracks from y {first_track}, "
                            f"more than its frame's {frame.tracks} from y {frame.first_track}")
        first_track, count = frame.first_track, frame.tracks
    track_y = {net: first_track + index * TRACK_PITCH for net, index in tracks.items()}
    last = first_track + (count - 1) * TRACK_PITCH

    # p row: diff tops aligned, gate pads clear of the highest track's via pads
    p_top = tech.snap_up(max(last + PAD_REACH + SPACE - (mos.gate_pad[1] - R["m1.5"]) + mos.w
                             for _, mos in rows["p"]))
    p_bottom = min(p_top - mos.w for _, mos in rows["p"])
    if frame is not None and frame.p_top is not None:
        if p_top > frame.p_top or n_top > frame.n_top or p_bottom - (p_top - frame.p_top) < frame.p_bottom:
            raise RuleError(f"row cell {name}: its devices do not fit the frame's rows")
        p_top, n_top, p_bottom = frame.p_top, frame.n_top, frame.p_bottom
    used = Frame(first_track, count, p_top, n_top, p_bottom)
    lift = {fet.name: (0 if polarity == "n" else p_top - mos.w)
            for polarity, row in rows.items() for fet, mos in row}
    for row in rows.values():
        for fet, mos in row:
            canvas.place(mos.cell, origins[fet.name], lift[fet.name])
    vdd_rail = (p_top + RAIL_GAP, p_top + RAIL_GAP + VSS_RAIL[1] - VSS_RAIL[0])
    placed = [Terminal(t.net, t.row, t.x, t.y + lift[t.fet]) for t in terminals]
    placed += [Terminal(t.net, t.row, t.x, VSS_RAIL[1] if t.net == "VSS" else vdd_rail[0]) for t in ties]

    # pads on the devices, verticals and tracks
    for t in terminals:
        draw_pad(canvas, t, lift[t.fet])
    half, cut = VERTICAL // 2, R["via.1a"] // 2
    for t in placed:
        yc = track_y[t.net]
        if t.row == "n":
            canvas.rect("met1", t.x - half, t.y, t.x + half, yc + PAD_REACH)
        else:
            canvas.rect("met1", t.x - half, yc - PAD_REACH, t.x + half, t.y)

    # verticals of one net closer than a spacing share a bridge and their vias
    for net, yc in track_y.items():
        xs = sorted({t.x for t in placed if t.net == net})
        last_via = None
        for index, x in enumerate(xs):
            if index and x - xs[index - 1] < VERTICAL + SPACE:
                canvas.rect("met1", xs[index - 1] - half, yc - PAD_REACH, x + half, yc + PAD_REACH)
            if last_via is None or x - last_via >= R["via.1a"] + R["via.2"]:
                canvas.rect("via1", x - cut, yc - cut, x + cut, yc + cut)
                last_via = x
    track_boxes = {}
    for net, yc in track_y.items():
        xs = [t.x for t in placed if t.net == net]
        track_boxes[net] = canvas.rect("met2", min(xs) - TRACK_END, yc - TRACK // 2,
                                       max(xs) + TRACK_END, yc + TRACK // 2)

    # rail ends in li
    contact = R["licon.1"]
    for fet_name, net, cx0, cx1, cy0, cy1 in ends:
        y = lift[fet_name]
        if net == "VSS":
            low = VSS_RAIL[0] + R["m1.5"]
            canvas.rect("li", cx0, low, cx1, y + cy1)
            canvas.rect("mcon", cx0, low, cx1, low + contact)
        else:
            high = vdd_rail[1] - R["m1.5"] - contact
            canvas.rect("li", cx0, y + cy0, cx1, high + contact)
            canvas.rect("mcon", cx0, high, cx1, high + contact)

    # rails, taps, implants and wells
    x0, x1 = -EDGE, right + EDGE
    boxes = {"VSS": canvas.rect("met1", x0, VSS_RAIL[0], x1, VSS_RAIL[1]),
             "VDD": canvas.rect("met1", x0, vdd_rail[0], x1, vdd_rail[1])}
    ntap_y = p_top + TAP_GAP
    length = x1 - x0 - 2 * TAP_INSET
    ptap = devices.tap(layout, "ptap", length, name=f"{name}_ptap")
    ntap = devices.tap(layout, "ntap", length, name=f"{name}_ntap")
    canvas.place(ptap, x0 + TAP_INSET, PTAP_Y)
    canvas.place(ntap, x0 + TAP_INSET, ntap_y)
    met1 = layout.layer(*tech.LAYERS["met1"])
    for net, tap_cell, y in (("VPW", ptap, PTAP_Y), ("VNW", ntap, ntap_y)):
        box = tap_cell.bbox_per_layer(met1)
        boxes[net] = canvas.rect("met1", x0, y + box.bottom, x1, y + box.top)
    if tie_wells:
        canvas.rect("met1", x0, boxes["VPW"][3], x1, boxes["VSS"][1])
        canvas.rect("met1", x0, boxes["VDD"][3], x1, boxes["VNW"][1])
    grow = R["nsd.5a"]
    canvas.rect("nsdm", x0, -grow, x1, n_top + grow)
    canvas.rect("psdm", x0, p_bottom - grow, x1, p_top + grow)
    canvas.rect("psdm", x0, PTAP_Y - grow, x1, PTAP_Y + TAP_HEIGHT + grow)
    canvas.rect("nsdm", x0, ntap_y - grow, x1, ntap_y + TAP_HEIGHT + grow)
    nwell_bottom = p_bottom - R["difftap.8"]
    if nwell_bottom - n_top < R["difftap.9"]:
        raise RuleError(f"row cell {name}: the N-well comes within difftap.9 of the nfet row")
    nwell_top = ntap_y + TAP_HEIGHT + R["difftap.10"]
    canvas.rect("nwell", x0, nwell_bottom, x1, nwell_top)
    bounds = canvas.rect("boundary", x0, PTAP_Y - grow, x1, nwell_top)

    pins = {}
    for port in ports:
        if tie_wells and port in WELL_NETS:
            raise RuleError(f"row cell {name}: the well {port} is tied to its rail and has no pin of its own")
        if port in boxes:
            pins[port] = ("met1", boxes[port])
        elif port in track_boxes:
            pins[port] = ("met2", track_boxes[port])
        else:
            raise RuleError(f"row cell {name}: port {port} has no rail or track")
        canvas.pin(pins[port][0], port, pins[port][1])
    return RowCell(canvas.cell, pins, track_boxes, bounds, len(fets), used,
                   {"VDD": boxes["VDD"], "VSS": boxes["VSS"]})


def terminals_of(fet, mos, x0, row):
    """Rail ends and channel terminals of a device at x0, with y in its own frame.

    Source and drain columns escape sideways on met1, outward from the
    gate, so that their verticals clear the gate's.
    """
    rail = "VSS" if row == "n" else "VDD"
    ends, out = [], []
    for column, net, side in ((mos.columns[0], fet.s, -1), (mos.columns[1], fet.d, 1)):
        cx0, cy0, cx1, cy1 = column
        if net == rail:
            ends.append((fet.name, net, x0 + cx0, x0 + cx1, cy0, cy1))
            continue
        mid = tech.snap_down((cy0 + cy1 - R["ct.1"]) // 2)
        start = mid - R["m1.5"] if row == "n" else mid + R["ct.1"] + R["m1.5"]
        out.append(Terminal(net, row, x0 + (cx0 + cx1) // 2 + side * ESCAPE, start, fet.name, ("column", x0 + cx0, x0 + cx1, mid)))
    gx0, gy0, gx1, gy1 = mos.gate_pad
    gc = x0 + tech.snap_down((gx0 + gx1) // 2)
    start = gy0 - R["m1.5"] if row == "n" else gy1 + R["m1.5"]
    out.append(Terminal(fet.g, row, gc, start, fet.name, ("gate", gc, gy0, gy1)))
    return ends, out


def draw_pad(canvas, t, lift):
    """The mcon and met1 that join a column or a gate pad to its vertical."""
    cut = R["ct.1"]
    half = VERTICAL // 2
    kind = t.pad[0]
    if kind == "gate":
        _, gc, gy0, gy1 = t.pad
        canvas.rect("mcon", gc - cut // 2, lift + gy0, gc - cut // 2 + cut, lift + gy1)
        canvas.rect("met1", gc - half, lift + gy0 - R["m1.5"], gc + half, lift + gy1 + R["m1.5"])
        return
    _, cx0, cx1, mid = t.pad
    canvas.rect("mcon", cx0, lift + mid, cx1, lift + mid + cut)
    canvas.rect("met1", min(t.x - half, cx0 - R["m1.4"]), lift + mid - R["m1.5"],
                max(t.x + half, cx1 + R["m1.4"]), lift + mid + cut + R["m1.5"])
