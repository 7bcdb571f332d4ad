# Batch build of the cell layouts
import argparse
import sys
from pathlib import Path

import klayout.db as db

from . import stick, tech
from .cells import CELLS


def make_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def build_cell(name, rules=None, layers=None, **params):
    rules = rules or tech.load_rules()
    layers = layers or tech.load_layers()
    module = CELLS[name]
    diagram = module.build(rules, **params)
    layout = make_layout()
    stick.Compiler(rules, layers).compile(diagram, layout)
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    names = args.cells or sorted(CELLS)
    for name in names:
        if name not in CELLS:
            print(f"build: unknown cell {name}", file=sys.stderr)
            return 2
        print(f"build: {name}")
        try:
            layout = build_cell(name)
        except (stick.StickError, tech.TechError) as err:
            print(f"build: {name} refused: {err}", file=sys.stderr)
            return 1
        layout.write(str(out / f"{name}.gds"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
