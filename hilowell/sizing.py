"""Replica slope, loop time constant and pump current: python -m hilowell.sizing."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from . import devices, tech
from .cells import REPLICA

ROOT = Path(__file__).resolve().parent.parent
BENCH = "benches/replica.sp"
SWEEP = "benches/replica_sweep.sp"
EXTRACTED = "build/extracted/replica.spice"
LOAD = "build/extracted/inv_1.spice"       # the pfd's tap input, which the benches hang on TAP
GDS = "build/gds/replica.gds"
RUNS = "build/sizing"
REPORT = "doc/sizing.rst"
EXTRACT = ["signoff", "extract", "signoff/bbgen.toml", "replica", "inv_1"]


class SizingError(RuntimeError):
    """A sizing step that could not run or gave an unusable figure."""


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"{what} is not a finite number: {value!r}")
    return float(value)


def positive(value, what):
    if finite(value, what) <= 0:
        raise SizingError(f"{what} must be positive, not {value!r}")
    return float(value)


# equation 2 of the paper

PAPER = {"cl": 20e-12, "tin": 100e-9, "icp": 150e-6, "kcpr": 7.03e-9}
PAPER_TAU = 1.897e-6
TAU_TOLERANCE = 0.01


def loop_tau(cl, tin, icp, kcpr):
    """Loop time constant in s from CL in F, Tin in s, Icp in A and Kcpr in s/V."""
    return (positive(cl, "CL") * positive(tin, "Tin")
            / (positive(icp, "Icp") * positive(abs(finite(kcpr, "Kcpr")), "Kcpr")))


def check_tau(value, expected=PAPER_TAU, tolerance=TAU_TOLERANCE):
    """Raise unless value is within tolerance (a fraction) of expected."""
    value = finite(value, "tau")
    error = abs(value - expected) / expected
    if error > tolerance:
        raise SizingError(f"tau {value * 1e6:.4f} us is {error * 100:.2f}% from "
                          f"{expected * 1e6:.3f} us, over the {tolerance * 100:g}% allowed")
    return value


# pump current for a wanted time constant

TIN = 200e-9
TAU = 1.5e-6
LOADS = {"nw": 12e-12, "pw": 8e-12}


def pump_current(cl, tin, tau, kcpr):
    """Icp in A from equation 2, with the magnitude of Kcpr in s/V."""
    return (positive(cl, "CL") * positive(tin, "Tin")
            / (positive(tau, "tau") * positive(abs(finite(kcpr, "Kcpr")), "Kcpr")))


def least_squares(points):
    """Slope and intercept of the least-squares line through (x, y) points."""
    points = [(finite(x, "x"), finite(y, "y")) for x, y in points]
    if len(points) < 2:
        raise SizingError(f"a line needs at least two points, not {len(points)}")
    xs = [x for x, _ in points]
    if len(set(xs)) < 2:
        raise SizingError(f"every point has x = {xs[0]}; the slope is undefined")
    x_mean = sum(xs) / len(xs)
    y_mean = sum(y for _, y in points) / len(points)
    sxx = sum((x - x_mean) ** 2 for x in xs)
    sxy = sum((x - x_mean) * (y - y_mean) for x, y in points)
    slope = sxy / sxx
    return slope, y_mean - slope * x_mean


# replica load

TARGET_NS = 100.0
PROBE_SCALE = 0.9


def fit_mim_side(pairs, target=TARGET_NS):
    """MIM side in um, on the grid, that puts the delay at target ns.

    pairs are (MIM side in um, zero-bias delay in ns) from extracted runs.
    The delay is taken as linear in the MIM's area capacitance.
    """
    pairs = [(positive(side, "MIM side"), positive(delay, "delay")) for side, delay in pairs]
    if len({side for side, _ in pairs}) < 2:
        raise SizingError("the load fit needs runs at two or more distinct MIM sizes")
    slope, intercept = least_squares(
        [(devices.mim_capacitance_ff(side, side), delay) for side, delay in pairs])
    if slope <= 0:
        raise SizingError(f"the delay falls as the MIM grows ({slope:.4g} ns/fF)")
    capacitance = (positive(target, "target delay") - intercept) / slope
    if capacitance <= 0:
        raise SizingError(f"{target} ns would need {capacitance:.3g} fF of MIM")
    side_nm = round((math.sqrt(capacitance / tech.MIM_CAP_AREA_FF) - tech.MIM_DW_UM) * 1000
                    / tech.GRID_NM) * tech.GRID_NM
    if side_nm < tech.RULES["capm.1"]:
        raise SizingError(f"the fitted MIM side {side_nm / 1000} um is under "
                          f"{tech.RULES['capm.1'] / 1000} um (capm.1)")
    return side_nm / 1000


def mim_side(netlist):
    """The drawn side in um of the netlist's MIM units, which must all be square and equal."""
    sides = set()
    count = 0
    for line in netlist.splitlines():
        if tech.MIM_MODEL in line.split():
            values = dict(re.findall(r"\b([wl])=(\S+)", line))
            if set(values) != {"w", "l"} or values["w"] != values["l"]:
                raise SizingError(f"MIM unit is not a square of given w and l: {line.strip()}")
            sides.add(values["w"])
            count += 1
    if count != REPLICA.stages:
        raise SizingError(f"the netlist holds {count} MIM units, not {REPLICA.stages}")
    if len(sides) != 1:
        raise SizingError(f"the MIM units differ in size: {', '.join(sorted(sides))} um")
    return positive(float(sides.pop()), "MIM side")


