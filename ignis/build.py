# ------------------------------------------------------------------------------
# build.py    Layout, LEF and track-file generation
# ------------------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

from . import ROOT, cells, layout, lef, magic, template


def views(out, names):
    t = template.load()
    for folder in ("mag", "lef"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    for name in names:
        drawing = layout.draw(name, t)
        (out / "mag" / f"{name}.mag").write_text(magic.text(drawing, t))
        (out / "lef" / f"{name}.lef").write_text(lef.macro(drawing, t))


def site(out):
    t = template.load()
    for folder in ("lef", "tech"):
        (out / folder).mkdir(parents=True, exist_ok=True)
    (out / "lef" / f"{t.site}.lef").write_text(lef.site(t))
    (out / "tech" / "ignis.tracks").write_text(lef.tracks(t))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m ignis.build")
    parser.add_argument("what", choices=["views", "site", "gds"])
    parser.add_argument("cells", nargs="*")
    parser.add_argument("--out", type=Path, default=ROOT)
    args = parser.parse_args(argv)
    names = args.cells or cells.NAMES
    try:
        if args.what == "views":
            views(args.out, names)
            if not args.cells:
                site(args.out)
        elif args.what == "site":
            site(args.out)
        else:
            t = template.load()
            for name in names:
                magic.gds(name, t)
    except (layout.LayoutError, magic.MagicError, template.TemplateError, cells.CellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
