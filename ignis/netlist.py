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


def check(found, wanted, where):
    missing = [name for name in wanted if not found.get(name)]
    unknown = sorted(set(found) - set(wanted))
    if missing:
        raise NetlistError(f"{where}: no instance of {', '.join(missing)}")
    if unknown:
        raise NetlistError(f"{where}: instances of cells outside the library: {', '.join(unknown)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.netlist")
    parser.add_argument("netlist", type=Path)
    args = parser.parse_args(argv)
    try:
        found = count(args.netlist)
        check(found, cells.NAMES, str(args.netlist))
    except NetlistError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in cells.NAMES:
        print(f"{name:<8} {found[name]:>4}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
