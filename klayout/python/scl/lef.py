# LEF abstracts of the SCL cells
import argparse
import re
import sys
from collections import namedtuple
from decimal import Decimal
from pathlib import Path

import klayout.db as db

from scl import tech

SITE_NAME = "scl_site"
GENERATOR = "scl.lef"

Port = namedtuple("Port", "direction use shape")

# Declare the bias rails ANALOG, because OpenROAD treats POWER and GROUND pins as supplies and
# leaves them out of the netlists it writes. The slice must mark VBN and VBP special with type
# ANALOG, or the placer pulls on them and the routers route them.
BIAS_USE = "ANALOG"

DEFAULT_PORTS = {
    "A": Port("INPUT", "SIGNAL", None),
    "A_N": Port("INPUT", "SIGNAL", None),
    "Y": Port("OUTPUT", "SIGNAL", None),
    "Y_N": Port("OUTPUT", "SIGNAL", None),
    "HI": Port("OUTPUT", "SIGNAL", None),
    "LO": Port("OUTPUT", "SIGNAL", None),
    "IREF": Port("INOUT", BIAS_USE, None),
    "IAMP": Port("INOUT", BIAS_USE, None),
    "VREF": Port("INOUT", BIAS_USE, None),
    "VDD": Port("INOUT", "POWER", "ABUTMENT"),
    "VSS": Port("INOUT", "GROUND", "ABUTMENT"),
    "VBN": Port("INOUT", BIAS_USE, "ABUTMENT"),
    "VBP": Port("INOUT", BIAS_USE, "ABUTMENT"),
}

MACRO_CLASSES = {"scl_tap": "CORE WELLTAP"}

DIRECTIONS = {"INPUT", "OUTPUT", "INOUT"}
USES = {"SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK"}

# Abstract these layers and refuse the others
OBSTRUCTION_LAYERS = ["Metal1.drawing", "Via1.drawing", "Metal2.drawing"]
REFUSED_LAYERS = [
    "Via2.drawing", "Metal3.drawing", "Via3.drawing", "Metal4.drawing", "Via4.drawing",
    "Metal5.drawing", "TopVia1.drawing", "TopMetal1.drawing", "TopVia2.drawing",
    "TopMetal2.drawing", "Metal2.pin", "Metal2.text",
]


class LefError(Exception):
    pass


def tech_lef_path():
    return tech.kit_root() / "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef"


def read_tech_lef(path=None):
    """Return the manufacturing grid in um and the set of layer names."""
    path = Path(path) if path else tech_lef_path()
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise LefError(f"technology LEF {path} is missing")
    grid = re.search(r"^\s*MANUFACTURINGGRID\s+([0-9.]+)\s*;", text, re.MULTILINE)
    if not grid:
        raise LefError(f"technology LEF {path} gives no MANUFACTURINGGRID")
    names = set(re.findall(r"^\s*LAYER\s+(\S+)\s*$", text, re.MULTILINE))
    if not names:
        raise LefError(f"technology LEF {path} defines no layer")
    return Decimal(grid.group(1)), names


def microns(value, dbu):
    return format((Decimal(value) * Decimal(repr(dbu))).normalize(), "f")


class Kit:
    """Layer numbers, LEF layer names and grid, all read from the kit."""

    def __init__(self, layer_map=None, tech_lef=None):
        self.layers = tech.load_layers(layer_map)
        self.grid, lef_layers = read_tech_lef(tech_lef)
        self.lef_names = {}
        for name in OBSTRUCTION_LAYERS:
            lef_name = name.split(".")[0]
            if lef_name not in lef_layers:
                raise LefError(f"layer {lef_name} is not in the technology LEF")
            self.lef_names[name] = lef_name

    def index(self, layout, name):
        number, datatype = tech.layer(self.layers, name)
        return layout.layer(number, datatype)


class Cell:
    """The shapes of one cell that its abstract needs, flattened, in DBU."""

    def __init__(self, gds_path, cell_name, kit):
        self.name = cell_name
        layout = db.Layout()
        try:
            layout.read(str(gds_path))
        except Exception as err:
            raise LefError(f"{gds_path}: cannot read: {err}")
        cell = layout.cell(cell_name)
        if cell is None:
            raise LefError(f"{gds_path}: no cell named {cell_name}")
        self.dbu = layout.dbu

        def region(name):
            return db.Region(cell.begin_shapes_rec(kit.index(layout, name))).merged()

        self.boundary = region("prBoundary.boundary")
        self.pins = region("Metal1.pin")
        self.metal = {name: region(name) for name in OBSTRUCTION_LAYERS}
        self.refused = {name: region(name) for name in REFUSED_LAYERS}
        self.labels = []
        label_layer = kit.index(layout, "Metal1.text")
        shapes = cell.begin_shapes_rec(label_layer)
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                text = shape.text.transformed(shapes.trans())
                self.labels.append((text.string, text.position()))
            shapes.next()