def resize_mim(netlist, side):
    """The netlist text with every cap_mim_m3_1 drawn side set to side um."""
    mim_side(netlist)
    value = f"{tech.nm(side, 'MIM side') / 1000:g}"
    lines = []
    for line in netlist.splitlines(keepends=True):
        if tech.MIM_MODEL in line.split():
            line = re.sub(r"\b([wl])=\S+", rf"\g<1>={value}", line)
        lines.append(line)
    return "".join(lines)


# bench output

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
ERROR = re.compile(r"^.*\b(error|fatal|failed)\b.*$", re.IGNORECASE | re.MULTILINE)
BENCH_FIGURES = ("delay_ns", "target_offset_pct", "kcpr_nw", "kcpr_pw")
WELLS = ("nw", "pw")
OFFSETS = {"m100": -0.1, "m050": -0.05, "p050": 0.05, "p100": 0.1}
SWEEP_FIGURES = ("delay_zero_ns",) + tuple(
    f"delay_{well}_{tag}_ns" for well in WELLS for tag in OFFSETS)


def check_log(text):
    """Raise on the first line of ngspice output that reports an error."""
    match = ERROR.search(text)
    if match:
        raise SizingError(f"ngspice reported: {match.group(0).strip()}")


def parse_figures(text, names):
    """Values of 'name = number' lines, each name present exactly once."""
    figures = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=(.*)$", text, re.MULTILINE)
        if not hits:
            raise SizingError(f"figure {name} is missing from the output")
        if len(hits) > 1:
            raise SizingError(f"figure {name} is printed {len(hits)} times")
        value = hits[0].strip()
        if not NUMBER.fullmatch(value):
            raise SizingError(f"figure {name} has no numeric value: {value!r}")
        figures[name] = finite(float(value), f"figure {name}")
    return figures


def sweep_points(figures):
    """Sweep figures as (bias offset in V, delay in ns) per well."""
    points = {}
    for well in WELLS:
        points[well] = sorted([(0.0, figures["delay_zero_ns"])]
                              + [(offset, figures[f"delay_{well}_{tag}_ns"])
                                 for tag, offset in OFFSETS.items()])
    return points


def fit_kcpr(points):
    """Slope in ns/V and the largest residual in ns, per well."""
    fits = {}
    for well, well_points in points.items():
        slope, intercept = least_squares(well_points)
        residual = max(abs(y - (intercept + slope * x)) for x, y in well_points)
        fits[well] = {"kcpr": slope, "residual": residual}
    return fits


AGREEMENT = 0.03


