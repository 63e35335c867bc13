"""Blocks of logic cells: one abutted row with a met2 channel above it.

Each port that a net joins gets a met3 vertical from its cell's track, up
to the net's track in the channel, or onto a rail for a tie to VDD or VSS.
Verticals and channel tracks lie on different metals, so the channel needs
no order between its tracks.
"""

from dataclasses import dataclass

from . import logic, tech
from .devices import Canvas, mim_unit, write_gds
from .tech import RULES as R, RuleError

RAILS = ("VDD", "VSS")
VIA2 = R["via2.1a"]
PAD_X = VIA2 // 2 + R["via2.5"]            # met2 around a via2, along a track
PAD_Y = VIA2 // 2 + R["via2.4"]
M3_PAD = VIA2 // 2 + R["m3.4"]
M3_WIDTH = R["m3.1"]
M3_PITCH = 700
CHANNEL_GAP = 600                          # row top to the first channel track
CHANNEL_PITCH = 2 * PAD_Y + R["m2.2"] + 40
CUT1 = R["via.1a"]
VIA3 = R["via3.1"]
CAP_START = 1000                           # row end to the first capacitor's riser
CAP_RISER = 1600                           # capm edge to a riser, past capm.11 and m3.2
CAP_LIFT = 1500                            # channel top to the capacitors
CAP_STRAP = 800                            # met4 from a riser to its group


@dataclass(frozen=True)
class Caps:
    """MIM units in parallel from net to VSS, top plate on net."""

    net: str
    units: int
    side: float


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict                             # port to net


@dataclass
class Block:
    cell: object
    ports: dict
    bounds: tuple
    transistors: int


def check(instances, pins):
    names = set()
    for instance in instances:
        if instance.name in names:
            raise RuleError(f"block: two instances are named {instance.name}")
        names.add(instance.name)
        known = logic.ports(instance.cell)
        for port in instance.nets:
            if port not in known:
                raise RuleError(f"block: {instance.name} has no port {port}")
        for port in known:
            if port not in instance.nets:
                raise RuleError(f"block: {instance.name} leaves {port} unconnected")
    nets = {net for instance in instances for net in instance.nets.values()}
    for pin in pins:
        if pin not in nets:
            raise RuleError(f"block: pin {pin} is on no instance")


def assign_verticals(requests):
    """x of each request's vertical, earliest deadline first, a pitch apart.

    A request is (key, low, high), the span of x that its track allows.
    """
    placed, last = {}, None
    for key, low, high in sorted(requests, key=lambda r: (r[2], r[1], str(r[0]))):
        x = low if last is None else max(low, last + M3_PITCH)
        x = tech.snap_up(x)
        if x > high:
            raise RuleError(f"block: no room for the vertical of {key[1]} on {key[0]}")
        placed[key] = x
        last = x
    return placed


def assign_channel(spans, quiet=()):
    """Track index of each net over its span of x, lowest first (left edge).

    Each quiet net gets a track of its own at the bottom of the channel, where
    its verticals are short, with an empty track on either side, so that no
    other net runs beside it.
    """
    tracks = {net: 2 * index for index, net in enumerate(net for net in quiet if net in spans)}
    first = 2 * len(tracks)
    ends = []
    for net in sorted((n for n in spans if n not in quiet), key=lambda n: (spans[n][0], n)):
        low, high = spans[net]
        for index, end in enumerate(ends):
            if low - PAD_X >= end + PAD_X + R["m2.2"]:
                tracks[net] = first + index
                ends[index] = high
                break
        else:
            tracks[net] = first + len(ends)
            ends.append(high)
    return tracks


def via2_pads(canvas, x, y):
    canvas.rect("met2", x - PAD_X, y - PAD_Y, x + PAD_X, y + PAD_Y)
    canvas.rect("via2", x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)
    canvas.rect("met3", x - M3_PAD, y - M3_PAD, x + M3_PAD, y + M3_PAD)


