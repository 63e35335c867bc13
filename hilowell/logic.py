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
    """Clocked comparator with pfet inputs, outputs held low while CKN is high.

    The input pair is of minimum size, because its gate charge kicks the
    small ramp capacitor of the threshold comparator at every evaluation. The
    devices of one side mirror those of the other about the tail, so that the
    comparator's offset is no more than its devices'.
    """
    return [Fet("ina", P, 0.42, L, "t", "A", "xa"), Fet("ra", N, 0.42, L, "YA", "CKN", "VSS"),
            Fet("na", N, 0.42, L, "VSS", "YB", "YA"), Fet("pa", P, 0.84, L, "YA", "YB", "xa"),
            Fet("rxa", N, 0.42, L, "VSS", "CKN", "xa"), Fet("tail", P, 0.84, L, "VDD", "CKN", "t"),
            Fet("rxb", N, 0.42, L, "xb", "CKN", "VSS"), Fet("pb", P, 0.84, L, "xb", "YA", "YB"),
            Fet("nb", N, 0.42, L, "YB", "YA", "VSS"), Fet("rb", N, 0.42, L, "VSS", "CKN", "YB"),
            Fet("inb", P, 0.42, L, "xb", "B", "t")]


def compare():
    """The strongarm with a buffer of two inverters on each output, so that it sees only a small load.

    The sides mirror each other, and of the mirrored orders this one gave
    the least offset after extraction at tt, sf and fs.
    """
    return [Fet("an", N, 0.42, L, "VSS", "oa", "oa_n"), Fet("aop", P, 1.68, L, "YA", "oa_n", "VDD"),
            Fet("aon", N, 0.84, L, "VSS", "oa_n", "YA"), Fet("ap", P, 0.84, L, "oa_n", "oa", "VDD"),
            Fet("na", N, 0.42, L, "oa", "ob", "VSS"), Fet("rxa", N, 0.42, L, "VSS", "CKN", "xa"),
            Fet("ra", N, 0.42, L, "VSS", "CKN", "oa"), Fet("ina", P, 0.42, L, "xa", "A", "t"),
            Fet("pa", P, 0.84, L, "oa", "ob", "xa"), Fet("tail", P, 0.84, L, "t", "CKN", "VDD"),
            Fet("pb", P, 0.84, L, "ob", "oa", "xb"), Fet("inb", P, 0.42, L, "xb", "B", "t"),
            Fet("rb", N, 0.42, L, "VSS", "CKN", "ob"), Fet("rxb", N, 0.42, L, "VSS", "CKN", "xb"),
            Fet("nb", N, 0.42, L, "ob", "oa", "VSS"), Fet("bp", P, 0.84, L, "VDD", "ob", "ob_n"),
            Fet("bon", N, 0.84, L, "YB", "ob_n", "VSS"), Fet("bop", P, 1.68, L, "VDD", "ob_n", "YB"),
            Fet("bn", N, 0.42, L, "ob_n", "ob", "VSS")]


def clkinv():
    """Inverter that follows A while CK is high and holds Y while it is low."""
    return [Fet("pa", P, 0.84, L, "m", "A", "VDD"), Fet("pc", P, 0.84, L, "Y", "CKN", "m"),
            Fet("na", N, 0.42, L, "k", "A", "VSS"), Fet("nc", N, 0.84, L, "k", "CK", "Y")]


def aoi21():
    """Y = not (A and B or C), with A and B at both places in the series pair."""
    return [Fet("na1", N, 0.84, L, "Y", "A", "m1"), Fet("nb1", N, 0.84, L, "m1", "B", "VSS"),
            Fet("nb2", N, 0.84, L, "Y", "B", "m2"), Fet("na2", N, 0.84, L, "m2", "A", "VSS"),
            Fet("nc", N, 0.84, L, "Y", "C", "VSS"),
            Fet("pc", P, 1.26, L, "k", "C", "VDD"), Fet("pa", P, 1.26, L, "Y", "A", "k"),
            Fet("pb", P, 1.26, L, "Y", "B", "k")]



