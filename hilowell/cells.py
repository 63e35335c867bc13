"""The own inverter, the critical-path replica and the island that holds it with the sensors."""

import os
from dataclasses import dataclass

import klayout.db as kdb

from . import devices, sensors, sweep, tech
from .devices import Canvas
from .primitives import dnw_island
from .tech import RULES as R, RuleError

INVERTER_WN = 0.42
INVERTER_WP = 0.84
INVERTER_L = 0.15

# inverter rows, y in nm from the nfet diff's lower edge
PTAP_Y = -900
VSS_RAIL = (-400, -110)
GATE_CUT_Y = 630
LINK = (570, 860)          # met1 track of the input and output wires
A_PAD = (70, 540, 330, 890)
PFET_Y = GATE_CUT_Y + R["licon.1"] + R["licon.9"]
VDD_RAIL = (1985, 2275)
NTAP_Y = 2365
NWELL_Y0 = 800
EDGE = 190                 # cell edge to the diff, left and right
TAP_INSET = 180            # tap end to the cell edge, so the well encloses it


@dataclass
class Replica:
    stages: int = 40
    columns: int = 8
    mim: float = 6.27           # capm side, um
    reserve: float = 12.0       # island band kept for the sensors, um

    @property
    def tap(self):
        """The stage whose output is the TAP port."""
        return self.stages // 2


REPLICA = Replica()


