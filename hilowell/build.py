"""Build every layout and netlist: python -m hilowell.build [directory]."""

import sys

from . import cells, netlist


def main(directory="build"):
    for path in cells.build(directory):
        print(path)
    for path in netlist.write(f"{directory}/schematics"):
        print(path)


if __name__ == "__main__":
    main(*sys.argv[1:])