def statebit():
    """A latch of weak inverters, set by A and LN or by B and YB, cleared by B and YA.

    The writes share a foot that RN opens, and RNN clears the latch.
    """
    return [Fet("foot", N, 0.84, L, "VSS", "RN", "f"), Fet("r1", N, 0.84, L, "Q", "B", "m3"),
            Fet("lp1", P, 0.42, 0.3, "Q", "QN", "VDD"), Fet("s3", N, 0.84, L, "m2", "B", "QN"),
            Fet("ln2", N, 0.42, L, "VSS", "Q", "QN"), Fet("s4", N, 0.84, L, "m2", "YB", "f"),
            Fet("s2", N, 0.84, L, "f", "LN", "m1"), Fet("r2", N, 0.84, L, "m3", "YA", "f"),
            Fet("ln1", N, 0.42, L, "Q", "QN", "VSS"), Fet("clear", N, 0.84, L, "VSS", "RNN", "Q"),
            Fet("lp2", P, 0.42, 0.3, "QN", "Q", "VDD"), Fet("s1", N, 0.84, L, "m1", "A", "QN")]


def ramps():
    """The threshold comparator's two ramps, their clears and the stop's dummy.

    Each ramp is a pfet in series with a pass nfet. NONE holds V2
    at VSS until the first edge, and DONE clears both once they are compared.
    The dummy nfet has its drain and source on V2 and takes back the charge
    that the pass nfet leaves on V2 when STOP falls.
    """
    return [Fet("t2", N, 0.84, L, "V2", "STOP", "k2"), Fet("dummy", N, 0.42, L, "V2", "STOPN", "V2"),
            Fet("c2c", N, 0.42, L, "VSS", "NONE", "V2"), Fet("s1", P, 0.42, L, "VDD", "LN", "k1"),
            Fet("s2", P, 0.42, L, "VDD", "NONE", "k2"), Fet("t1", N, 0.84, L, "V1", "NONE", "k1"),
            Fet("c1", N, 0.42, L, "V1", "DONE", "VSS"), Fet("c2", N, 0.42, L, "V2", "DONE", "VSS")]


def nor3():
    return [Fet("na", N, 0.42, L, "Y", "A", "VSS"), Fet("nb", N, 0.42, L, "Y", "B", "VSS"),
            Fet("nc", N, 0.42, L, "Y", "C", "VSS"), Fet("pa", P, 1.68, L, "Y", "A", "m1"),
            Fet("pb", P, 1.68, L, "m1", "B", "m2"), Fet("pc", P, 1.68, L, "m2", "C", "VDD")]


def nand3():
    return [Fet("na", N, 0.84, L, "Y", "A", "m1"), Fet("pa", P, 0.84, L, "Y", "A", "VDD"),
            Fet("nb", N, 0.84, L, "m1", "B", "m2"), Fet("pb", P, 0.84, L, "Y", "B", "VDD"),
            Fet("nc", N, 0.84, L, "m2", "C", "VSS"), Fet("pc", P, 0.84, L, "Y", "C", "VDD")]


def nor4():
    return [Fet("na", N, 0.42, L, "Y", "A", "VSS"), Fet("nb", N, 0.42, L, "Y", "B", "VSS"),
            Fet("nc", N, 0.42, L, "Y", "C", "VSS"), Fet("nd", N, 0.42, L, "Y", "D", "VSS"),
            Fet("pa", P, 1.68, L, "Y", "A", "m1"), Fet("pb", P, 1.68, L, "m1", "B", "m2"),
            Fet("pc", P, 1.68, L, "m2", "C", "m3"), Fet("pd", P, 1.68, L, "m3", "D", "VDD")]


def aoi22():
    """Y = not (A and B or C and D)."""
    return [Fet("na", N, 0.84, L, "Y", "A", "m1"), Fet("nb", N, 0.84, L, "m1", "B", "VSS"),
            Fet("nc", N, 0.84, L, "Y", "C", "m2"), Fet("nd", N, 0.84, L, "m2", "D", "VSS"),
            Fet("pa", P, 1.26, L, "k", "A", "VDD"), Fet("pb", P, 1.26, L, "k", "B", "VDD"),
            Fet("pc", P, 1.26, L, "Y", "C", "k"), Fet("pd", P, 1.26, L, "Y", "D", "k")]