def inverter(layout, width=None, name="inverter", labels=True):
    """The minimum inverter with its own well taps, rails and link track.

    The cell spans x from -EDGE to width - EDGE. Rails, wells and implants
    run its full width so that cells abut, and the met1 link track reaches
    both edges once a neighbour's wires join it.
    """
    canvas = Canvas(layout, name)
    nfet = devices.mosfet(layout, "nfet_01v8", INVERTER_WN, INVERTER_L, gate_contact=None)
    pfet = devices.mosfet(layout, "pfet_01v8", INVERTER_WP, INVERTER_L, gate_contact=None)
    diff_length = nfet.diff[2]
    if width is None:
        width = diff_length + 2 * EDGE
    x0, x1 = -EDGE, width - EDGE
    canvas.place(nfet.cell, 0, 0)
    canvas.place(pfet.cell, 0, PFET_Y)
    top = PFET_Y + pfet.w

    # gate: one poly line through both devices, contact to the source side
    gate_x0, _, gate_x1, _ = nfet.gates[0]
    cut = R["licon.1"]
    cut_x0 = 100
    canvas.rect("poly", gate_x0, -R["poly.8"], gate_x1, top + R["poly.8"])
    canvas.rect("poly", cut_x0 - R["licon.8"], GATE_CUT_Y - R["licon.8a"], gate_x1, GATE_CUT_Y + cut + R["licon.8a"])
    canvas.rect("licon", cut_x0, GATE_CUT_Y, cut_x0 + cut, GATE_CUT_Y + cut)
    canvas.rect("npc", cut_x0 - R["licon.15"], GATE_CUT_Y - R["licon.15"],
                cut_x0 + cut + R["licon.15"], GATE_CUT_Y + cut + R["licon.15"])
    canvas.rect("li", cut_x0, GATE_CUT_Y - R["li.5"], cut_x0 + cut, GATE_CUT_Y + cut + R["li.5"])
    canvas.rect("mcon", cut_x0, GATE_CUT_Y, cut_x0 + cut, GATE_CUT_Y + cut)
    a_pad = canvas.rect("met1", *A_PAD)

    # sources to the rails through their li columns
    source_n, drain_n = nfet.columns
    source_p, drain_p = [(c[0], c[1] + PFET_Y, c[2], c[3] + PFET_Y) for c in pfet.columns]
    cx0, cx1 = source_n[0], source_n[2]
    vss_cut = VSS_RAIL[0] + R["m1.5"]
    canvas.rect("li", cx0, vss_cut, cx1, source_n[3])
    canvas.rect("mcon", cx0, vss_cut, cx1, vss_cut + cut)
    vdd_cut = VDD_RAIL[1] - R["m1.5"] - cut
    canvas.rect("li", cx0, source_p[1], cx1, vdd_cut + cut)
    canvas.rect("mcon", cx0, vdd_cut, cx1, vdd_cut + cut)
    vss = canvas.rect("met1", x0, VSS_RAIL[0], x1, VSS_RAIL[1])
    vdd = canvas.rect("met1", x0, VDD_RAIL[0], x1, VDD_RAIL[1])

    # drains joined on a met1 strap, which is the output
    dx0, dx1 = drain_n[0], drain_n[2]
    low = (drain_n[1] + drain_n[3]) // 2 - cut // 2 // 5 * 5
    canvas.rect("mcon", dx0, low, dx1, low + cut)
    high = (drain_p[1] + drain_p[3]) // 2 - cut // 2 // 5 * 5
    canvas.rect("mcon", dx0, high, dx1, high + cut)
    y_strap = canvas.rect("met1", dx0 - R["m1.4"], low - R["m1.5"], dx1 + R["m1.4"], high + cut + R["m1.5"])

    # well taps and wells
    tap_length = width - 2 * TAP_INSET
    ptap = devices.tap(layout, "ptap", tap_length, name=f"{name}_ptap")
    ntap = devices.tap(layout, "ntap", tap_length, name=f"{name}_ntap")
    canvas.place(ptap, x0 + TAP_INSET, PTAP_Y)
    canvas.place(ntap, x0 + TAP_INSET, NTAP_Y)
    tap_height = 2 * R["licon.7"] + cut
    vpw = tap_rail(ptap, x0, x1, PTAP_Y)
    vnw = tap_rail(ntap, x0, x1, NTAP_Y)
    canvas.rect("met1", *vpw)
    canvas.rect("met1", *vnw)
    nwell_top = NTAP_Y + tap_height + R["difftap.10"]
    canvas.rect("nwell", x0, NWELL_Y0, x1, nwell_top)
    canvas.rect("nsdm", x0, -R["nsd.5a"], x1, nfet.w + R["nsd.5a"])
    canvas.rect("psdm", x0, PFET_Y - R["nsd.5a"], x1, top + R["nsd.5a"])
    canvas.rect("psdm", x0, PTAP_Y - R["nsd.5a"], x1, PTAP_Y + tap_height + R["nsd.5a"])
    canvas.rect("nsdm", x0, NTAP_Y - R["nsd.5a"], x1, NTAP_Y + tap_height + R["nsd.5a"])
    canvas.rect("boundary", x0, PTAP_Y - R["nsd.5a"], x1, nwell_top)

    if labels:
        canvas.pin("met1", "A", a_pad)
        canvas.pin("met1", "Y", y_strap)
        canvas.pin("met1", "VDD", vdd)
        canvas.pin("met1", "VSS", vss)
        canvas.pin("met1", "VNW", vnw)
        canvas.pin("met1", "VPW", vpw)
    return canvas.cell, {"a": a_pad, "y": y_strap, "vss": vss, "vdd": vdd, "vpw": vpw, "vnw": vnw,
                         "x0": x0, "x1": x1}


def tap_rail(tap_cell, x0, x1, y):
    """The met1 rail over a tap strip, widened to the cell's full width."""
    met1 = tap_cell.layout().layer(*tech.LAYERS["met1"])
    box = tap_cell.bbox_per_layer(met1)
    return (x0, y + box.bottom, x1, y + box.top)


def stage_pitch(mim_nm):
    """Tile pitch in x and y: MIM bottom plates 1.2 um apart (capm.2b, capm.11)."""
    plate_x = R["capm.3"] + mim_nm + devices.MIM_VIA2_GAP + R["via2.1a"] + R["via2.5"]
    plate_y = mim_nm + 2 * R["capm.3"]
    return plate_x + R["capm.2b"], plate_y + R["capm.2b"]


MIM_X0 = 900               # capm's lower-left corner in a stage
MIM_Y0 = -860