def compare(fits, sweep, bench, tolerance=AGREEMENT):
    """Raise unless the fit and the bench's central differences agree."""
    zero, delay = sweep["delay_zero_ns"], bench["delay_ns"]
    if abs(zero - delay) > 1e-3 * abs(delay):
        raise SizingError(f"zero-bias delay {zero} ns in the sweep, {delay} ns in the bench")
    for well in WELLS:
        fitted, central = fits[well]["kcpr"], bench[f"kcpr_{well}"]
        if central == 0 or fitted * central <= 0 or abs(fitted - central) > tolerance * abs(central):
            raise SizingError(f"Kcpr on {well}: {fitted:.3f} ns/V fitted against {central:.3f} ns/V "
                              f"by central difference, beyond {tolerance * 100:g}%")


# ngspice runs

SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\n"


def kit_library():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SizingError("PDK_ROOT is not set")
    path = Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not path.is_file():
        raise SizingError(f"the kit library {path} is missing")
    return path


def run_spice(deck, folder, names, include=None):
    """Run deck text under the project's tt header in its own folder; return its figures."""
    lines = deck.splitlines(keepends=True)
    if not lines:
        raise SizingError("the deck is empty")
    header = [f".lib {kit_library()} tt\n", ".temp 27\n", ".param vdd=1.2 vddh=3.3\n"]
    if include is None:
        include = []
    elif isinstance(include, (str, Path)):
        include = [include]
    for path in map(Path, include):
        if not path.is_file():
            raise SizingError(f"the netlist {path} is missing")
        header.append(f".include {path.resolve()}\n")

    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("".join(lines[:1] + header + lines[1:]))
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SizingError("ngspice is not on the PATH") from None
    (folder / "run.log").write_text(result.stdout)
    if result.returncode:
        raise SizingError(f"ngspice exited with {result.returncode}; see {folder / 'run.log'}")
    check_log(result.stdout)
    return parse_figures(result.stdout, names)


def run_deck(deck, netlist, folder, names):
    deck = Path(deck)
    if not deck.is_file():
        raise SizingError(f"the deck {deck} is missing")
    return run_spice(deck.read_text(), folder, names, include=netlist)


# island well capacitance

JUNCTIONS = (
    ("dnwell", "sky130_fd_pr__model__parasitic__diode_ps2dn", "vss", "vnw"),
    ("pwell", "sky130_fd_pr__model__parasitic__diode_pw2dn", "vpw", "vnw"),
    ("nwell_outside", "sky130_fd_pr__model__parasitic__diode_pd2nw", "vss", "vnw"),
)


def island_areas(layout):
    """Drawn area (um2) and perimeter (um) of each well region of the island."""
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SizingError(f"the layout has {len(tops)} top cells, not one")

    def region(name):
        shapes = kdb.Region(tops[0].begin_shapes_rec(layout.layer(*tech.LAYERS[name])))
        shapes.merge()
        return shapes

    dnwell, nwell = region("dnwell"), region("nwell")
    if dnwell.is_empty():
        raise SizingError("the layout has no dnwell")
    regions = {"dnwell": dnwell, "pwell": dnwell - nwell, "nwell_outside": nwell - dnwell}
    return {name: (shapes.area() * layout.dbu ** 2, shapes.perimeter() * layout.dbu)
            for name, shapes in regions.items()}


def well_deck(areas):
    lines = ["island well capacitance from the kit's junction models\n",
             "vnw vnw 0 dc {vdd} ac 1\n", "vpw vpw 0 dc 0 ac 0\n", "vss vss 0 dc 0\n"]
    for name, model, anode, cathode in JUNCTIONS:
        area = areas[name][0]
        if area > 0:
            lines.append(f"x{name} {anode} {cathode} {model} area={area:.4f} perim=0\n")
    lines += [".control\n", "set num_threads=1\n",
              "ac lin 1 1meg 1meg\n",
              "let cap = -imag(i(vnw)) / (2 * pi * 1e6) * 1e15\n",
              "set c_nw = $&cap\n",
              "alter @vnw[acmag] = 0\n", "alter @vpw[acmag] = 1\n",
              "ac lin 1 1meg 1meg\n",
              "let cap = -imag(i(vpw)) / (2 * pi * 1e6) * 1e15\n",
              "set c_pw = $&cap\n",
              'echo "c_nw_ff = $c_nw"\n', 'echo "c_pw_ff = $c_pw"\n',
              ".endc\n", ".end\n"]
    return "".join(lines)