def aoi42():
    """Y = not (A and B and C and D or E and F)."""
    return [Fet("pf", P, 1.26, L, "k", "F", "VDD"), Fet("pd", P, 1.26, L, "Y", "D", "k"),
            Fet("na", N, 0.84, L, "Y", "A", "m1"), Fet("pa", P, 1.26, L, "Y", "A", "k"),
            Fet("nf", N, 0.84, L, "m4", "F", "VSS"), Fet("pe", P, 1.26, L, "k", "E", "VDD"),
            Fet("nd", N, 0.84, L, "m3", "D", "VSS"), Fet("pc", P, 1.26, L, "Y", "C", "k"),
            Fet("ne", N, 0.84, L, "Y", "E", "m4"), Fet("nb", N, 0.84, L, "m1", "B", "m2"),
            Fet("pb", P, 1.26, L, "Y", "B", "k"), Fet("nc", N, 0.84, L, "m2", "C", "m3")]


def revgate():
    """Y = not (A and B and (C or D) or E and F), the control's reverse moves."""
    return [Fet("ne", N, 0.84, L, "Y", "E", "m3"), Fet("pe", P, 1.26, L, "k", "E", "VDD"),
            Fet("nb", N, 0.84, L, "m1", "B", "m2"), Fet("pb", P, 1.26, L, "Y", "B", "k"),
            Fet("nc", N, 0.84, L, "m2", "C", "VSS"), Fet("pc", P, 1.68, L, "j", "C", "k"),
            Fet("nd", N, 0.84, L, "m2", "D", "VSS"), Fet("pd", P, 1.68, L, "Y", "D", "j"),
            Fet("nf", N, 0.84, L, "m3", "F", "VSS"), Fet("pf", P, 1.26, L, "k", "F", "VDD"),
            Fet("na", N, 0.84, L, "Y", "A", "m1"), Fet("pa", P, 1.26, L, "Y", "A", "k")]


def fwdgate():
    """Y = not (A and (B and C and D or E and F and G) or H and I), the control's N-well forward move."""
    return [Fet("nd", N, 0.84, L, "m3", "D", "VSS"), Fet("pd", P, 1.68, L, "j", "D", "k"),
            Fet("ng", N, 0.84, L, "m5", "G", "VSS"), Fet("pg", P, 1.68, L, "Y", "G", "j"),
            Fet("nf", N, 0.84, L, "m4", "F", "m5"), Fet("pf", P, 1.68, L, "Y", "F", "j"),
            Fet("nc", N, 0.84, L, "m2", "C", "m3"), Fet("pc", P, 1.68, L, "j", "C", "k"),
            Fet("nb", N, 0.84, L, "m1", "B", "m2"), Fet("pb", P, 1.68, L, "j", "B", "k"),
            Fet("ne", N, 0.84, L, "m1", "E", "m4"), Fet("pe", P, 1.68, L, "Y", "E", "j"),
            Fet("nh", N, 0.84, L, "Y", "H", "m6"), Fet("ph", P, 1.68, L, "k", "H", "VDD"),
            Fet("ni", N, 0.84, L, "m6", "I", "VSS"), Fet("pi", P, 1.68, L, "k", "I", "VDD"),
            Fet("na", N, 0.84, L, "Y", "A", "m1"), Fet("pa", P, 1.68, L, "Y", "A", "k")]


