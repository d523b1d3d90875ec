# ------------------------------------------------------------------------------
# libcompare.py    Delay and slew differences between two Liberty files
# ------------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass

from .libread import Library, LibertyError

KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@dataclass(frozen=True)
class Difference:
    entry: str
    before: float
    after: float

    @property
    def absolute(self):
        return abs(self.after - self.before)

    @property
    def relative(self):
        if self.before == 0:
            return 0.0 if self.after == 0 else float("inf")
        return self.absolute / abs(self.before)


def entries(library, cell):
    """Every delay and slew entry of a cell, in seconds, by a name that says where it is."""
    found = {}
    for pin in library.cell(cell).all("pin"):
        for timing in pin.all("timing"):
            arc = f"{timing.get('related_pin', '?')}->{pin.name}"
            if timing.get("when"):
                arc += f" when {timing.get('when')}"
            if timing.get("timing_sense"):
                arc += f" {timing.get('timing_sense')}"
            for group in (group for kind in KINDS for group in timing.all(kind)):
                table = library.table(group)
                for i, slew in enumerate(table.slews):
                    for j, load in enumerate(table.loads):
                        name = f"{arc} {group.kind} slew {slew:g} load {load:g}"
                        if name in found:
                            raise LibertyError(f"{library.path}: {cell} has the entry {name} twice")
                        found[name] = table.values[i][j] * library.time_unit
    if not found:
        raise LibertyError(f"{library.path}: {cell} has no delay or slew table")
    return found


def compare(before, after, cell):
    """Differences of every entry, in the order of the first file; an entry in one file only fails."""
    old, new = entries(before, cell), entries(after, cell)
    alone = [name for name in old if name not in new] + [name for name in new if name not in old]
    if alone:
        raise LibertyError(f"{cell}: {len(alone)} entries are in one file only, first {alone[0]}")
    return [Difference(name, old[name], new[name]) for name in old]


def largest(differences):
    """The greatest absolute and the greatest relative difference; a tie goes to the first."""
    if not differences:
        raise LibertyError("no entries to compare")
    return (max(differences, key=lambda difference: difference.absolute),
            max(differences, key=lambda difference: difference.relative))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.libcompare")
    parser.add_argument("before")
    parser.add_argument("after")
    parser.add_argument("--cell", default="FAM_X1")
    args = parser.parse_args(argv)

    try:
        differences = compare(Library(args.before), Library(args.after), args.cell)
        widest, furthest = largest(differences)
    except LibertyError as error:
        print(f"libcompare: {error}", file=sys.stderr)
        return 1
    print(f"{args.cell}: {len(differences)} delay and slew entries compared")
    for title, found in (("largest absolute", widest), ("largest relative", furthest)):
        print(f"{title}: {found.absolute * 1e12:.3f} ps ({100 * found.relative:.3f}%) at {found.entry}, "
              f"{found.before * 1e12:.2f} ps before, {found.after * 1e12:.2f} ps after")
    return 0


if __name__ == "__main__":
    sys.exit(main())
