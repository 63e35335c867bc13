"""The logic cells, drawn as row cells of one height on shared rails."""

import functools

import klayout.db as kdb

from . import tech
from .devices import write_gds
from .rowcell import Fet, Frame, envelope, row_cell

N, P = "nfet_01v8", "pfet_01v8"
L = 0.15


def inverter(wn, wp, a="A", y="Y", tag=""):
    return [Fet(f"{tag}n", N, wn, L, y, a, "VSS"), Fet(f"{tag}p", P, wp, L, y, a, "VDD")]


def nand(a, b, y, tag, mid, wn=0.64):
    return [Fet(f"{tag}an", N, wn, L, y, a, mid), Fet(f"{tag}rn", N, wn, L, mid, b, "VSS"),
            Fet(f"{tag}ap", P, 0.84, L, y, a, "VDD"), Fet(f"{tag}rp", P, 0.84, L, y, b, "VDD")]


def gate(n_on, p_on, a, b, tag, wp=0.42):
    """A transmission gate between a and b, on while n_on is high and p_on low."""
    return [Fet(f"{tag}n", N, 0.42, L, a, n_on, b), Fet(f"{tag}p", P, wp, L, a, p_on, b)]


def dffr():
    parts = {"ck": inverter(0.84, 1.68, "CK", "ckb", "ck"),
             "t1": gate("ckb", "CK", "a", "D", "t1"),
             "m": nand("a", "RN", "b", "m", "ma"),
             "fm": inverter(0.42, 0.84, "b", "fb", "fm"),
             "t3": gate("CK", "ckb", "a", "fb", "t3"),
             "t2": gate("CK", "ckb", "c", "fb", "t2", wp=0.84),
             "s": nand("c", "RN", "QN", "s", "sa", wn=0.84),
             "q": inverter(0.84, 1.68, "QN", "Q", "q"),
             "t4": gate("ckb", "CK", "c", "Q", "t4")}
    return [fet for part in parts.values() for fet in part]


def xnor2():
    """Both inputs reach Y through devices at the same places in their stacks."""
    return (inverter(0.42, 0.84, "A", "ab", "a") + inverter(0.42, 0.84, "B", "bb", "b")
            + [Fet("n1", N, 0.84, L, "Y", "A", "m1"), Fet("n2", N, 0.84, L, "m1", "bb", "VSS"),
               Fet("n3", N, 0.84, L, "Y", "B", "m2"), Fet("n4", N, 0.84, L, "m2", "ab", "VSS"),
               Fet("p1", P, 1.26, L, "Y", "ab", "k1"), Fet("p2", P, 1.26, L, "k1", "bb", "VDD"),
               Fet("p5", P, 1.26, L, "Y", "bb", "k3"), Fet("p6", P, 1.26, L, "k3", "ab", "VDD"),
               Fet("p3", P, 1.26, L, "Y", "A", "k2"), Fet("p4", P, 1.26, L, "k2", "B", "VDD"),
               Fet("p7", P, 1.26, L, "Y", "B", "k4"), Fet("p8", P, 1.26, L, "k4", "A", "VDD")])


def strongarm():
    """Clocked comparator with pfet inputs, outputs held low while CKN is high."""
    return [Fet("tail", P, 1.68, L, "t", "CKN", "VDD"),
            Fet("ina", P, 1.68, 0.3, "xa", "A", "t"), Fet("inb", P, 1.68, 0.3, "xb", "B", "t"),
            Fet("pa", P, 0.84, L, "YA", "YB", "xa"), Fet("pb", P, 0.84, L, "YB", "YA", "xb"),
            Fet("na", N, 0.42, L, "YA", "YB", "VSS"), Fet("nb", N, 0.42, L, "YB", "YA", "VSS"),
            Fet("ra", N, 0.42, L, "YA", "CKN", "VSS"), Fet("rb", N, 0.42, L, "YB", "CKN", "VSS"),
            Fet("rxa", N, 0.42, L, "xa", "CKN", "VSS"), Fet("rxb", N, 0.42, L, "xb", "CKN", "VSS")]


def ramp_switches():
    """The sources and clears of the two ramps; their capacitors sit beside the row."""
    return [Fet("s1", P, 0.42, L, "V1", "G1", "VDD"), Fet("r1", N, 0.84, L, "V1", "CLEAR", "VSS"),
            Fet("s2", P, 0.42, L, "V2", "G2", "VDD"), Fet("r2", N, 0.42, L, "V2", "CLEAR", "VSS")]


CELLS = {
    "inv_1": (lambda: inverter(0.42, 0.84), ("A", "Y", "VDD", "VSS")),
    "inv_2": (lambda: inverter(0.84, 1.68), ("A", "Y", "VDD", "VSS")),
    "nand2": (lambda: [Fet("na", N, 0.64, L, "Y", "A", "m"), Fet("nb", N, 0.64, L, "m", "B", "VSS"),
                       Fet("pa", P, 0.84, L, "Y", "A", "VDD"), Fet("pb", P, 0.84, L, "Y", "B", "VDD")],
              ("A", "B", "Y", "VDD", "VSS")),
    "nor2": (lambda: [Fet("na", N, 0.42, L, "Y", "A", "VSS"), Fet("nb", N, 0.42, L, "Y", "B", "VSS"),
                      Fet("pa", P, 1.26, L, "Y", "A", "m"), Fet("pb", P, 1.26, L, "m", "B", "VDD")],
             ("A", "B", "Y", "VDD", "VSS")),
    "xnor2": (xnor2, ("A", "B", "Y", "VDD", "VSS")),
    "dffr": (dffr, ("D", "CK", "RN", "Q", "QN", "VDD", "VSS")),
    "strongarm": (strongarm, ("A", "B", "CKN", "YA", "YB", "VDD", "VSS")),
    "ramp_switches": (ramp_switches, ("G1", "G2", "CLEAR", "V1", "V2", "VDD", "VSS")),
}
DRAWN_ONLY = ("ramp_switches",)        # a part of a block, with no schematic of its own


def fets(name):
    try:
        make, _ = CELLS[name]
    except KeyError:
        raise ValueError(f"no logic cell is named {name!r}") from None
    return make()


def ports(name):
    fets(name)
    return CELLS[name][1]


@functools.lru_cache(maxsize=1)
def frame():
    """The row frame that every logic cell fits, found by drawing each in scratch.

    The channel comes first, since the pfet row's height follows from it.
    """
    layout = kdb.Layout()
    layout.dbu = tech.DBU
    first = envelope([row_cell(layout, f"plan_{name}", fets(name), ports(name), tie_wells=True, stagger=True).frame
                      for name in CELLS])
    channel = Frame(first.first_track, first.tracks)
    return envelope([row_cell(layout, f"fit_{name}", fets(name), ports(name), frame=channel,
                              tie_wells=True, stagger=True).frame for name in CELLS])


def logic_cell(layout, name):
    return row_cell(layout, name, fets(name), ports(name), frame=frame(), tie_wells=True, stagger=True)


def build(directory):
    """Write every logic cell's GDS into directory/gds."""
    return [write_gds(directory, name, lambda layout, name=name: logic_cell(layout, name))
            for name in CELLS if name not in DRAWN_ONLY]
