"""The nMOS and pMOS threshold sensors, drawn as row cells."""

from .rowcell import Fet, row_cell

N, P = "nfet_01v8", "pfet_01v8"
UNITS = 1
PORTS = ("LAUNCH", "OUT", "VDD", "VSS", "VNW", "VPW")
PASS_N_W = 1.12
PASS_P_W = 1.26


def unit_n(index, a, y_out, launch):
    """Pass nfet into a nand with the launch, restorer and output inverter."""
    x, y, m = f"x{index}", f"y{index}", f"m{index}"
    return ([Fet(f"pass{index}", N, PASS_N_W, 0.15, x, "VDD", a),
             Fet(f"sense{index}", N, 2.0, 0.15, y, x, m),
             Fet(f"hold{index}", N, 2.0, 0.15, m, launch, "VSS"),
             Fet(f"outn{index}", N, 0.42, 0.15, y_out, y, "VSS")],
            [Fet(f"clear{index}", P, 0.42, 0.15, y, launch, "VDD"),
             Fet(f"restore{index}", P, 0.42, 1.0, x, y, "VDD"),
             Fet(f"outp{index}", P, 0.84, 0.15, y_out, y, "VDD")])


def unit_p(index, a, y_out, launch_bar):
    """Pass pfet into a nor with the inverted launch, restorer and output inverter."""
    x, y, m = f"x{index}", f"y{index}", f"m{index}"
    return ([Fet(f"clear{index}", N, 0.42, 0.15, y, launch_bar, "VSS"),
             Fet(f"restore{index}", N, 0.42, 1.0, x, y, "VSS"),
             Fet(f"outn{index}", N, 0.42, 0.15, y_out, y, "VSS")],
            [Fet(f"pass{index}", P, PASS_P_W, 0.15, x, "VSS", a),
             Fet(f"sense{index}", P, 2.0, 0.15, y, x, m),
             Fet(f"hold{index}", P, 2.0, 0.15, m, launch_bar, "VDD"),
             Fet(f"outp{index}", P, 0.84, 0.15, y_out, y, "VDD")])


def fets(kind):
    """Every transistor of sensor_n or sensor_p, nfets then pfets, left to right."""
    nfets, pfets = [], []
    if kind == "n":
        chain_in, launch = "LAUNCH", "LAUNCH"
        unit = unit_n
    elif kind == "p":
        nfets.append(Fet("invn", N, 0.42, 0.15, "LB", "LAUNCH", "VSS"))
        pfets.append(Fet("invp", P, 0.84, 0.15, "LB", "LAUNCH", "VDD"))
        chain_in, launch = "LB", "LB"
        unit = unit_p
    else:
        raise ValueError(f"unknown sensor kind {kind!r}: n or p")
    net = chain_in
    for index in range(1, UNITS + 1):
        last = index == UNITS
        out = "Z" if last else f"o{index}"
        unit_nfets, unit_pfets = unit(index, net, out, launch)
        nfets += unit_nfets
        pfets += unit_pfets
        net = out

    # output stages: two inverters square up the slow edge of sensor_n's nand node
    if kind == "n":
        nfets.append(Fet("midn", N, 0.42, 0.15, "ZB", "Z", "VSS"))
        pfets.append(Fet("midp", P, 0.84, 0.15, "ZB", "Z", "VDD"))
        nfets.append(Fet("bufn", N, 0.42, 0.15, "OUT", "ZB", "VSS"))
        pfets.append(Fet("bufp", P, 0.84, 0.15, "OUT", "ZB", "VDD"))
    else:
        nfets.append(Fet("bufn", N, 0.42, 0.15, "OUT", "Z", "VSS"))
        pfets.append(Fet("bufp", P, 0.84, 0.15, "OUT", "Z", "VDD"))
    return nfets + pfets


def sensor(layout, kind, name=None):
    return row_cell(layout, name or f"sensor_{kind}", fets(kind), PORTS)