def check_grid(cell, region, what, grid_dbu):
    for polygon in region.each():
        for point in polygon.each_point_hull():
            if point.x % grid_dbu or point.y % grid_dbu:
                raise LefError(
                    f"{cell.name}: {what} has a vertex at "
                    f"({microns(point.x, cell.dbu)}, {microns(point.y, cell.dbu)}), "
                    f"off the manufacturing grid")


def rectangles(cell, region, what):
    boxes = []
    for polygon in region.each():
        if not polygon.is_rectilinear():
            raise LefError(f"{cell.name}: {what} has a shape that is not rectilinear")
        if polygon.is_box():
            boxes.append(polygon.bbox())
            continue
        for piece in polygon.decompose_convex(db.Polygon.PO_horizontal):
            if not piece.is_box():
                raise LefError(f"{cell.name}: {what} does not split into rectangles")
            boxes.append(piece.bbox())
    return sorted(boxes, key=lambda box: (box.bottom, box.left, box.top, box.right))


def to_units(length_um, dbu, what):
    units = Decimal(str(length_um)) / Decimal(repr(dbu))
    if units != units.to_integral_value():
        raise LefError(f"{what} of {length_um} um is no whole number of database units")
    return int(units)


def measure_boundary(cell):
    """Return the boundary's width and height in DBU, after the site checks."""
    if cell.boundary.is_empty():
        raise LefError(f"{cell.name}: no boundary on prBoundary.boundary")
    polygons = list(cell.boundary.each())
    if len(polygons) != 1 or not polygons[0].is_box():
        raise LefError(f"{cell.name}: the boundary is not one rectangle")
    box = polygons[0].bbox()
    if box.left != 0 or box.bottom != 0:
        raise LefError(
            f"{cell.name}: the boundary starts at ({microns(box.left, cell.dbu)}, "
            f"{microns(box.bottom, cell.dbu)}), not at the origin")

    # Check width and height against the site
    site_width = to_units(tech.SITE_WIDTH, cell.dbu, "site width")
    row_height = to_units(tech.ROW_HEIGHT, cell.dbu, "row height")
    if box.height() != row_height:
        raise LefError(
            f"{cell.name}: height {microns(box.height(), cell.dbu)} um is not one row "
            f"({tech.ROW_HEIGHT} um)")
    if box.width() % site_width:
        raise LefError(
            f"{cell.name}: width {microns(box.width(), cell.dbu)} um is not a whole number "
            f"of sites ({tech.SITE_WIDTH} um)")
    return box.width(), box.height()


def assign_labels(cell, ports, explicit):
    """Return the merged pin shapes of each port, keyed by port name."""
    pieces = list(cell.pins.each())
    owners = [set() for _ in pieces]

    # Place each label on the pin shape under it
    for name, position in cell.labels:
        if name not in ports:
            raise LefError(f"{cell.name}: label {name!r} names no known port")
        hits = [i for i, piece in enumerate(pieces) if piece.inside(position)]
        if not hits:
            raise LefError(
                f"{cell.name}: label {name} at ({microns(position.x, cell.dbu)}, "
                f"{microns(position.y, cell.dbu)}) has no Metal1.pin shape under it")
        for i in hits:
            owners[i].add(name)

    # Give each pin shape exactly one port
    shapes = {}
    for piece, names in zip(pieces, owners):
        box = piece.bbox()
        where = (f"({microns(box.left, cell.dbu)}, {microns(box.bottom, cell.dbu)}) to "
                 f"({microns(box.right, cell.dbu)}, {microns(box.top, cell.dbu)})")
        if not names:
            raise LefError(f"{cell.name}: pin shape {where} has no label")
        if len(names) > 1:
            raise LefError(
                f"{cell.name}: pin shape {where} has two labels: {', '.join(sorted(names))}")
        shapes.setdefault(names.pop(), db.Region()).insert(piece)

    if explicit:
        missing = [name for name in ports if name not in shapes]
        if missing:
            raise LefError(f"{cell.name}: port {', '.join(missing)} has no label")
    return shapes


def check_ports(ports):
    for name, port in ports.items():
        if port.direction not in DIRECTIONS:
            raise LefError(f"port {name}: unknown DIRECTION {port.direction}")
        if port.use not in USES:
            raise LefError(f"port {name}: unknown USE {port.use}")
        if port.shape not in (None, "ABUTMENT"):
            raise LefError(f"port {name}: unknown SHAPE {port.shape}")