def stage(layout, mim_nm, name="replica_stage"):
    """One replica stage: the inverter, its MIM load above it and the link wires."""
    pitch_x, _ = stage_pitch(mim_nm)
    canvas = Canvas(layout, name)
    cell, pins = inverter(layout, width=pitch_x, name=f"{name}_inverter", labels=False)
    canvas.place(cell)
    x0, x1 = pins["x0"], pins["x1"]
    canvas.rect("met1", x0, LINK[0], pins["a"][2], LINK[1])
    canvas.rect("met1", pins["y"][0], LINK[0], x1, LINK[1])

    mim = devices.mim_unit(layout, mim_nm / 1000, mim_nm / 1000, name=f"{name}_mim")
    canvas.place(mim.cell, MIM_X0, MIM_Y0)
    xc = MIM_X0 + (mim.landing[0] + mim.landing[2]) // 2
    yc = (LINK[0] + LINK[1]) // 2
    if xc + R["via2.1a"] // 2 + R["via2.5"] > x1:
        raise RuleError("replica stage: the MIM landing falls outside the stage")
    via_stack(canvas, xc, yc, top="met3")
    return canvas.cell, pins, mim


def via_stack(canvas, xc, yc, top, bottom="met1"):
    """Stacked vias from bottom to top centred at (xc, yc), with met2 and met3 pads."""
    half = R["via.1a"] // 2
    if bottom == "met1":
        canvas.rect("via1", xc - half, yc - half, xc + half, yc + half)
    pad = R["via2.1a"] // 2 + R["via2.5"]
    canvas.rect("met2", xc - pad, yc - pad, xc + pad, yc + pad)
    half = R["via2.1a"] // 2
    canvas.rect("via2", xc - half, yc - half, xc + half, yc + half)
    if top == "met4":
        pad = 250
        canvas.rect("met3", xc - pad, yc - pad, xc + pad, yc + pad)
        half = R["via3.1"] // 2
        canvas.rect("via3", xc - half, yc - half, xc + half, yc + half)


