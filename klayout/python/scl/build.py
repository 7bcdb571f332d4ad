# Batch build of the cell layouts
import argparse
import sys
import tomllib
from pathlib import Path

import klayout.db as db

from . import stick, tech
from .cells import CELLS


def make_layout():
    layout = db.Layout()
    layout.dbu = tech.DBU
    return layout


def build_cell(cell, rules=None, layers=None, **params):
    rules = rules or tech.load_rules()
    layers = layers or tech.load_layers()
    module = CELLS[cell]
    diagram = module.build(rules, **params)
    layout = make_layout()
    stick.Compiler(rules, layers).compile(diagram, layout)
    return layout


VARIANTS = Path(__file__).resolve().parent / "cells" / "variants.toml"


def load_variants(path=VARIANTS):
    """Each variant's cell and parameters, by the variant's name"""
    try:
        table = tomllib.loads(Path(path).read_text())
    except FileNotFoundError:
        raise tech.TechError(f"variant table {path} is missing")
    except tomllib.TOMLDecodeError as err:
        raise tech.TechError(f"variant table {path} is garbled: {err}")
    variants = {}
    for name, entry in table.items():
        if not isinstance(entry, dict) or entry.get("cell") not in CELLS:
            raise tech.TechError(f"variant {name} names no cell of the library")
        params = {key: value for key, value in entry.items() if key != "cell"}
        variants[name] = (entry["cell"], params)
    return variants


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write each cell's GDS")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--variants", action="store_true", help="write the sizing variants instead")
    parser.add_argument("cells", nargs="*")
    args = parser.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        jobs = load_variants() if args.variants else {name: (name, {}) for name in CELLS}
    except tech.TechError as err:
        print(f"build: {err}", file=sys.stderr)
        return 2
    names = args.cells or sorted(jobs)
    unknown = [name for name in names if name not in jobs]
    if unknown:
        print(f"build: unknown cell {', '.join(unknown)}", file=sys.stderr)
        return 2

    # Build every cell, and fail at the end if any was refused
    refused = []
    for name in names:
        cell, params = jobs[name]
        print(f"build: {name}")
        try:
            layout = build_cell(cell, name=name, **params)
        except (stick.StickError, tech.TechError) as err:
            print(f"build: {name} refused: {err}", file=sys.stderr)
            refused.append(name)
            continue
        layout.write(str(out / f"{name}.gds"))
    if refused:
        print(f"build: {len(refused)} of {len(names)} refused: {', '.join(refused)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