def write_macro(gds_path, cell_name=None, ports=None, macro_class=None, kit=None):
    """Return the LEF text of one cell, read from its GDS."""
    gds_path = Path(gds_path)
    cell_name = cell_name or gds_path.stem
    explicit = ports is not None
    ports = dict(ports) if explicit else DEFAULT_PORTS
    check_ports(ports)
    macro_class = macro_class or MACRO_CLASSES.get(cell_name, "CORE")
    kit = kit or Kit()
    cell = Cell(gds_path, cell_name, kit)

    # Check the size and the grid
    width, height = measure_boundary(cell)
    grid_dbu = to_units(kit.grid, cell.dbu, "manufacturing grid")
    check_grid(cell, cell.boundary, "the boundary", grid_dbu)
    check_grid(cell, cell.pins, "Metal1.pin", grid_dbu)
    for name, region in cell.metal.items():
        check_grid(cell, region, name, grid_dbu)

    # Refuse layers that the abstract does not cover
    for name, region in cell.refused.items():
        if not region.is_empty():
            raise LefError(f"{cell.name}: shapes on {name}, which the abstract does not cover")

    # Check that every pin shape lies on drawn Metal1
    bare = cell.pins - cell.metal["Metal1.drawing"]
    if not bare.is_empty():
        box = bare.bbox()
        raise LefError(
            f"{cell.name}: Metal1.pin at ({microns(box.left, cell.dbu)}, "
            f"{microns(box.bottom, cell.dbu)}) has no Metal1.drawing under it")

    shapes = assign_labels(cell, ports, explicit)

    def rect_line(box, indent):
        return (f"{indent}RECT {microns(box.left, cell.dbu)} {microns(box.bottom, cell.dbu)} "
                f"{microns(box.right, cell.dbu)} {microns(box.top, cell.dbu)} ;")

    lines = [
        f"# Generated by {GENERATOR} from {gds_path.name}. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell_name}",
        f"  CLASS {macro_class} ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {microns(width, cell.dbu)} BY {microns(height, cell.dbu)} ;",
        "  SYMMETRY X Y ;",
        f"  SITE {SITE_NAME} ;",
    ]

    # Write pins in the order of the port table
    metal1 = kit.lef_names["Metal1.drawing"]
    for name, port in ports.items():
        if name not in shapes:
            continue
        lines += [f"  PIN {name}", f"    DIRECTION {port.direction} ;", f"    USE {port.use} ;"]
        if port.shape:
            lines.append(f"    SHAPE {port.shape} ;")
        lines += ["    PORT", f"      LAYER {metal1} ;"]
        lines += [rect_line(box, "        ") for box in rectangles(cell, shapes[name], name)]
        lines += ["    END", f"  END {name}"]

    # Cover every other metal and cut shape
    obstructions = {
        "Metal1.drawing": cell.metal["Metal1.drawing"] - cell.pins,
        "Via1.drawing": cell.metal["Via1.drawing"],
        "Metal2.drawing": cell.metal["Metal2.drawing"],
    }
    if any(not region.is_empty() for region in obstructions.values()):
        lines.append("  OBS")
        for name, region in obstructions.items():
            if region.is_empty():
                continue
            lines.append(f"    LAYER {kit.lef_names[name]} ;")
            lines += [rect_line(box, "      ") for box in rectangles(cell, region, name)]
        lines.append("  END")

    lines += [f"END {cell_name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_site():
    """Return the LEF text of the core site."""
    return "\n".join([
        f"# Generated by {GENERATOR}. Do not edit.",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"SITE {SITE_NAME}",
        "  CLASS CORE ;",
        "  SYMMETRY Y ;",
        f"  SIZE {tech.SITE_WIDTH} BY {tech.ROW_HEIGHT} ;",
        f"END {SITE_NAME}",
        "",
        "END LIBRARY",
        "",
    ])


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m scl.lef", description="Write LEF abstracts of the SCL cells")
    parser.add_argument("--gds-dir", required=True, type=Path, help="folder of CELL.gds files")
    parser.add_argument("--out", required=True, type=Path, help="folder for the LEF files")
    args = parser.parse_args(argv)

    # Build every text before writing any file
    try:
        gds_files = sorted(args.gds_dir.glob("*.gds"))
        if not gds_files:
            raise LefError(f"no GDS file in {args.gds_dir}")
        kit = Kit()
        texts = {f"{SITE_NAME}.lef": write_site()}
        for gds_path in gds_files:
            print(f"lef: reading {gds_path}", flush=True)
            texts[f"{gds_path.stem}.lef"] = write_macro(gds_path, kit=kit)
    except (LefError, tech.TechError) as err:
        print(f"lef: error: {err}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    for file_name, text in texts.items():
        (args.out / file_name).write_text(text)
        print(f"lef: wrote {args.out / file_name}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
