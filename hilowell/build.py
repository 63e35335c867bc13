"""Build every layout and netlist: python -m hilowell.build [directory]."""

import glob
import re
import sys

from . import blocks, cells, logic, netlist

# cells of the generator beside the replica, held to the plan's transistor budget
GENERATOR_CELLS = ("divider", "pfd", "thcomp", "control", "sensor_n", "sensor_p")
BUDGET = 800
MOSFET = re.compile(r"sky130_fd_pr__[np]fet_")


def joined(lines):
    """SPICE lines with each continuation line ('+' first) joined to the line before it."""
    held = None
    for line in lines:
        if line.startswith("+"):
            if held is None:
                raise ValueError(f"a continuation line with no line before it: {line.strip()}")
            held += " " + line[1:].strip()
            continue
        if held is not None:
            yield held
        held = line.rstrip("\n")
    if held is not None:
        yield held


def transistors(paths):
    """Transistors of every subcircuit in the schematics, through their instances.

    A body is a list of None for each transistor and the name of each other
    subcircuit that it instantiates.
    """
    bodies = {}
    for path in paths:
        name = None
        with open(path) as handle:
            for line in joined(handle):
                words = line.split()
                if not words or words[0].startswith("*"):
                    continue
                if words[0].lower() == ".subckt":
                    name = words[1]
                    bodies[name] = []
                elif words[0].lower() == ".ends":
                    name = None
                elif name is not None and words[0][0] in "xX":
                    if any(MOSFET.match(word) for word in words):
                        bodies[name].append(None)
                    else:
                        bodies[name].append([word for word in words if "=" not in word][-1])
    counts = {}

    def count(name, seen=()):
        if name in counts:
            return counts[name]
        if name in seen:
            raise ValueError(f"subcircuit {name} instantiates itself")
        total = 0
        for child in bodies[name]:
            if child is None:
                total += 1
            elif child in bodies:
                total += count(child, seen + (name,))
        counts[name] = total
        return total

    for name in bodies:
        count(name)
    return counts


def generator_transistors(counts, cells=GENERATOR_CELLS):
    """Transistors of the generator's cells; a cell without a schematic fails."""
    missing = [name for name in cells if name not in counts]
    if missing:
        raise ValueError(f"no schematic defines {', '.join(missing)}")
    return sum(counts[name] for name in cells)


def within_budget(used, budget=BUDGET):
    return used <= budget


def main(directory="build"):
    for path in cells.build(directory) + logic.build(directory) + blocks.build(directory):
        print(path)
    for path in netlist.write(f"{directory}/schematics"):
        print(path)
    counts = transistors(sorted(glob.glob("schematics/*.spice")))
    used = generator_transistors(counts)
    print("transistors: " + ", ".join(f"{name} {counts[name]}" for name in sorted(counts)))
    print(f"transistors of the generator beside the replica: {used} of {BUDGET}")
    if not within_budget(used):
        print("the generator is over its transistor budget", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main(*sys.argv[1:])