def keepgate():
    """Y = not (A or B or C and (D and E or F and G)), the set side of the control's keeper latch."""
    return [Fet("nc", N, 0.84, L, "Y", "C", "m1"), Fet("pc", P, 1.68, L, "Y", "C", "k2"),
            Fet("nb", N, 0.42, L, "Y", "B", "VSS"), Fet("pb", P, 1.68, L, "k2", "B", "k1"),
            Fet("ng", N, 0.84, L, "m3", "G", "VSS"), Fet("pg", P, 1.68, L, "Y", "G", "j"),
            Fet("na", N, 0.42, L, "Y", "A", "VSS"), Fet("pa", P, 1.68, L, "k1", "A", "VDD"),
            Fet("ne", N, 0.84, L, "m2", "E", "VSS"), Fet("pe", P, 1.68, L, "j", "E", "k2"),
            Fet("nf", N, 0.84, L, "m1", "F", "m3"), Fet("pf", P, 1.68, L, "Y", "F", "j"),
            Fet("nd", N, 0.84, L, "m1", "D", "m2"), Fet("pd", P, 1.68, L, "j", "D", "k2")]


def bandbit():
    """The control's band latch: Q follows not A while CK is high and holds through an inverter
    while it is low, and RNN clears Q.

    The hold inverter is clocked: its paths to both rails are open while CK is high, so that a write
    never fights the hold, and the clear overcomes its two pfets in series. The clocked devices sit
    beside the write device on the same clock, so that the ports of CK and CKN stay short.
    """
    return [Fet("pa", P, 1.26, L, "m", "A", "VDD"), Fet("pc", P, 1.26, L, "Q", "CKN", "m"),
            Fet("hcn", N, 0.42, L, "h", "CKN", "VSS"), Fet("hcp", P, 0.42, L, "j", "CK", "VDD"),
            Fet("nc", N, 0.84, L, "k", "CK", "Q"), Fet("na", N, 0.84, L, "k", "A", "VSS"),
            Fet("clear", N, 0.84, L, "Q", "RNN", "VSS"),
            Fet("qn", N, 0.42, L, "QN", "Q", "VSS"), Fet("qp", P, 0.84, L, "QN", "Q", "VDD"),
            Fet("hn", N, 0.42, L, "Q", "QN", "h"), Fet("hp", P, 0.42, L, "Q", "QN", "j")]


def oai21():
    """Y = not (A and (B or C))."""
    return [Fet("nb", N, 0.84, L, "m", "B", "VSS"), Fet("pb", P, 1.26, L, "k", "B", "VDD"),
            Fet("nc", N, 0.84, L, "m", "C", "VSS"), Fet("pc", P, 1.26, L, "Y", "C", "k"),
            Fet("na", N, 0.84, L, "Y", "A", "m"), Fet("pa", P, 0.84, L, "Y", "A", "VDD")]


def inv_delay():
    """A slow inverter whose rising and falling delays are alike, for the control's band."""
    return [Fet("n", N, 0.42, 0.25, "Y", "A", "VSS"), Fet("p", P, 1.68, 0.15, "Y", "A", "VDD")]


def pulsecap():
    """The pulse cap's delay element: X is held at VDD while REQ is low and falls at the
    current that VB sets while REQ is high; CAP rises when X passes the inverter's threshold."""
    return [Fet("pre", P, 0.42, L, "X", "REQ", "VDD"), Fet("sw", N, 0.84, L, "X", "REQ", "m"),
            Fet("src", N, 0.84, 1, "m", "VB", "VSS"),
            Fet("capn", N, 0.42, L, "CAP", "X", "VSS"), Fet("capp", P, 0.84, L, "CAP", "X", "VDD")]


def pulsecap_ib():
    """A pulse cap with the diode that the bias current IB sets the current of both pulse caps with.

    The diode has half the width of the other cap's current source and 5.5 times its length. This cap's
    own source is SOURCE_L long, for its node carries less wiring than the other's.
    """
    return [Fet("diode", N, 0.42, 5.5, "IB", "IB", "VSS")] + [
        Fet(fet.name, fet.device, fet.w, SOURCE_L if fet.name == "src" else fet.l, fet.d,
            "IB" if fet.g == "VB" else fet.g, fet.s) for fet in pulsecap()]


SOURCE_L = 5


