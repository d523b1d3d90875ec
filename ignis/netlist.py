# ------------------------------------------------------------------------------
# netlist.py    Cells placed in a routed block's netlist
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

from . import cells

KEYWORDS = {"module", "input", "output", "inout", "wire", "assign", "supply0", "supply1", "endmodule"}
INSTANCE = re.compile(r"^\s*([A-Za-z_]\w*)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.M)


class NetlistError(Exception):
    pass


def count(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no netlist at {path}")
    text = re.sub(r"//[^\n]*|/\*.*?\*/", "", path.read_text(), flags=re.S)
    modules = re.findall(r"^\s*module\s+(\w+)", text, re.M)
    if len(modules) != 1 or len(re.findall(r"^\s*endmodule\b", text, re.M)) != 1:
        raise NetlistError(f"{path}: holds {len(modules)} modules, not one closed module")
    return Counter(match[1] for match in INSTANCE.finditer(text) if match[1] not in KEYWORDS)


def count_def(path):
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"no DEF at {path}")
    section = re.search(r"^COMPONENTS (\d+) ;(.*?)^END COMPONENTS", path.read_text(), re.M | re.S)
    if not section:
        raise NetlistError(f"{path}: no COMPONENTS section")
    found = Counter(re.findall(r"^\s*-\s+\S+\s+(\S+)", section[2], re.M))
    if sum(found.values()) != int(section[1]):
        raise NetlistError(f"{path}: COMPONENTS gives {section[1]} and lists {sum(found.values())}")
    return found


def check(found, wanted, where):
    missing = [name for name in wanted if not found.get(name)]
    unknown = sorted(set(found) - set(wanted))
    if missing:
        raise NetlistError(f"{where}: no instance of {', '.join(missing)}")
    if unknown:
        raise NetlistError(f"{where}: instances of cells outside the library: {', '.join(unknown)}")


def logic_cells():
    return [name for name in cells.NAMES if cells.load(name).kind == "logic"]


def check_block(netlist, placement):
    """Logic cells from the netlist, and taps and fill from the DEF, since the netlist leaves those out."""
    logic = count(netlist)
    check(logic, logic_cells(), str(netlist))
    placed = count_def(placement)
    check(placed, cells.NAMES, str(placement))
    for name in logic_cells():
        if logic[name] != placed[name]:
            raise NetlistError(f"{netlist} holds {logic[name]} {name} and {placement} {placed[name]}")
    return placed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.netlist")
    parser.add_argument("netlist", type=Path)
    parser.add_argument("placement", type=Path)
    args = parser.parse_args(argv)
    try:
        found = check_block(args.netlist, args.placement)
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in cells.NAMES:
        print(f"{name:<8} {found[name]:>4}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
