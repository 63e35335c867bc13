"""sky130A layers and the design rules that the generators draw to."""

import math
from dataclasses import dataclass

KIT = "sky130A"
DBU = 0.001
GRID_NM = 5


class RuleError(ValueError):
    """A drawing request that breaks a kit rule, named in the message."""


def kit(name):
    if name != KIT:
        raise RuleError(f"unknown kit '{name}': hilowell draws {KIT} only")
    return KIT


# gds layer and datatype
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via1": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "boundary": (235, 4),
}

# text and pin purposes of each routing layer
LABELS = {
    "li": ((67, 5), (67, 16)),
    "met1": ((68, 5), (68, 16)),
    "met2": ((69, 5), (69, 16)),
    "met3": ((70, 5), (70, 16)),
    "met4": ((71, 5), (71, 16)),
}


@dataclass(frozen=True)
class Device:
    name: str
    model: str
    polarity: str
    w_min: float
    l_min: float


DEVICES = {
    "nfet_01v8": Device("nfet_01v8", "sky130_fd_pr__nfet_01v8", "n", 0.42, 0.15),
    "pfet_01v8": Device("pfet_01v8", "sky130_fd_pr__pfet_01v8", "p", 0.42, 0.15),
}

MIM_MODEL = "sky130_fd_pr__cap_mim_m3_1"
MIM_CAP_AREA_FF = 2.0
MIM_DW_UM = 0.15


def device(name):
    try:
        return DEVICES[name]
    except KeyError:
        known = ", ".join(sorted(DEVICES))
        raise RuleError(f"unknown device '{name}': the generator draws {known}") from None


# rules in nm, named as in the kit's rule manual
RULES = {
    "difftap.1": 150,       # diff and tap width
    "difftap.3": 270,       # diff and tap spacing
    "difftap.8": 180,       # nwell enclosure of p diff
    "difftap.9": 340,       # n diff to nwell
    "difftap.10": 180,      # nwell enclosure of n tap
    "difftap.11": 130,      # p tap to nwell
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,           # poly to diff
    "poly.7": 250,          # diff beyond gate
    "poly.8": 130,          # poly beyond diff
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,         # diff enclosure of licon
    "licon.5c": 60,         # the same, on one pair of sides
    "licon.7": 120,         # tap enclosure of licon, on one pair of sides
    "licon.8": 50,          # poly enclosure of licon
    "licon.8a": 80,         # the same, on one pair of sides
    "licon.11": 55,         # diff licon to gate
    "licon.14": 190,        # poly licon to diff
    "licon.9": 235,         # poly licon to p diff, with psdm.5a
    "licon.15": 100,        # npc enclosure of poly licon
    "npc.1": 270,
    "nsd.1": 380,           # implant width and spacing
    "nsd.5a": 125,          # implant enclosure of diff and tap
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,             # li enclosure of licon, on one pair of sides
    "li.6": 56100,          # li area, nm2
    "ct.1": 170,            # mcon
    "ct.2": 190,
    "m1.1": 140,
    "m1.2": 140,
    "m1.4": 30,
    "m1.5": 60,
    "m1.6": 83000,
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "m2.1": 140,
    "m2.2": 140,
    "m2.4": 55,
    "m2.5": 85,
    "m2.6": 67600,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.5": 85,
    "m3.1": 300,
    "m3.2": 300,
    "m3.4": 65,
    "m3.6": 240000,
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,
    "via3.5": 90,
    "m4.1": 300,
    "m4.2": 300,
    "m4.3": 65,
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.2b": 1200,        # between bottom plates
    "capm.3": 140,          # met3 enclosure of capm
    "capm.4": 140,          # capm enclosure of via3
    "capm.5": 140,          # capm to via3
    "capm.8": 100,          # capm to via2
    "capm.11": 1340,        # capm to unrelated met3, the larger of the two decks
    "nwell.1": 840,
    "nwell.2a": 1270,
    "nwell.5a": 400,        # nwell beyond the dnwell edge
    "nwell.5b": 1030,       # nwell inside the dnwell edge
    "nwell.7": 4500,        # dnwell to unrelated nwell
    "dnwell.2": 3000,
    "dnwell.3": 6300,
}


def nm(value_um, what="value"):
    """Convert um to integer nm and refuse a value off the 5 nm grid."""
    if isinstance(value_um, bool) or not isinstance(value_um, (int, float)) or not math.isfinite(value_um):
        raise RuleError(f"{what} must be a finite number of um, not {value_um!r}")
    value = round(value_um * 1000)
    if abs(value - value_um * 1000) > 1e-6 or value % GRID_NM:
        raise RuleError(f"x.1b: {what} {value_um} um is off the {GRID_NM} nm grid")
    return value


def snap_up(value_nm):
    return -(-value_nm // GRID_NM) * GRID_NM


def snap_down(value_nm):
    return value_nm // GRID_NM * GRID_NM
