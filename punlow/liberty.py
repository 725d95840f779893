import argparse
import re
import sys

CELL = re.compile(r'^\s*cell\s*\(\s*"?([\w$]+)"?\s*\)\s*\{', re.M)
LEAKAGE = re.compile(r'^\s*cell_leakage_power\s*:\s*([-+0-9.eE]+)\s*;', re.M)
UNIT = re.compile(r'^\s*leakage_power_unit\s*:\s*"1(nW|uW|pW|mW)"\s*;', re.M)
COUNT = re.compile(r'^\s*(\d+)\s+(sky130_\w+)\s*$', re.M)
SCALE_TO_NW = {"pW": 1e-3, "nW": 1.0, "uW": 1e3, "mW": 1e6}


class LibertyError(Exception):
    pass


def cell_leakage_nw(text):
    """{cell: leakage in nW} from the cell_leakage_power of each cell of a Liberty file."""
    unit = UNIT.search(text)
    if unit is None:
        raise LibertyError("no leakage_power_unit in the library")
    scale = SCALE_TO_NW[unit.group(1)]

    starts = list(CELL.finditer(text))
    leakage = {}
    for index, start in enumerate(starts):
        end = starts[index + 1].start() if index + 1 < len(starts) else len(text)
        found = LEAKAGE.search(text, start.end(), end)
        if found:
            leakage[start.group(1)] = float(found.group(1)) * scale
    if not leakage:
        raise LibertyError("no cell with a cell_leakage_power in the library")
    return leakage


def cell_counts(text):
    """{cell: count} from the cell table of a Yosys stat report."""
    counts = {}
    for number, name in COUNT.findall(text):
        counts[name] = counts.get(name, 0) + int(number)
    if not counts:
        raise LibertyError("no kit cells in the stat report")
    return counts


def total_leakage_nw(leakage, counts):
    missing = sorted(name for name in counts if name not in leakage)
    if missing:
        raise LibertyError(f"no leakage in the library for {', '.join(missing)}")
    return sum(leakage[name] * number for name, number in counts.items())


def main(argv=None):
    parser = argparse.ArgumentParser(prog="punlow.liberty")
    parser.add_argument("liberty")
    parser.add_argument("--stat", help="Yosys stat report of the synthesised sequencer")
    parser.add_argument("--cell", action="append", default=[], metavar="NAME=COUNT",
                        help="more cells, such as the interface buffers")
    parser.add_argument("--name", default="sequencer_leakage_nw")
    arguments = parser.parse_args(argv)
    try:
        with open(arguments.liberty) as handle:
            leakage = cell_leakage_nw(handle.read())
        counts = {}
        if arguments.stat:
            with open(arguments.stat) as handle:
                counts = cell_counts(handle.read())
        for item in arguments.cell:
            name, _, number = item.partition("=")
            if not number.isdigit():
                raise LibertyError(f"--cell {item} is not NAME=COUNT")
            counts[name] = counts.get(name, 0) + int(number)
        if not counts:
            raise LibertyError("no cells given")
        total = total_leakage_nw(leakage, counts)
    except (OSError, LibertyError) as error:
        print(f"punlow.liberty: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.name} = {total:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