def via1_row(canvas, x0, y0, x1, y1):
    """via1 cuts along a met1 and met2 overlap that runs in x."""
    cut = R["via.1a"]
    yc = y0 + tech.snap_down((y1 - y0 - cut) // 2)
    for x in devices.cut_positions(x0, x1, cut, R["via.2"], R["via.5a"]):
        canvas.rect("via1", x, yc, x + cut, yc + cut)


CONNECTOR = 500            # row end to the connector's via
STRAP_WIDTH = 600
STRAP_SPACE = 400
STRAPS = ("VSS", "VDDR", "VPW", "VNW")
MIDDLE_WIRE = 200          # met2 from the middle tap down between the MIM plates
RAILS = {"VSS": VSS_RAIL, "VDDR": VDD_RAIL}


def replica(layout, params=REPLICA, name="replica", nets=("VNW", "VPW", "VSS"), with_sensors=False):
    """The loaded inverter chain in its deep n-well island.

    Stages run in rows of params.columns, left to right and back. Rails are
    gathered on met2 straps at the left, and the MIM top plates on a met4
    sheet tied to VSS. The middle stage's output leaves at the bottom as
    TAP. The island keeps a band of params.reserve um above the chain for
    the sensors, which with_sensors places there.
    """
    for value, what in ((params.stages, "stage count"), (params.columns, "column count")):
        if not isinstance(value, int) or value < 1:
            raise RuleError(f"replica: the {what} must be a whole number of at least 1, not {value!r}")
    if params.stages % 2:
        raise RuleError(f"replica: {params.stages} stages would invert the edge; use an even count")
    if params.stages % params.columns:
        raise RuleError(f"replica: {params.stages} stages do not fill rows of {params.columns}")
    mim_nm = tech.nm(params.mim, "MIM side")
    rows = params.stages // params.columns
    pitch_x, pitch_y = stage_pitch(mim_nm)
    canvas = Canvas(layout, name)
    tile, pins, mim = stage(layout, mim_nm, name=f"{name}_stage")

    for row in range(rows):
        for column in range(params.columns):
            if row % 2 == 0:
                canvas.place(tile, column * pitch_x, row * pitch_y)
            else:
                canvas.place(tile, column * pitch_x + pitch_x - 2 * EDGE, row * pitch_y, mirror_x=True)

    x_left = pins["x0"]
    x_right = params.columns * pitch_x - EDGE
    link_y = (LINK[0] + LINK[1]) // 2
    half_via = R["via.1a"] // 2
    m2_half = half_via + R["via.5a"]

    def row_end(x_end, direction, y):
        """A met1 stub from a row end out to a via1 and a met2 pad; returns the via's x."""
        xc = x_end + direction * CONNECTOR
        reach = xc + direction * (half_via + R["via.5a"])
        canvas.rect("met1", min(x_end, reach), y + LINK[0] - link_y, max(x_end, reach), y + LINK[1] - link_y)
        canvas.rect("via1", xc - half_via, y - half_via, xc + half_via, y + half_via)
        return xc

    for row in range(rows - 1):
        x_end, direction = (x_right, 1) if row % 2 == 0 else (x_left, -1)
        y_a = row * pitch_y + link_y
        y_b = y_a + pitch_y
        xc = row_end(x_end, direction, y_a)
        row_end(x_end, direction, y_b)
        canvas.rect("met2", xc - m2_half, y_a - m2_half, xc + m2_half, y_b + m2_half)

    # straps, left of the connectors
    strap_x = {}
    right = x_left - CONNECTOR - m2_half - STRAP_SPACE
    for net in STRAPS:
        strap_x[net] = (right - STRAP_WIDTH, right)
        right -= STRAP_WIDTH + STRAP_SPACE
    rail_x0 = strap_x[STRAPS[-1]][0]
    in_x = rail_x0 - STRAP_SPACE - m2_half

    rail_boxes = {"VSS": VSS_RAIL, "VDDR": VDD_RAIL}
    tap_rows = {}
    for net, pin in (("VPW", "vpw"), ("VNW", "vnw")):
        tap_rows[net] = (pins[pin][1], pins[pin][3])
    rail_boxes.update(tap_rows)
    for row in range(rows):
        y = row * pitch_y
        for net, (ry0, ry1) in rail_boxes.items():
            canvas.rect("met1", rail_x0, y + ry0, x_left, y + ry1)
            sx0, sx1 = strap_x[net]
            via1_row(canvas, sx0, y + ry0, sx1, y + ry1)

    # chain ends
    in_y = link_y
    canvas.rect("met1", in_x - m2_half, LINK[0], x_left, LINK[1])
    canvas.rect("via1", in_x - half_via, in_y - half_via, in_x + half_via, in_y + half_via)
    last = rows - 1
    out_y = last * pitch_y + link_y
    out_end, out_direction = (x_right, 1) if last % 2 == 0 else (x_left, -1)
    if out_direction < 0:
        raise RuleError("replica: the chain must end on the right; use an odd number of rows")
    out_x = row_end(out_end, 1, out_y)

    # middle tap: from its stage's landing pad to the tile edge, which runs in the gap
    # between the MIM plates of every row, and down out of the island on met2
    middle_row, order = divmod(params.tap - 1, params.columns)
    middle_y = middle_row * pitch_y + link_y
    landing_x = MIM_X0 + (mim.landing[0] + mim.landing[2]) // 2
    half_wire = MIDDLE_WIRE // 2
    if middle_row % 2 == 0:
        pad_x, middle_x = order * pitch_x + landing_x, (order + 1) * pitch_x - EDGE
    else:
        column = params.columns - 1 - order
        pad_x, middle_x = column * pitch_x + pitch_x - 2 * EDGE - landing_x, column * pitch_x - EDGE
    canvas.rect("met2", min(pad_x, middle_x - half_wire), middle_y - half_wire,
                max(pad_x, middle_x + half_wire), middle_y + half_wire)

    # island around it all, with room for the sensors above the chain
    top = last * pitch_y + MIM_Y0 + mim_nm + R["capm.3"]
    interior = (in_x - m2_half - 400, -1400, out_x + m2_half + 400,
                top + 400 + tech.nm(params.reserve, "reserve"))
    island = dnw_island(layout, interior, nets[0], nets[1], sub_net=nets[2], name=f"{name}_island")
    canvas.place(island.cell)

    # straps reach down to their own ring
    strap_top = last * pitch_y + VDD_RAIL[1] + 3000
    for net in STRAPS:
        sx0, sx1 = strap_x[net]
        if net in island.rings:
            (bx0, by0, bx1, by1), width = island.rings[net]
            canvas.rect("met2", sx0, by0, sx1, strap_top)
            via1_row(canvas, sx0, by0, sx1, by0 + width)
        else:
            canvas.rect("met2", sx0, -1200, sx1, strap_top)
        canvas.pin("met2", net, (sx0, strap_top - 1000, sx1, strap_top))

    # met4 sheet over the top plates, tied to the VSS strap in every row
    sx0, sx1 = strap_x["VSS"]
    for row in range(rows):
        via_stack(canvas, (sx0 + sx1) // 2, row * pitch_y + 3500, top="met4", bottom="met2")
    canvas.rect("met4", sx0, MIM_Y0, x_right, top - R["capm.3"])

    outer = layout.cell(island.cell.cell_index()).bbox()
    if with_sensors:
        band = (interior[0], top + 400, interior[2], interior[3])
        place_sensors(canvas, layout, band, strap_x["VSS"], strap_top, island, outer)

    # pins leave the island on met2
    in_wire = canvas.rect("met2", outer.left - 1000, in_y - m2_half, in_x + m2_half, in_y + m2_half)
    out_wire = canvas.rect("met2", out_x - m2_half, out_y - m2_half, outer.right + 1000, out_y + m2_half)
    canvas.pin("met2", "IN", (in_wire[0], in_wire[1], in_wire[0] + 1000, in_wire[3]))
    canvas.pin("met2", "OUT", (out_wire[2] - 1000, out_wire[1], out_wire[2], out_wire[3]))
    tap_wire = canvas.rect("met2", middle_x - half_wire, outer.bottom - 1000,
                           middle_x + half_wire, middle_y + half_wire)
    canvas.pin("met2", "TAP", (tap_wire[0], tap_wire[1], tap_wire[2], tap_wire[1] + 1000))
    return canvas.cell


SENSOR_INSET = 600         # band edge to the first sensor
SENSOR_GAP = 1400          # between the two sensors, over nwell.2a
PIN_REACH = 1000           # pins stand this far outside the island
RISER_WIDTH = 600          # met2 from the sensors' VNW and VDD rails
RISER_STEP = 1500          # between risers, from the sensor's right edge


def place_sensors(canvas, layout, band, vss_strap, strap_top, island, outer):
    """Both threshold sensors in the island's band, on VDD, with their rails tied.

    VSS comes up the replica's VSS strap, VPW from the P-well ring on met1,
    and VNW from the N-well ring and VDD from outside on met2 verticals. The
    launch and the two outputs leave on met3 over the band.
    """
    bx0, by0, bx1, by1 = band
    x = bx0 + SENSOR_INSET
    placed = {}
    for kind in ("n", "p"):
        rows = sensors.sensor(layout, kind)
        cx0, cy0, cx1, cy1 = rows.bounds
        dx, dy = x - cx0, by0 + SENSOR_INSET - cy0
        if dy + cy1 > by1 or x + cx1 - cx0 > bx1:
            raise RuleError(f"island: sensor_{kind} does not fit in the band kept above the replica")
        canvas.place(rows.cell, dx, dy)
        placed[kind] = (rows, dx, dy)
        x += cx1 - cx0 + SENSOR_GAP

    def moved(box, dx, dy):
        return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

    top = outer.top + PIN_REACH
    ring_vpw, _ = island.rings["VPW"]
    ring_vnw, width_vnw = island.rings["VNW"]
    half = RISER_WIDTH // 2
    wires = []
    for kind, (rows, dx, dy) in placed.items():
        rails = {net: moved(rows.ports[net][1], dx, dy) for net in ("VSS", "VDD", "VPW", "VNW")}

        # VPW and VSS: the first sensor's rails reach the P-well ring and the
        # replica's VSS strap, and the second's run on into the first's
        vpw, vss = rails["VPW"], rails["VSS"]
        if kind == "n":
            canvas.rect("met1", ring_vpw[0], vpw[1], vpw[0] + 10, vpw[3])
            sx0, sx1 = vss_strap
            if not (vss[0] <= sx0 and sx1 <= vss[2]):
                raise RuleError("island: the VSS strap misses the sensor's VSS rail")
            canvas.rect("met2", sx0, strap_top, sx1, vss[3])
            via1_row(canvas, sx0, vss[1], sx1, vss[3])
        else:
            for rail in (vpw, vss):
                canvas.rect("met1", first_right - 10, rail[1], rail[0] + 10, rail[3])
        first_right = vss[2]

        # VNW to the N-well ring's top side, VDD out of the island, both on met2
        xc = rails["VNW"][2] - RISER_STEP
        vnw = rails["VNW"]
        canvas.rect("met2", xc - half, vnw[1], xc + half, ring_vnw[3])
        via1_row(canvas, xc - half, vnw[1], xc + half, vnw[3])
        via1_row(canvas, xc - half, ring_vnw[3] - width_vnw, xc + half, ring_vnw[3])
        xc -= RISER_STEP
        vdd = rails["VDD"]
        canvas.rect("met2", xc - half, vdd[1], xc + half, top)
        via1_row(canvas, xc - half, vdd[1], xc + half, vdd[3])
        wires.append(("VDD", (xc - half, top - PIN_REACH // 2, xc + half, top)))

        # launch and output on met3 verticals from their tracks
        launch = moved(rows.tracks["LAUNCH"], dx, dy)
        out = moved(rows.tracks["OUT"], dx, dy)
        xl = launch[0] + 400
        xo = out[2] - 400
        if xo - xl < 1000:
            raise RuleError(f"island: sensor_{kind}'s launch and output verticals come too close")
        for net, track, xc, end in (("LAUNCH", launch, xl, top + PIN_REACH),
                                    ("SN" if kind == "n" else "SP", out, xo, top)):
            yc = (track[1] + track[3]) // 2
            via2_up(canvas, xc, yc, end)
            wires.append((net, (xc - 165, end - PIN_REACH // 2, xc + 165, end)))

    # one LAUNCH pin joins both sensors above the output pins
    launches = [box for net, box in wires if net == "LAUNCH"]
    canvas.rect("met3", launches[0][0], launches[0][1], launches[-1][2], launches[0][3])
    canvas.pin("met3", "LAUNCH", launches[0])
    vdds = [box for net, box in wires if net == "VDD"]
    canvas.rect("met2", vdds[0][0], top - PIN_REACH // 2, vdds[-1][2], top)
    canvas.pin("met2", "VDD", vdds[0])
    for net, box in wires:
        if net in ("SN", "SP"):
            canvas.pin("met3", net, box)


def via2_up(canvas, xc, yc, top):
    """A via2 on a met2 track and a met3 vertical from it up to y top."""
    half = R["via2.1a"] // 2
    canvas.rect("met2", xc - half - R["via2.5"], yc - half - R["via2.4"], xc + half + R["via2.5"], yc + half + R["via2.4"])
    canvas.rect("via2", xc - half, yc - half, xc + half, yc + half)
    reach = half + R["m3.4"]
    canvas.rect("met3", xc - reach, yc - reach, xc + reach, top)


def island(layout):
    """The replica with both threshold sensors in its island."""
    return replica(layout, name="island", with_sensors=True)


def build(directory):
    """Write every cell's GDS into directory/gds."""
    os.makedirs(os.path.join(directory, "gds"), exist_ok=True)
    paths = []
    for cell_name, make in (("inverter", lambda layout: inverter(layout)[0]),
                            ("replica", replica),
                            ("island", island),
                            ("sensor_n", lambda layout: sensors.sensor(layout, "n")),
                            ("sensor_p", lambda layout: sensors.sensor(layout, "p")),
                            (sweep.NAME, sweep.sweep)):
        layout = kdb.Layout()
        layout.dbu = tech.DBU
        make(layout)
        path = os.path.join(directory, "gds", f"{cell_name}.gds")
        layout.write(path, kdb.SaveLayoutOptions())
        paths.append(path)
    return paths
