# Island junction capacitors
import argparse
import json
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import characterize, tech
from .cells import CELLS

GENERATOR = "scl.islands"
MODEL = "ddnwpsub"
AREA_MODEL = "doutcaparea_mod"
CORNER_MODEL = "doutcapcorner_mod"
LIBRARY = "libs.tech/ngspice/models/diodes.lib"

# Probe sizes (um) at which the model's area and perimeter scaling is checked
PROBES = ((2.0, 5.0), (3.0, 7.0))

SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
FUNCTIONS = {"sqrt": math.sqrt, "ln": math.log, "log": math.log, "exp": math.exp}
NUMBER = re.compile(r"(?<![\w.])((?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)")
PAIR = re.compile(r"(\w+)\s*=\s*('[^']*'|\{[^}]*\}|\S+)")

# Nodes of each SPICE element by its letter; X lists its own
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "q": 3, "j": 3}


class IslandError(Exception):
    pass


# Expressions of the model library

def spice_numbers(text):
    """The expression with SPICE numbers (3u, 1.0e-10, 2meg) written out"""
    def number(match):
        value, suffix = float(match[1]), match[2].lower()
        if not suffix:
            return repr(value)
        for scale in ("meg", "mil", *SCALES):
            if suffix.startswith(scale):
                return repr(value * SCALES[scale])
        raise IslandError(f"{text!r} holds the number {match[0]}, whose suffix is no SPICE scale")

    return NUMBER.sub(number, text)


def evaluate(text, names):
    """Value of numbers, named values, + - * / **, sqrt, ln, log, exp and parentheses"""
    source = str(text).strip()
    if len(source) >= 2 and (source[0], source[-1]) in (("'", "'"), ("{", "}")):
        source = source[1:-1]
    return characterize.arithmetic(spice_numbers(source), names, IslandError, powers=True, functions=FUNCTIONS,
                                    shown=text)