def logic_row(layout, name, instances, pins, caps=(), quiet=()):
    """Place instances left to right and wire their nets; returns a Block.

    Capacitor groups sit in a row to the right of the cells and above the
    channel, whose tracks run on under them to each group's riser.
    """
    check(instances, pins)
    for group in caps:
        if group.units < 1 or not any(group.net in i.nets.values() for i in instances):
            raise RuleError(f"block {name}: capacitors on {group.net} need a unit and a net of the cells")
    canvas = Canvas(layout, name)
    drawn = {}
    for instance in instances:
        if instance.cell not in drawn:
            drawn[instance.cell] = logic.logic_cell(layout, instance.cell)

    # placement
    shift, cursor = {}, 0
    for instance in instances:
        cell = drawn[instance.cell]
        shift[instance.name] = cursor - cell.bounds[0]
        canvas.place(cell.cell, shift[instance.name], 0)
        cursor += cell.bounds[2] - cell.bounds[0]
    first = drawn[instances[0].cell]
    x0, bottom, top = first.bounds[0], first.bounds[1], first.bounds[3]
    x1 = x0 + cursor

    # which ports are wired: nets on two ports or more, pins and ties
    count = {}
    for instance in instances:
        for port, net in instance.nets.items():
            if port not in RAILS:
                count[net] = count.get(net, 0) + 1
    # a net with capacitors is wired even from one port, since the capacitors' riser joins it
    wired = {net for net, n in count.items() if n > 1 or net in pins or net in RAILS}
    wired |= {group.net for group in caps}
    requests, track_y = [], {}
    for instance in instances:
        cell = drawn[instance.cell]
        for port, net in instance.nets.items():
            if port in RAILS:
                if net != port:
                    raise RuleError(f"block: {instance.name} puts its rail {port} on {net}")
                continue
            if net not in wired:
                continue
            _, (bx0, by0, bx1, by1) = cell.ports[port]
            dx = shift[instance.name]
            key = (instance.name, port)
            requests.append((key, bx0 + dx + PAD_X, bx1 + dx - PAD_X))
            track_y[key] = (by0 + by1) // 2
    xs = assign_verticals(requests)

    # channel tracks over the row
    spans = {}
    for (instance_name, port), x in xs.items():
        net = next(i for i in instances if i.name == instance_name).nets[port]
        if net in RAILS:
            continue
        low, high = spans.get(net, (x, x))
        spans[net] = (min(low, x), max(high, x))
    risers, units, cursor = {}, [], x1 + CAP_START
    for group in caps:
        side = tech.nm(group.side, "MIM side")
        risers[group.net] = cursor
        start = cursor + CAP_RISER
        units.append((group, start, side))
        cursor = start + group.units * (side + R["capm.2a"]) - R["capm.2a"] + CAP_RISER
        low, high = spans.get(group.net, (cursor, cursor))
        spans[group.net] = (min(low, risers[group.net]), max(high, risers[group.net]))
    tracks = assign_channel(spans, quiet)
    channel_y = {net: top + CHANNEL_GAP + PAD_Y + index * CHANNEL_PITCH for net, index in tracks.items()}
    rails = {net: tuple(first.rails[net][i] for i in (1, 3)) for net in RAILS}

    # verticals
    for (instance_name, port), x in xs.items():
        net = next(i for i in instances if i.name == instance_name).nets[port]
        y_cell = track_y[(instance_name, port)]
        via2_pads(canvas, x, y_cell)
        if net in RAILS:
            ry0, ry1 = rails[net]
            y_end = (ry0 + ry1) // 2
            via2_pads(canvas, x, y_end)
            canvas.rect("via1", x - CUT1 // 2, y_end - CUT1 // 2, x + CUT1 // 2, y_end + CUT1 // 2)
        else:
            y_end = channel_y[net]
            via2_pads(canvas, x, y_end)
        canvas.rect("met3", x - M3_WIDTH // 2, min(y_cell, y_end), x + M3_WIDTH // 2, max(y_cell, y_end))

    # capacitors: each group's top plates rise to its track, and the bottom
    # plates drop through their landing strips to a met2 bus on VSS
    channel_top = max(channel_y.values(), default=top) + PAD_Y
    x_end = x1
    if units:
        y_bus = tech.snap_up(channel_top + CAP_LIFT)
        y_cap = y_bus + PAD_Y + CAP_LIFT
        drawn_units, right = {}, x1
        for group, start, side in units:
            if side not in drawn_units:
                drawn_units[side] = mim_unit(layout, group.side, group.side, name=f"{name}_mim_{side}")
            unit = drawn_units[side]
            last = start + group.units * (side + R["capm.2a"]) - R["capm.2a"]
            for index in range(group.units):
                x = start + index * (side + R["capm.2a"])
                canvas.place(unit.cell, x, y_cap)
                lx0, _, lx1, _ = unit.landing
                xc = x + (lx0 + lx1) // 2
                via2_pads(canvas, xc, y_cap + VIA2)
                canvas.rect("met2", xc - PAD_X, y_bus, xc + PAD_X, y_cap + VIA2)
            canvas.rect("met3", start + unit.plate[0], y_cap + unit.plate[1],
                        last - side + unit.plate[2], y_cap + unit.plate[3])
            canvas.rect("met4", start, y_cap, last, y_cap + side)
            right = max(right, last)

            y_mid = tech.snap_down(y_cap + side // 2)
            x_riser = risers[group.net]
            half = VIA3 // 2 + R["via3.5"]
            canvas.rect("met4", x_riser - half, y_mid - CAP_STRAP // 2, start, y_mid + CAP_STRAP // 2)
            canvas.rect("via3", x_riser - VIA3 // 2, y_mid - VIA3 // 2, x_riser + VIA3 // 2, y_mid + VIA3 // 2)
            canvas.rect("met3", x_riser - half, y_mid - half, x_riser + half, y_mid + half)
            y_track = channel_y[group.net]
            via2_pads(canvas, x_riser, y_track)
            canvas.rect("met3", x_riser - M3_WIDTH // 2, y_track, x_riser + M3_WIDTH // 2, y_mid)

        x_drop = right + CAP_RISER
        ry0, ry1 = rails["VSS"]
        y_rail = (ry0 + ry1) // 2
        canvas.rect("met2", x1 + CAP_START + CAP_RISER, y_bus - PAD_Y, x_drop + PAD_X, y_bus + PAD_Y)
        via2_pads(canvas, x_drop, y_bus)
        canvas.rect("met3", x_drop - M3_WIDTH // 2, y_rail, x_drop + M3_WIDTH // 2, y_bus)
        via2_pads(canvas, x_drop, y_rail)
        canvas.rect("via1", x_drop - CUT1 // 2, y_rail - CUT1 // 2, x_drop + CUT1 // 2, y_rail + CUT1 // 2)
        x_end = x_drop + M3_PAD + CAP_START
        channel_top = y_cap + max(side for _, _, side in units) + R["capm.3"]

    # tracks, rails, pins and bounds
    boxes = {}
    for net, y in channel_y.items():
        low, high = spans[net]
        boxes[net] = ("met2", canvas.rect("met2", low - PAD_X, y - PAD_Y, high + PAD_X, y + PAD_Y))
    for net in RAILS:
        ry0, ry1 = rails[net]
        boxes[net] = ("met1", canvas.rect("met1", x0, ry0, x_end if net == "VSS" else x1, ry1))
    ports = {}
    for pin in list(pins) + [net for net in RAILS if net not in pins]:
        if pin not in boxes:
            raise RuleError(f"block {name}: pin {pin} has no track")
        ports[pin] = boxes[pin]
        canvas.pin(boxes[pin][0], pin, boxes[pin][1])
    bounds = canvas.rect("boundary", x0, bottom, x_end, channel_top + CHANNEL_GAP)
    transistors = sum(drawn[i.cell].transistors for i in instances)
    return Block(canvas.cell, ports, bounds, transistors)


def wire(name, cell, *nets):
    return Instance(name, cell, dict(zip(logic.ports(cell), nets + RAILS)))


def divider():
    return [wire("c0", "dffr", "qn0", "LAUNCH", "crn", "q0", "qn0"),
            wire("c1", "dffr", "qn1", "qn0", "crn", "q1", "qn1"),
            wire("c2", "dffr", "qn2", "qn1", "crn", "Q2", "qn2"),
            wire("c3", "dffr", "qn3", "qn2", "crn", "q3", "qn3"),
            wire("c4", "dffr", "qn4", "qn3", "crn", "Q4", "qn4"),
            wire("clear", "nand2", "RESET_N", "CLRN", "crn_n"),
            wire("crn", "inv_1", "crn_n", "crn"),
            wire("done", "nand2", "Q4", "Q2", "done_n"),
            wire("set", "nand2", "done_n", "run_n", "run"),
            wire("hold", "nand2", "RESET_N", "run", "run_n"),
            wire("run", "inv_2", "run_n", "RN"),
            wire("toggle", "dffr", "pn", "CLK", "RN", "P", "pn"),
            wire("launch", "nor2", "P", "CLK", "launch_n"),
            wire("drive", "inv_2", "launch_n", "LAUNCH")]


def pfd():
    return [wire("pb", "inv_1", "P", "pb"),
            wire("tap", "inv_1", "TAP", "tap_n"),
            wire("flag", "dffr", "tap_n", "pb", "RN", "FLAG", "flag_n"),
            wire("hold", "dffr", "FLAG", "P", "RN", "hold", "hold_n"),
            wire("free", "nor2", "FLAG", "hold", "free"),
            wire("arm", "nand2", "free", "RN", "arm_n"),
            wire("pl", "inv_2", "P", "pl"),
            wire("long", "dffr", "VDD", "pl", "prn", "LONG", "long_n"),
            wire("short", "dffr", "VDD", "R", "prn", "SHORT", "short_n"),
            wire("both", "nand2", "LONG", "SHORT", "both_n"),
            wire("d1", "nor2", "both_n", "both_n", "d1"),
            wire("d2", "nand2", "d1", "d1", "d2"),
            wire("d3", "nor2", "d2", "d2", "both"),
            wire("prn", "nor2", "arm_n", "both", "prn")]


def thcomp():
    return [wire("rn", "inv_1", "RN", "rn_n"),
            wire("n", "nor2", "x", "yn", "NSLOW"),
            wire("p", "nor2", "xn", "y", "PSLOW"),
            wire("b", "nor2", "xn", "yn", "BALANCED"),
            wire("d", "nand2", "xn", "yn", "DECIDED"),
            wire("x", "statebit", "qa", "qb", "launch_n", "ya", "yb", "RN", "rn_n", "x", "xn"),
            wire("y", "statebit", "qb", "qa", "launch_n", "ya", "yb", "RN", "rn_n", "y", "yn"),
            wire("qa", "nor2", "sn_n", "qb", "qa"),
            wire("sn", "clkinv", "SN", "LAUNCH", "launch_n", "sn_n"),
            wire("en", "inv_2", "sn_n", "en"),
            wire("ep", "inv_2", "sp_n", "ep"),
            wire("sp", "clkinv", "SP", "LAUNCH", "launch_n", "sp_n"),
            wire("qb", "nor2", "sp_n", "qa", "qb"),
            wire("ln", "inv_2", "LAUNCH", "launch_n"),
            wire("late", "inv_1", "launch_n", "late"),
            wire("later1", "inv_weak", "late", "later_n"),
            wire("later2", "inv_1", "later_n", "later"),
            wire("done", "nor2", "LAUNCH", "later", "done"),
            wire("pulse", "nor2", "none", "stop_n", "PULSE"),
            wire("none", "nor2_2", "en", "ep", "none"),
            wire("stop", "aoi21", "ep", "en", "launch_n", "stop"),
            wire("stopn", "inv_2", "stop", "stop_n"),
            wire("gon", "inv_2", "none", "go_n"),
            wire("go", "inv_2", "go_n", "go"),
            wire("halt", "inv_2", "stop_n", "halt"),
            wire("haltn", "inv_1", "halt", "halt_n"),
            wire("comp", "compare", "v1", "v2", "late", "ya", "yb"),
            wire("ramps", "ramps", "launch_n", "go", "halt", "halt_n", "done", "v1", "v2")]


def rules(pair="MP"):
    """The control's rule table on the move pulses ML (delay long), MS (delay short) and the pair move.

    Each pump switch is one gate on the pulses, the threshold state and the
    block flags, with the replacement rules of the plan's section Operation;
    the keeper latch closes on a wanted P-well reverse move while KP is high
    and opens on a P-well forward move.
    """
    return [wire("nn", "inv_1", "NSLOW", "nn"),
            wire("pn", "inv_1", "PSLOW", "pn"),
            wire("nwfn", "inv_1", "NWF", "nwfn"),
            wire("pwfn", "inv_1", "PWF", "pwfn"),
            wire("nwrn", "inv_1", "NWR", "nwrn"),
            wire("pwrn", "inv_1", "PWR", "pwrn"),
            wire("rnn", "inv_1", "RN", "rnn"),
            # a pair move of each state is free when neither of its halves is blocked
            wire("gn", "nor3", "nn", "PWF", "NWR", "gn"),
            wire("gp", "nor3", "pn", "NWF", "PWR", "gp"),
            wire("nf", "fwdgate", "ML", "DECIDED", "nn", "nwfn", "NSLOW", "PWF", "AV", pair, "gp", "nf_n"),
            wire("nfo", "inv_2", "nf_n", "NW_FWD"),
            wire("pf", "aoi42", "ML", "DECIDED", "pn", "pwfn", pair, "gn", "pf_n"),
            wire("pfo", "inv_2", "pf_n", "PW_FWD"),
            wire("nr", "revgate", "MS", "nwrn", "pn", "PWR", pair, "gn", "nr_n"),
            wire("nro", "inv_2", "nr_n", "NW_REV"),
            wire("pr", "revgate", "MS", "pwrn", "nn", "NWR", pair, "gp", "pr_n"),
            wire("pro", "inv_2", "pr_n", "PW_REV"),
            wire("ks", "keepgate", "rnn", "KEEP", "KP", "MS", "nn", pair, "PSLOW", "keep_n"),
            wire("kr", "nor2", "PW_FWD", "keep_n", "KEEP")]


def control():
    """The pump control: the move pulses, the pulse caps, the band latch and the lock counter, with the rule table.

    A delay error (LONG without SHORT, SHORT without LONG, or FLAG while P is
    low) is delayed by the band; an error still there after the band sets
    the out-of-band latch and lets the delayed error through whole as the
    move, cut at the pulse cap. The band latch keeps each comparison's band
    state through the next period, whose sensor PULSE makes the pair move.
    The divider's counter counts the comparisons that disagree with LOCK and
    is cleared by CLRN while they agree.
    """
    return [
        wire("rn", "inv_1", "RN", "rn_n"),
        # lock: the counter runs while the band state disagrees with LOCK
        wire("ag", "aoi22", "inb", "lock_n", "inb_n", "LOCK", "agree"),
        wire("cl", "nand2", "RN", "agree", "CLRN"),
        wire("lk", "nor4", "Q2", "FLAG", "rn_n", "lock_n", "LOCK"),
        # set at 16 only after a run in band, so that the count of 20 that ends the stretch cannot set it
        wire("lkn", "aoi21", "Q4", "inb", "LOCK", "lock_n"),
        # band state of the comparison, taken while LAUNCH is low
        wire("ln", "inv_1", "LAUNCH", "launch_n"),
        wire("band", "bandbit", "oob", "launch_n", "LAUNCH", "rn_n", "inb", "inb_n"),
        # delay error and its direction
        wire("sn", "inv_1", "SHORT", "short_n"),
        wire("lg", "inv_1", "LONG", "long_n"),
        wire("pb", "inv_1", "P", "pb"),
        wire("erl", "aoi22", "LONG", "short_n", "FLAG", "pb", "erl_n"),
        wire("ers", "nand2", "SHORT", "long_n", "ers_n"),
        wire("er", "nand2", "erl_n", "ers_n", "er"),
        wire("dir", "nand2", "erl_n", "dir_n", "dir"),
        wire("dirn", "nand2", "ers_n", "dir", "dir_n"),
        # the band: two slow inverters whose rising and falling delays are alike
        wire("d1", "inv_delay", "er", "e1"),
        wire("d2", "inv_delay", "e1", "erd"),
        # out of band while the error outlasts the band and throughout the reset, cleared while P and
        # CLK are high
        wire("os", "aoi21", "er", "erd", "rn_n", "oset_n"),
        wire("oc", "nand2", "P", "CLK", "oclr_n"),
        wire("oob", "nand2", "oset_n", "oob_n", "oob"),
        wire("oobn", "nand2", "oclr_n", "oob", "oob_n"),
        # delay move: the delayed error, from its start if the error is still there or the
        # latch is set, until the pulse cap; each move pulse starts on the series side of a nand and
        # drives the rule table's gates along the row through a strong inverter
        wire("dq", "oai21", "erd", "er", "oob", "dreq_n"),
        wire("dqi", "inv_1", "dreq_n", "dreq"),
        wire("ml", "nand3", "dreq", "capd_n", "dir", "ml_n"),
        wire("mlo", "inv_2", "ml_n", "ML"),
        wire("ms", "nand3", "dreq", "capd_n", "dir_n", "ms_n"),
        wire("mso", "inv_2", "ms_n", "MS"),
        # pair move: the sensor pulse after a comparison in band, until the pulse cap
        wire("pu", "inv_1", "PULSE", "pulse_n"),
        wire("pq", "nor2", "pulse_n", "inb_n", "preq"),
        wire("mp", "nand3", "PULSE", "inb", "capp_n", "mp_n"),
        wire("mpo", "inv_2", "mp_n", "PAIR"),
        # the pulse caps beside the move gates
        wire("capd", "pulsecap_ib", "dreq", "IB", "xd", "capd"),
        wire("capdn", "inv_1", "capd", "capd_n"),
        wire("capp", "pulsecap", "preq", "IB", "xp", "capp"),
        wire("cappn", "inv_1", "capp", "capp_n")] + rules("PAIR")


CONTROL_CAPS = ()
RULES_PINS = ("ML", "MS", "MP", "NSLOW", "PSLOW", "DECIDED", "PWF", "PWR", "NWF", "NWR", "KP", "AV", "RN",
              "NW_FWD", "NW_REV", "PW_FWD", "PW_REV", "KEEP", "VDD", "VSS")
CONTROL_PINS = ("LONG", "SHORT", "FLAG", "P", "CLK", "LAUNCH", "RN", "PULSE", "NSLOW", "PSLOW", "DECIDED",
                "PWF", "PWR", "NWF", "NWR", "KP", "AV", "IB", "Q2", "Q4",
                "NW_FWD", "NW_REV", "PW_FWD", "PW_REV", "PAIR", "KEEP", "LOCK", "CLRN", "VDD", "VSS")

THCOMP_CAPS = (Caps("v2", 1, 4.45), Caps("v1", 20, 5.5))

BLOCKS = {
    "divider": (divider, ("CLK", "RESET_N", "CLRN", "P", "LAUNCH", "RN", "Q2", "Q4", "VDD", "VSS")),
    "pfd": (pfd, ("P", "R", "TAP", "RN", "LONG", "SHORT", "FLAG", "VDD", "VSS")),
    "thcomp": (thcomp, ("LAUNCH", "SN", "SP", "RN", "NSLOW", "PSLOW", "BALANCED", "DECIDED", "PULSE",
                        "VDD", "VSS")),
    "rules": (rules, RULES_PINS),
    "control": (control, CONTROL_PINS),
}
CAPS = {"thcomp": THCOMP_CAPS, "control": CONTROL_CAPS}
# the nets that time the ramps, the comparator's outputs and the ramps, which a coupled charge of a
# fraction of a femtocoulomb would move
QUIET = {"thcomp": ("v2", "v1", "late", "go", "halt", "ya", "yb")}


def block(layout, name):
    make, pins = BLOCKS[name]
    return logic_row(layout, name, make(), pins, caps=CAPS.get(name, ()), quiet=QUIET.get(name, ()))


def build(directory):
    """Write every block's GDS into directory/gds."""
    return [write_gds(directory, name, lambda layout, name=name: block(layout, name)) for name in BLOCKS]