CELLS = {
    "inv_1": (lambda: inverter(0.42, 0.84), ("A", "Y", "VDD", "VSS")),
    "inv_2": (lambda: inverter(0.84, 1.68), ("A", "Y", "VDD", "VSS")),
    "inv_weak": (lambda: [Fet("n", N, 0.42, 1, "Y", "A", "VSS"), Fet("p", P, 0.42, 1, "Y", "A", "VDD")],
                 ("A", "Y", "VDD", "VSS")),
    "nand2": (lambda: [Fet("na", N, 0.64, L, "Y", "A", "m"), Fet("nb", N, 0.64, L, "m", "B", "VSS"),
                       Fet("pa", P, 0.84, L, "Y", "A", "VDD"), Fet("pb", P, 0.84, L, "Y", "B", "VDD")],
              ("A", "B", "Y", "VDD", "VSS")),
    "nor2": (lambda: [Fet("na", N, 0.42, L, "Y", "A", "VSS"), Fet("nb", N, 0.42, L, "Y", "B", "VSS"),
                      Fet("pa", P, 1.26, L, "Y", "A", "m"), Fet("pb", P, 1.26, L, "m", "B", "VDD")],
             ("A", "B", "Y", "VDD", "VSS")),
    "nor2_2": (lambda: [Fet("na", N, 0.84, L, "Y", "A", "VSS"), Fet("nb", N, 0.84, L, "Y", "B", "VSS"),
                        Fet("pa1", P, 0.84, L, "Y", "A", "m1"), Fet("pb1", P, 0.84, L, "m1", "B", "VDD"),
                        Fet("pb2", P, 0.84, L, "Y", "B", "m2"), Fet("pa2", P, 0.84, L, "m2", "A", "VDD")],
               ("A", "B", "Y", "VDD", "VSS")),
    "xnor2": (xnor2, ("A", "B", "Y", "VDD", "VSS")),
    "dffr": (dffr, ("D", "CK", "RN", "Q", "QN", "VDD", "VSS")),
    "strongarm": (strongarm, ("A", "B", "CKN", "YA", "YB", "VDD", "VSS")),
    "clkinv": (clkinv, ("A", "CK", "CKN", "Y", "VDD", "VSS")),
    "aoi21": (aoi21, ("A", "B", "C", "Y", "VDD", "VSS")),
    "statebit": (statebit, ("A", "B", "LN", "YA", "YB", "RN", "RNN", "Q", "QN", "VDD", "VSS")),
    "ramps": (ramps, ("LN", "NONE", "STOP", "STOPN", "DONE", "V1", "V2", "VDD", "VSS")),
    "compare": (compare, ("A", "B", "CKN", "YA", "YB", "VDD", "VSS")),
    "nor3": (nor3, ("A", "B", "C", "Y", "VDD", "VSS")),
    "nand3": (nand3, ("A", "B", "C", "Y", "VDD", "VSS")),
    "nor4": (nor4, ("A", "B", "C", "D", "Y", "VDD", "VSS")),
    "aoi22": (aoi22, ("A", "B", "C", "D", "Y", "VDD", "VSS")),
    "aoi42": (aoi42, ("A", "B", "C", "D", "E", "F", "Y", "VDD", "VSS")),
    "revgate": (revgate, ("A", "B", "C", "D", "E", "F", "Y", "VDD", "VSS")),
    "fwdgate": (fwdgate, ("A", "B", "C", "D", "E", "F", "G", "H", "I", "Y", "VDD", "VSS")),
    "keepgate": (keepgate, ("A", "B", "C", "D", "E", "F", "G", "Y", "VDD", "VSS")),
    "bandbit": (bandbit, ("A", "CK", "CKN", "RNN", "Q", "QN", "VDD", "VSS")),
    "oai21": (oai21, ("A", "B", "C", "Y", "VDD", "VSS")),
    "inv_delay": (inv_delay, ("A", "Y", "VDD", "VSS")),
    "pulsecap": (pulsecap, ("REQ", "VB", "X", "CAP", "VDD", "VSS")),
    "pulsecap_ib": (pulsecap_ib, ("REQ", "IB", "X", "CAP", "VDD", "VSS")),
}
DRAWN_ONLY = ("ramps", "compare")      # parts of a block, with no schematic of their own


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