def well_capacitance(areas, folder):
    """Small-signal capacitance (fF) of each well at zero body bias, area terms only."""
    figures = run_spice(well_deck(areas), folder, ("c_nw_ff", "c_pw_ff"))
    for name, value in figures.items():
        positive(value, name)
    return {"nw": figures["c_nw_ff"], "pw": figures["c_pw_ff"]}


# command

def extract():
    path = ROOT / EXTRACTED
    started = time.time()
    try:
        result = subprocess.run(EXTRACT, cwd=ROOT, stdin=subprocess.DEVNULL,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        raise SizingError("signoff is not on the PATH") from None
    if result.returncode:
        raise SizingError(f"{' '.join(EXTRACT)} exited with {result.returncode}:\n{result.stdout}")
    for written in (path, ROOT / LOAD):
        if not written.is_file() or written.stat().st_mtime < started - 1:
            raise SizingError(f"{' '.join(EXTRACT)} did not write {written.relative_to(ROOT)}")
    return path


def study():
    """Every figure of the report, from the extracted replica."""
    figures = {"tau_paper": check_tau(loop_tau(**PAPER))}
    runs = ROOT / RUNS
    runs.mkdir(parents=True, exist_ok=True)

    # every run reads one copy, since the shared netlist may be extracted again meanwhile
    netlist = write_copy(extract().read_text(), runs / "replica.spice")
    tap_load = write_copy((ROOT / LOAD).read_text(), runs / "inv_1.spice")
    text = netlist.read_text()
    drawn = mim_side(text)
    figures["mim"] = drawn
    gds = ROOT / GDS
    if not gds.is_file():
        raise SizingError(f"the layout {GDS} is missing; run python -m hilowell.build")
    layout = kdb.Layout()
    layout.read(str(gds))
    areas = island_areas(layout)

    sweep = run_deck(ROOT / SWEEP, [netlist, tap_load], runs / "sweep", SWEEP_FIGURES)
    bench = run_deck(ROOT / BENCH, [netlist, tap_load], runs / "bench", BENCH_FIGURES)
    points = sweep_points(sweep)
    fits = fit_kcpr(points)
    compare(fits, sweep, bench)
    figures.update(sweep=sweep, bench=bench, points=points, fits=fits)

    island = well_capacitance(areas, runs / "wells")
    figures.update(areas=areas, island=island)

    pumps = {}
    for well in WELLS:
        load = LOADS[well] + island[well] * 1e-15
        pumps[well] = {"load": load, "icp": pump_current(load, TIN, TAU, fits[well]["kcpr"] * 1e-9)}
    figures["pumps"] = pumps

    # the load probe edits the MIM units in a copy, so its wiring is that of the drawn side
    probe_side = round(drawn * PROBE_SCALE * 1000 / tech.GRID_NM) * tech.GRID_NM / 1000
    probe = run_spice((ROOT / BENCH).read_text(), runs / "mim_probe", BENCH_FIGURES,
                      include=[write_copy(resize_mim(text, probe_side), runs / "mim_probe.spice"), tap_load])
    side = fit_mim_side([(drawn, bench["delay_ns"]), (probe_side, probe["delay_ns"])])
    resized = None
    if side != drawn:
        resized = run_spice((ROOT / BENCH).read_text(), runs / "mim_fit", BENCH_FIGURES,
                            include=[write_copy(resize_mim(text, side), runs / "mim_fit.spice"), tap_load])
    figures["load"] = {"probe_side": probe_side, "probe": probe, "side": side, "resized": resized}
    return figures


def write_copy(text, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def rows(figures):
    """(figure, value, unit, source) rows of the summary."""
    fits, bench, pumps = figures["fits"], figures["bench"], figures["pumps"]
    load = figures["load"]
    result = [("tau, paper values", f"{figures['tau_paper'] * 1e6:.4f}", "us", "equation 2")]
    result.append(("zero-bias delay", f"{bench['delay_ns']:.3f}", "ns", BENCH))
    for well in WELLS:
        name = well.upper()
        result += [
            (f"Kcpr {name}, least squares", f"{fits[well]['kcpr']:.2f}", "ns/V", SWEEP),
            (f"Kcpr {name}, central difference", f"{bench[f'kcpr_{well}']:.2f}", "ns/V", BENCH),
            (f"island {name} junctions", f"{figures['island'][well] / 1000:.3f}", "pF", "well deck"),
            (f"Icp {name}", f"{pumps[well]['icp'] * 1e6:.2f}", "uA", "equation 2"),
        ]
    result.append(("MIM side for 100 ns", f"{load['side']:.3f}", "um", "load fit"))
    if load["resized"]:
        result.append(("delay at that side", f"{load['resized']['delay_ns']:.3f}", "ns", BENCH))
    return result


def table(rows, header):
    widths = [max(len(str(row[i])) for row in rows + [header]) for i in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    for row in rows:
        lines.append("  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip())
    lines.append(rule)
    return "\n".join(lines) + "\n"


def report(figures):
    """The text of doc/sizing.rst."""
    fits, bench, points = figures["fits"], figures["bench"], figures["points"]
    areas, island, pumps, load = figures["areas"], figures["island"], figures["pumps"], figures["load"]
    out = [".. generated by python -m hilowell.sizing; do not edit\n\n",
           "Replica sizing and pump current\n", "=" * 31 + "\n\n",
           "Each well has a charge pump, and the loop through the replica is first order with "
           "the time constant of equation 2 in *DLL-based Body Bias Generator for Independent "
           "N-Well and P-Well Biasing*, section 3.3, tau = CL Tin / (Icp Kcpr). The figures "
           f"below are simulated on the extracted replica (``{EXTRACTED}``, written by "
           f"``{' '.join(EXTRACT)}``) at tt, 27 C and VDDR = 1.2 V. Each run has a folder under "
           f"``{RUNS}`` and uses one ngspice thread.\n\n"]

    out += ["Equation 2\n", "----------\n\n",
            "With the paper's values (CL = 20 pF, Tin = 100 ns, Icp = 150 uA, Kcpr = 7.03 ns/V) "
            f"equation 2 gives {figures['tau_paper'] * 1e6:.4f} us. The sizing command fails if this "
            f"differs from {PAPER_TAU * 1e6:.3f} us by more than {TAU_TOLERANCE * 100:g}%.\n\n"]

    out += ["Replica slope\n", "-------------\n\n",
            f"``{SWEEP}`` moves one well at a time over +-100 mV about zero bias (VNW = VDD, "
            "VPW = 0) in 50 mV steps and measures the delay from the rise of IN to the rise of OUT "
            "at half of VDDR. Kcpr is the least-squares slope of those five points. As a second "
            f"calculation, ``{BENCH}`` takes the central difference over +-50 mV. The command "
            f"fails if the two differ by more than {AGREEMENT * 100:g}% or in sign.\n\n"]
    sweep_rows = []
    for index, (offset, _) in enumerate(points["nw"]):
        sweep_rows.append((f"{offset * 1000:+.0f}" if offset else "0", f"{points['nw'][index][1]:.3f}",
                           f"{points['pw'][index][1]:.3f}"))
    out.append(table(sweep_rows, ("Offset (mV)", "Delay, VNW moved (ns)", "Delay, VPW moved (ns)")))
    out.append(f"\nDelays from ``{SWEEP}``.\n\n")
    slope_rows = [(well.upper(), f"{fits[well]['kcpr']:.2f}", f"{fits[well]['residual']:.3f}",
                   f"{bench[f'kcpr_{well}']:.2f}") for well in WELLS]
    out.append(table(slope_rows, ("Well", "Kcpr, fit (ns/V)", "Largest residual (ns)",
                                  "Kcpr, central difference (ns/V)")))
    out.append(f"\nThe fit and its residual are from ``{SWEEP}``, the central difference from "
               f"``{BENCH}``. The zero-bias delay is {bench['delay_ns']:.3f} ns, "
               f"{bench['target_offset_pct']:.3f}% from the 100 ns reference period "
               f"(``{BENCH}``).\n\n")

    out += ["Island well capacitance\n", "-----------------------\n\n",
            "The junctions of the deep n-well island add to the load of each pump. Their "
            "capacitance is taken from the area terms of the kit's junction models, simulated at "
            f"1 MHz and zero body bias on the drawn areas of ``{GDS}`` by a deck that the sizing "
            f"command writes (``{RUNS}/wells/run.sp``). The junction between the P-well and the "
            "deep n-well is counted on both wells, because the other pump holds its well. The "
            "sidewall terms are not included, since ngspice gives almost no capacitance for the "
            "perimeter terms of these models under the kit's scale option. The figures are "
            "therefore a lower bound.\n\n"]
    names = {"dnwell": "deep n-well to substrate (ps2dn)",
             "pwell": "P-well to deep n-well (pw2dn)",
             "nwell_outside": "N-well beyond the deep n-well (pd2nw)"}
    area_rows = [(names[name], f"{areas[name][0]:.1f}", f"{areas[name][1]:.1f}")
                 for name, *_ in JUNCTIONS]
    out.append(table(area_rows, ("Junction", "Area (um2)", "Perimeter, not included (um)")))
    out.append(f"\nThe well deck gives {island['nw'] / 1000:.3f} pF on VNW and "
               f"{island['pw'] / 1000:.3f} pF on VPW. The extracted netlist carries a flat "
               "estimate of the well capacitance from the extractor, which is not used here.\n\n")

    out += ["Pump current\n", "------------\n\n",
            f"The pump current for tau = {TAU * 1e6:g} us with Tin = {TIN * 1e9:g} ns follows from "
            "equation 2 with the magnitude of the fitted Kcpr. CL is the well load of the logic "
            "region plus the island junctions.\n\n"]
    pump_rows = [(well.upper(), f"{LOADS[well] * 1e12:g}", f"{island[well] / 1000:.3f}",
                  f"{pumps[well]['load'] * 1e12:.3f}", f"{abs(fits[well]['kcpr']):.2f}",
                  f"{pumps[well]['icp'] * 1e6:.2f}") for well in WELLS]
    out.append(table(pump_rows, ("Well", "Logic load (pF)", "Island (pF)", "CL (pF)",
                                 "Kcpr (ns/V)", "Icp (uA)")))
    out.append(f"\nKcpr is from ``{SWEEP}`` and the island figure from the well deck.\n\n")

    resized = load["resized"]
    out += ["Replica load\n", "------------\n\n",
            "The delay is taken as linear in the MIM's area capacitance. The drawn side of "
            f"{figures['mim']:g} um and a probe at {load['probe_side']:g} um give the side for a 100 ns delay, "
            "snapped to the 5 nm grid. The probe and the check at the fitted side change the MIM "
            "units in a copy of the extracted netlist, so their wiring is that of the drawn side "
            "and the figures are estimates until the replica is drawn and extracted again.\n\n"]
    if not resized:
        out.append(f"The fit returns the drawn side of {figures['mim']:g} um, so no check run is made.\n\n")
    load_rows = [(f"{figures['mim']:g}", "extracted", f"{bench['delay_ns']:.3f}",
                  f"{bench['kcpr_nw']:.2f}", f"{bench['kcpr_pw']:.2f}"),
                 (f"{load['probe_side']:g}", "probe", f"{load['probe']['delay_ns']:.3f}",
                  f"{load['probe']['kcpr_nw']:.2f}", f"{load['probe']['kcpr_pw']:.2f}")]
    if resized:
        load_rows.append((f"{load['side']:g}", "fitted", f"{resized['delay_ns']:.3f}",
                          f"{resized['kcpr_nw']:.2f}", f"{resized['kcpr_pw']:.2f}"))
    out.append(table(load_rows, ("MIM side (um)", "Netlist", "Delay (ns)", "Kcpr NW (ns/V)",
                                 "Kcpr PW (ns/V)")))
    out.append(f"\nEvery row is from ``{BENCH}``.\n")
    return "".join(out)


def main():
    started = time.monotonic()
    try:
        figures = study()
    except SizingError as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    path = ROOT / REPORT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(report(figures))
    summary = rows(figures)
    print(table(summary, ("Figure", "Value", "Unit", "Source")), end="")
    print(f"wrote {REPORT} in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