def spice_lines(text):
    """Lines of a SPICE file with comments dropped and continuations joined"""
    lines = []
    for raw in text.splitlines():
        line = re.sub(r"\s\$.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise IslandError(f"a continuation line comes first: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def pairs(text, where):
    found = {}
    for key, value in PAIR.findall(text):
        if key.lower() in found:
            raise IslandError(f"{where} sets {key} twice")
        found[key.lower()] = value
    return found


# The junction model

@dataclass(frozen=True)
class Junction:
    """Bias-scaled capacitance of ddnwpsub, per um2, per um of edge and per instance"""
    cj: float
    mj: float
    vj: float
    cjsw: float
    mjsw: float
    php: float
    corner_pj: float
    corner_cjsw: float
    corner_mjsw: float
    corner_php: float
    source: str

    def terms(self, area_um2, perimeter_um, corners, bias_v):
        """{area, perimeter, corner} in F at a reverse bias"""
        if not math.isfinite(bias_v) or bias_v < 0:
            raise IslandError(f"a junction bias of {bias_v} V is no reverse bias")
        if corners < 4 or area_um2 <= 0 or perimeter_um <= 0:
            raise IslandError(f"an island of {area_um2} um2, {perimeter_um} um and {corners} corners is no polygon")

        # Count corners/4 instances of the corner term. The kit gives every ddnwpsub instance one
        # rectangle's worth (four corners), so a polygon with more vertices carries a share for each.
        return {
            "area": area_um2 * self.cj * (1 + bias_v / self.vj) ** -self.mj,
            "perimeter": perimeter_um * self.cjsw * (1 + bias_v / self.php) ** -self.mjsw,
            "corner": corners / 4 * self.corner_pj * self.corner_cjsw * (1 + bias_v / self.corner_php) ** -self.corner_mjsw,
        }

    def capacitance(self, area_um2, perimeter_um, corners, bias_v):
        return sum(self.terms(area_um2, perimeter_um, corners, bias_v).values())


def library_path():
    return tech.kit_root() / LIBRARY


def read_junction(path=None):
    """The junction capacitance of ddnwpsub in the kit's diodes.lib, at the subcircuit's default xd"""
    # Leave the model's temperature scaling out, so that the value errs high. At 125 C ngspice gives
    # 0.3% less for a 3.795 by 1.62 um island and 0.9% less for one four times as long, because
    # the area and perimeter terms fall with temperature (a 20 by 20 um well gets 14% less).
    path = Path(path) if path else library_path()
    if not path.is_file():
        raise IslandError(f"no diode library at {path}")
    try:
        lines = spice_lines(path.read_text())
    except UnicodeDecodeError:
        raise IslandError(f"{path} is no SPICE text") from None

    # Find the subcircuit
    start, end = subckt_span(lines, MODEL, path)
    ports = [word for word in lines[start].split()[2:] if "=" not in word]
    if len(ports) != 2:
        raise IslandError(f"{path}: .subckt {MODEL} has ports {' '.join(ports)}, not two")
    body = lines[start + 1:end]
    where = f"{path}: {MODEL}"

    # Collect parameters, models and diodes
    param_text = " ".join(line.split(None, 1)[1] for line in body
                          if re.match(r"(?i)\.params?\s", line))
    params = pairs(param_text, f"{where} .params")
    models, diodes = {}, []
    for line in body:
        words = line.split()
        if words[0].lower() == ".model":
            if len(words) < 3:
                raise IslandError(f"{where}: unreadable model line {line!r}")
            rest = line.split(None, 3)[3] if len(words) > 3 else ""
            rest = rest.strip()
            if rest.startswith("(") and rest.endswith(")"):
                rest = rest[1:-1]
            models[words[1].lower()] = (words[2].lower(), pairs(rest, f"{where} model {words[1]}"))
        elif words[0][0].lower() == "d":
            if len(words) < 4:
                raise IslandError(f"{where}: unreadable diode line {line!r}")
            diodes.append((words[0], words[1], words[2], words[3].lower(), pairs(line, f"{where} {words[0]}")))

    def parameters(overrides=None):
        known = {}
        for key, text in params.items():
            known[key] = overrides[key] if overrides and key in overrides else evaluate(text, known)
        return known

    defaults = parameters()

    def diode(model):
        found = [entry for entry in diodes if entry[3] == model]
        if len(found) != 1:
            raise IslandError(f"{where} has {len(found)} instances of {model}, not one")
        name, anode, cathode, _, values = found[0]
        if (anode.lower(), cathode.lower()) != (ports[1].lower(), ports[0].lower()):
            raise IslandError(f"{where}: {name} runs from {anode} to {cathode}, not from {ports[1]} to {ports[0]}")
        return name, values

    def instance_value(model, key, names):
        name, values = diode(model)
        if key not in values:
            raise IslandError(f"{where}: {name} sets no {key}")
        return evaluate(values[key], names)

    def model_value(model, key):
        if model not in models:
            raise IslandError(f"{where} has no .model {model}")
        kind, values = models[model]
        if kind != "d":
            raise IslandError(f"{where}: {model} is a {kind} model, not a diode")
        if key not in values:
            raise IslandError(f"{where}: model {model} sets no {key}")
        return evaluate(values[key], defaults)

    # Check that the area diode scales with um2 and um, and that the corner diode is fixed
    corner_values = set()
    for width, length in PROBES:
        sized = parameters({"w": width * 1e-6, "l": length * 1e-6})
        area = instance_value(AREA_MODEL, "area", sized)
        perimeter = instance_value(AREA_MODEL, "pj", sized)
        if not (math.isclose(area, width * length, rel_tol=1e-9)
                and math.isclose(perimeter, 2 * (width + length), rel_tol=1e-9)):
            raise IslandError(f"{where}: at {width} by {length} um, {AREA_MODEL} gets area {area:.6g} and pj "
                              f"{perimeter:.6g}, not um2 and um")
        corner_values.add(round(instance_value(CORNER_MODEL, "pj", sized), 12))
    if len(corner_values) != 1:
        raise IslandError(f"{where}: the pj of {CORNER_MODEL} changes with the size")

    # Refuse capacitance that this writer would leave out
    for name, _, _, model, _ in diodes:
        if model not in models:
            raise IslandError(f"{where}: {name} uses {model}, which has no .model")
        level = evaluate(models[model][1].get("level", "1"), defaults)
        if level != 1:
            raise IslandError(f"{where}: {model} is a level {level:g} diode, not level 1")
        if model in (AREA_MODEL, CORNER_MODEL):
            continue
        for key in ("cj", "cjo", "cj0", "cjsw", "tt"):
            if key in models[model][1] and evaluate(models[model][1][key], defaults) != 0:
                raise IslandError(f"{where}: {name} ({model}) sets {key}, which the writer leaves out")
    if CORNER_MODEL in models and any(key in models[CORNER_MODEL][1] for key in ("cj", "cjo", "cj0")):
        raise IslandError(f"{where}: {CORNER_MODEL} sets an area capacitance, which the writer leaves out")

    junction = Junction(
        cj=model_value(AREA_MODEL, "cj"), mj=model_value(AREA_MODEL, "mj"), vj=model_value(AREA_MODEL, "vj"),
        cjsw=model_value(AREA_MODEL, "cjsw"), mjsw=model_value(AREA_MODEL, "mjsw"), php=model_value(AREA_MODEL, "php"),
        corner_pj=instance_value(CORNER_MODEL, "pj", defaults), corner_cjsw=model_value(CORNER_MODEL, "cjsw"),
        corner_mjsw=model_value(CORNER_MODEL, "mjsw"), corner_php=model_value(CORNER_MODEL, "php"),
        source=str(path))
    for key in ("vj", "php", "corner_php", "corner_pj"):
        if not getattr(junction, key) > 0:
            raise IslandError(f"{where}: {key} is {getattr(junction, key):.6g}, not positive")
    for key in ("cj", "cjsw", "corner_cjsw", "mj", "mjsw", "corner_mjsw"):
        if getattr(junction, key) < 0:
            raise IslandError(f"{where}: {key} is {getattr(junction, key):.6g}, below zero")
    return junction


# Islands in the layout

@dataclass(frozen=True)
class Island:
    net: str
    area_um2: float
    perimeter_um: float
    corners: int
    bbox_um: tuple


def measure(gds_path, cell_name, layers=None, inner=()):
    """[Island] of a cell's merged NWell, in the order of their bounding boxes

    An island on an inner net reaches no label, and takes its net from inner, the (net, box) islands of
    the cell's stick diagram, where exactly one has its box."""
    layers = layers or tech.load_layers()
    path = Path(gds_path)
    if not path.is_file():
        raise IslandError(f"{cell_name}: no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise IslandError(f"{cell_name}: {path} is no readable GDS: {error}") from None
    cell = layout.cell(cell_name)
    if cell is None or not cell.is_top():
        raise IslandError(f"{path} has no top cell {cell_name}")
    dbu = layout.dbu

    def index(name):
        return layout.find_layer(*tech.layer(layers, name))

    def region(name):
        found = index(name)
        return db.Region() if found is None else db.Region(cell.begin_shapes_rec(found)).merged()

    nwell, boundary = region("NWell.drawing"), region("prBoundary.boundary")
    active, implant, contact = region("Activ.drawing"), region("pSD.drawing"), region("Cont.drawing")
    metal1, via1, metal2 = region("Metal1.drawing"), region("Via1.drawing"), region("Metal2.drawing")
    text_layer = index("Metal1.text")
    texts = db.Texts() if text_layer is None else db.Texts(cell.begin_shapes_rec(text_layer))
    if nwell.is_empty():
        return []
    if boundary.is_empty():
        raise IslandError(f"{cell_name} has NWell and no prBoundary")
    ntaps = (active & nwell) - implant

    def microns(box):
        return tuple(round(value * dbu, 6) for value in (box.left, box.bottom, box.right, box.top))

    polygons = sorted(nwell.each(), key=lambda polygon: microns(polygon.bbox()))
    islands = []
    for k, polygon in enumerate(polygons):
        box = microns(polygon.bbox())
        name = f"{cell_name}: island {k} at {box} um"
        shape = db.Region(polygon)

        # Refuse an island that crosses the cell's edge
        if not (shape - boundary).is_empty():
            raise IslandError(f"{name} crosses the cell's prBoundary")

        # Follow the tie through Cont, Metal1, Via1 and Metal2
        ties = ntaps.interacting(shape)
        if ties.is_empty():
            raise IslandError(f"{name} has no ntap tie")
        reached1 = metal1.interacting(contact.interacting(ties))
        if reached1.is_empty():
            raise IslandError(f"{name}: its tie has no Cont and Metal1")
        reached2 = db.Region()
        for _ in range(metal1.count() + metal2.count() + 1):
            grown2 = metal2.interacting(via1.interacting(reached1))
            grown1 = metal1.interacting(reached1 + via1.interacting(grown2))
            if grown1.count() == reached1.count() and grown2.count() == reached2.count():
                break
            reached1, reached2 = grown1, grown2

        # Name the net by its Metal1 labels
        labels = sorted({text.string for text in texts.interacting(reached1).each()})
        if not labels:
            labels = sorted({net for net, inner_box in inner if tuple(inner_box) == box})
        if not labels:
            raise IslandError(f"{name}: its tie reaches no Metal1.text label, and no island of the stick has its box")
        if len(labels) > 1:
            raise IslandError(f"{name}: its tie reaches labels {' and '.join(labels)}, which short")
        islands.append(Island(labels[0], round(polygon.area() * dbu ** 2, 6), round(polygon.perimeter() * dbu, 6),
                              polygon.num_points(), box))
    return islands


# Netlists and bias

def subckt_span(lines, cell_name, path):
    """(index of the .subckt line, index of its .ends) in raw lines"""
    start = next((i for i, line in enumerate(lines)
                  if re.match(rf"(?i)\s*\.subckt\s+{re.escape(cell_name)}(\s|$)", line)), None)
    if start is None:
        raise IslandError(f"{path} has no .subckt {cell_name}")
    end = next((i for i in range(start + 1, len(lines)) if re.match(r"(?i)\s*\.ends\b", lines[i])), None)
    if end is None:
        raise IslandError(f"{path}: .subckt {cell_name} has no .ends")
    return start, end


def netlist_nodes(lines, cell_name, path):
    """(ports, every node, element names) of a cell's subcircuit"""
    start, end = subckt_span(lines, cell_name, path)
    joined = spice_lines("\n".join(lines[start:end]))
    ports = [word for word in joined[0].split()[2:] if "=" not in word]
    nodes, names = list(ports), set()
    for line in joined[1:]:
        words = line.split()
        if words[0].startswith("."):
            continue
        letter = words[0][0].lower()
        names.add(words[0].lower())
        if letter == "x":
            plain = [word for word in words[1:] if "=" not in word]
            found = plain[:-1]
        elif letter in NODE_COUNTS:
            found = words[1:1 + NODE_COUNTS[letter]]
        else:
            raise IslandError(f"{path}: {cell_name} holds an element {words[0]} that {GENERATOR} cannot read")
        nodes += [node for node in found if node not in nodes]
    return ports, nodes, names


def biases(config):
    """{corner: mid-swing reverse bias of an SCL output, vdd - vsw/2}"""
    found = {}
    for corner in characterize.corners(config):
        if "vsw" not in corner.params:
            raise IslandError(f"corner {corner.name} has no params.vsw")
        bias = round(corner.vdd - corner.params["vsw"] / 2, 9)
        if not bias > 0:
            raise IslandError(f"corner {corner.name}: vdd - vsw/2 is {bias:.6g} V, no reverse bias")
        found[corner.name] = bias
    return found


# Writer

def stick_islands(cell_name):
    """(net, box) of each island in the default stick diagram of a library cell, else none"""
    if cell_name not in CELLS:
        return ()
    stick = CELLS[cell_name].build(tech.load_rules())
    return tuple((net, tuple(round(value, 6) for value in box)) for net, box in stick.islands)


def island_netlist(cell_name, gds_path, extracted_path, junction, corner_biases, layers=None):
    """(netlist text, sidecar record) of one cell"""
    extracted_path = Path(extracted_path)
    if not extracted_path.is_file():
        raise IslandError(f"{cell_name}: no extracted netlist at {extracted_path}")
    if not corner_biases:
        raise IslandError("no corner bias to value the islands at")
    lines = extracted_path.read_text(errors="replace").splitlines()
    ports, nodes, names = netlist_nodes(lines, cell_name, extracted_path)
    islands = measure(gds_path, cell_name, layers, stick_islands(cell_name))

    # Value every island at the lowest bias, which gives the most capacitance
    bias = min(corner_biases.values())
    spelled = {node.lower(): node for node in nodes}
    records, cards = [], []
    for k, island in enumerate(islands):
        net = spelled.get(island.net.lower())
        if net is None:
            raise IslandError(f"{cell_name}: island {k} at {island.bbox_um} um is on {island.net}, which is no node of "
                              f"{extracted_path}")
        terms = junction.terms(island.area_um2, island.perimeter_um, island.corners, bias)
        value = sum(terms.values())
        records.append({
            "net": net, "area_um2": island.area_um2, "perimeter_um": island.perimeter_um,
            "corners": island.corners, "bbox_um": list(island.bbox_um), "capacitance_f": value,
            "terms_f": terms,
            "by_corner_f": {name: junction.capacitance(island.area_um2, island.perimeter_um, island.corners, volts)
                            for name, volts in corner_biases.items()},
        })
        cards.append((k, net, value))

    # Add the capacitors before the cell's .ends
    grounds = [port for port in ports if characterize.GROUND.fullmatch(port)]
    if cards and len(grounds) != 1:
        raise IslandError(f"{extracted_path}: {cell_name} has ground ports {grounds or 'none'}, not exactly one")
    for k, _, _ in cards:
        if f"cisland{k}" in names:
            raise IslandError(f"{extracted_path}: {cell_name} already holds an element Cisland{k}")
    _, end = subckt_span(lines, cell_name, extracted_path)
    added = [f"Cisland{k} {net} {grounds[0]} {value:.6g}" for k, net, value in cards]
    header = f"* Generated by {GENERATOR} from {extracted_path} and {gds_path}"
    text = "\n".join([header, *lines[:end], *added, *lines[end:]]) + "\n"
    record = {"generator": GENERATOR, "cell": cell_name, "gds": str(gds_path), "model": MODEL, "bias_v": bias,
              "islands": records}
    return text, record


def write_library(config_path, gds_dir, extracted_dir, out, diode_library=None, log=print):
    """Write OUT/CELL.spice and OUT/CELL.islands.json for every cell of the configuration"""
    config = characterize.read_config(config_path)
    cells = config.get("library", {}).get("cells")
    if not cells:
        raise IslandError(f"{config_path} lists no [library] cells")
    out = Path(out)

    # Clear this run's targets, so that no stale netlist survives a failure
    for name in cells:
        for suffix in (".spice", ".islands.json"):
            (out / f"{name}{suffix}").unlink(missing_ok=True)

    junction = read_junction(diode_library)
    corner_biases = biases(config)
    log(f"{GENERATOR}: {MODEL} from {junction.source}, bias " +
        ", ".join(f"{name} {volts:.4g} V" for name, volts in corner_biases.items()))
    written = []
    for name in cells:
        text, record = island_netlist(name, Path(gds_dir, f"{name}.gds"), Path(extracted_dir, f"{name}.spice"),
                                      junction, corner_biases)
        written.append((name, text, record))

    out.mkdir(parents=True, exist_ok=True)
    for name, text, record in written:
        (out / f"{name}.spice").write_text(text)
        (out / f"{name}.islands.json").write_text(json.dumps(record, indent=1) + "\n")
        islands = ", ".join(f"{entry['net']} {entry['capacitance_f'] * 1e15:.3f} fF" for entry in record["islands"])
        log(f"{GENERATOR}: wrote {out / name}.spice and .islands.json ({islands or 'no island'})")
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scl.islands",
                                     description="Add each NWell island's junction capacitance to the extracted netlists.")
    parser.add_argument("--config", required=True, help="signoff configuration, for the cells and corners")
    parser.add_argument("--gds-dir", required=True, help="folder of CELL.gds")
    parser.add_argument("--extracted-dir", required=True, help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", required=True, help="folder for CELL.spice and CELL.islands.json")
    options = parser.parse_args(argv)
    try:
        write_library(options.config, options.gds_dir, options.extracted_dir, options.out)
    except (IslandError, characterize.CharacterisationError, tech.TechError) as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
