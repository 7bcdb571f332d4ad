#!/usr/bin/env python3
# Island leakage bench
import argparse
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

# Import the shared parts from beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_bench  # noqa: E402

MODEL = "ddnwpsub"
RESULT = "island_leakage"
TOLERANCE = 1e-3
GMIN = 1e-15
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|failed!|warning from checkvalid|undefined parameter|"
                        r"timestep too small|simulation\(s\) aborted|no such vector", re.I)
NODE_COUNTS = {"c": 2, "r": 2, "l": 2, "d": 2, "v": 2, "i": 2, "b": 2, "f": 2, "h": 2,
               "e": 4, "g": 4, "m": 4, "q": 3, "j": 3}


class LeakageError(Exception):
    pass


def joined_lines(text):
    return command_bench.joined_lines(text)


def subckt_span(lines, cell):
    return command_bench.subckt_span(lines, cell, LeakageError)


def environment(name):
    return command_bench.environment(name, LeakageError)


# Inputs

def read_file(path, what):
    path = Path(path)
    if not path.is_file():
        raise LeakageError(f"no {what} at {path}")
    return path.read_text()


def configuration(path):
    """The tables of a sign-off configuration and of every file that it includes"""
    root = Path.cwd()
    pending, seen, tables = [Path(path)], set(), []
    while pending:
        file = pending.pop(0)
        if file.resolve() in seen:
            continue
        seen.add(file.resolve())
        try:
            table = tomllib.loads(read_file(file, "configuration"))
        except tomllib.TOMLDecodeError as error:
            raise LeakageError(f"{file} is no TOML: {error}") from None
        tables.append(table)
        included = table.get("include", [])
        pending += [root / name for name in ([included] if isinstance(included, str) else included)]
    return tables


def fixture_text(config_path, cell):
    """The cell's fixture, or else the library's"""
    tables = configuration(config_path)
    found = [entry["fixture"] for table in tables for entry in table.get("cell", [])
             if entry.get("name") == cell and "fixture" in entry]
    if len(found) > 1:
        raise LeakageError(f"{config_path} gives {cell} {len(found)} fixtures")
    if not found:
        found = [table["library"]["fixture"] for table in tables if "fixture" in table.get("library", {})]
    if len(found) != 1 or not found[0].strip():
        raise LeakageError(f"{config_path} gives {cell} no fixture")
    return found[0]


def finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LeakageError(f"{what} is {value!r}, no finite number")
    return float(value)


def read_islands(path, cell):
    """The islands of the cell, each checked against its own bounding box"""
    try:
        record = json.loads(read_file(path, "island record"))
    except json.JSONDecodeError as error:
        raise LeakageError(f"{path} is no JSON: {error}") from None
    if not isinstance(record, dict) or record.get("cell") != cell:
        raise LeakageError(f"{path} is no island record of {cell}")
    islands = record.get("islands")
    if not isinstance(islands, list) or not islands:
        raise LeakageError(f"{path} names no island of {cell}")

    checked = []
    for k, island in enumerate(islands):
        where = f"{path}: island {k}"
        if not isinstance(island, dict) or not isinstance(island.get("net"), str) or not island["net"].strip():
            raise LeakageError(f"{where} has no net")
        box = island.get("bbox_um")
        if not isinstance(box, list) or len(box) != 4:
            raise LeakageError(f"{where} has no bounding box of four numbers")
        x0, y0, x1, y1 = (finite(value, f"{where}: a bounding box corner") for value in box)
        width, length = x1 - x0, y1 - y0
        if width <= 0 or length <= 0:
            raise LeakageError(f"{where} has an empty bounding box {box}")
        area = finite(island.get("area_um2"), f"{where}: area_um2")
        perimeter = finite(island.get("perimeter_um"), f"{where}: perimeter_um")
        corners = island.get("corners")
        if isinstance(corners, bool) or not isinstance(corners, int) or corners < 4 or corners % 2:
            raise LeakageError(f"{where} has {corners!r} corners, not an even count of at least 4")

        # Hold the outline to its bounding box
        box_area, box_perimeter = width * length, 2 * (width + length)
        if not 0 < area <= box_area * (1 + TOLERANCE):
            raise LeakageError(f"{where} has {area} um2, outside its bounding box of {box_area:.6g} um2")
        if perimeter < box_perimeter * (1 - TOLERANCE):
            raise LeakageError(f"{where} has {perimeter} um of edge, less than its bounding box's {box_perimeter:.6g}")
        if corners == 4 and (abs(area - box_area) > TOLERANCE * box_area
                             or abs(perimeter - box_perimeter) > TOLERANCE * box_perimeter):
            raise LeakageError(f"{where} is a rectangle of {area} um2 and {perimeter} um, "
                               f"but its bounding box has {box_area:.6g} um2 and {box_perimeter:.6g} um")
        checked.append({"net": island["net"].strip(), "width_um": width, "length_um": length,
                        "area_um2": area, "perimeter_um": perimeter})
    return checked


# The netlist



def subckt_nets(lines, start, end):
    """Net names of a subcircuit, lower case, with their spelling in the netlist"""
    nets = {}
    for word in lines[start].split()[2:]:
        if "=" not in word:
            nets[word.lower()] = word
    for line in lines[start + 1:end]:
        words = re.sub(r"\s\$.*$|;.*$", "", line).split()
        if not words or words[0].startswith("*") or words[0].startswith("."):
            continue
        letter = words[0][0].lower()
        if letter == "x":
            nodes = [word for word in words[1:] if "=" not in word][:-1]
        elif letter in NODE_COUNTS:
            nodes = words[1:1 + NODE_COUNTS[letter]]
        else:
            raise LeakageError(f"the netlist holds an element the bench cannot read: {line.strip()}")
        for node in nodes:
            nets.setdefault(node.lower(), node)
    return nets


def netlist_with_islands(text, cell, islands, substrate):
    """The netlist with a junction and a zero-volt probe on every island"""
    lines = joined_lines(text)
    start, end = subckt_span(lines, cell)
    nets = subckt_nets(lines, start, end)
    if substrate.lower() not in nets:
        raise LeakageError(f"the substrate net {substrate} is not in .subckt {cell}")

    added = ["* Island junctions of the leakage bench"]
    for k, island in enumerate(islands):
        if island["net"].lower() not in nets:
            raise LeakageError(f"the island net {island['net']} is not in .subckt {cell}")
        inner = f"island_leak_{k}"
        if inner in nets:
            raise LeakageError(f"the netlist already has a net {inner}")
        added.append(f"Vleak_{k} {nets[island['net'].lower()]} {inner} 0")
        added.append(f"Xleak_{k} {inner} {nets[substrate.lower()]} {MODEL} w={island['width_um']:.6g}u "
                     f"l={island['length_um']:.6g}u ab={island['area_um2'] * 1e-12:.6g} "
                     f"pb={island['perimeter_um'] * 1e-6:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"


# The deck

def circuit_lines(text):
    return [line.strip() for line in joined_lines(text) if line.strip() and not line.lstrip().startswith("*")]


def stimulus(deck_text, fixture):
    """The element and parameter lines of the edges deck, without its copy of the fixture"""
    lines = joined_lines(deck_text)[1:]
    stop = next((i for i, line in enumerate(lines) if line.strip().lower() == ".control"), None)
    if stop is None:
        raise LeakageError("the stimulus deck has no .control section")
    body = [line.strip() for line in lines[:stop] if line.strip() and not line.lstrip().startswith("*")]
    block = circuit_lines(fixture)
    place = next((i for i in range(len(body) - len(block) + 1) if body[i:i + len(block)] == block), None)
    if place is None:
        raise LeakageError("the stimulus deck does not hold the configuration's fixture")
    body = body[:place] + body[place + len(block):]
    for line in body:
        if re.match(r"(?i)\.(lib|include|inc|temp|end)\b", line):
            raise LeakageError(f"the stimulus deck holds {line.split()[0]}, which signoff supplies")
    if not any(re.match(r"(?i)xdut\s", line) for line in body):
        raise LeakageError("the stimulus deck instantiates no Xdut")
    return [line for line in body if not line.lower().startswith(".csparam")]


def deck(cell, header, netlist, fixture, stimulus_lines, islands):
    # Read levels before each edge, as the edges bench does
    probes = [("y_low_start", "v(Y)", "0.99*hold"), ("y_high_early", "v(Y)", "1.5*hold"),
              ("y_high", "v(Y)", "1.99*hold"), ("y_low", "v(Y)", "2.99*hold"),
              ("u_t", "v(thermal)", "2.99*hold"), ("vbn", "v(VBN)", "2.99*hold")]

    # Average currents over the last tenth of each state, which cancels the timestep's capacitive noise
    windows = [("idd_high", "i(Vcell)", "1.89*hold", "1.99*hold"), ("idd_low", "i(Vcell)", "2.89*hold", "2.99*hold")]
    for k in range(len(islands)):
        windows += [(f"leak_{k}_high", f"i(v.xdut.vleak_{k})", "1.89*hold", "1.99*hold"),
                    (f"leak_{k}_low", f"i(v.xdut.vleak_{k})", "2.89*hold", "2.99*hold")]

    # Let the header's parameters follow the deck's defaults, so they win
    parameters = [line for line in stimulus_lines if line.lower().startswith(".param")]
    elements = [line for line in stimulus_lines if not line.lower().startswith(".param")]
    lines = [f"{cell} island leakage", *parameters, f".include {header}", f".include {netlist}",
             ".csparam hold={hold}", ".csparam drift_limit={drift_limit}", "",
             "* Lower gmin, which ngspice puts across each of the junction model's four diodes",
             f".option gmin={GMIN}", "", "* Fixture from the configuration",
             *circuit_lines(fixture), "", "* Stimulus of the edges bench", *elements, "",
             ".control", "set num_threads=1", "let tmax = hold/2000", "let tstop = 3*hold",
             "tran $&tmax $&tstop 0 $&tmax"]
    for name, signal, time in probes:
        lines += [f"let at_{name} = {time}", f"meas tran {name} find {signal} at=$&at_{name}"]
    for name, signal, start, stop in windows:
        lines += [f"let from_{name} = {start}", f"let to_{name} = {stop}",
                  f"meas tran {name} avg {signal} from=$&from_{name} to=$&to_{name}"]
    # Print every raw value under a prefix of its own, at full precision
    names = [probe[0] for probe in probes + windows] + ["drift_limit"]
    lines.append("set numdgt=10")
    for name in names:
        lines += [f"let {RESULT}_{name} = {name}", f"print {RESULT}_{name}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n", names


# Figures

def greater(first, second):
    return first if first >= second else second


def figure_name(net, used):
    base = "leak_" + re.sub(r"\W+", "_", net.lower()).strip("_") + "_pa"
    name, count = base, 1
    while name in used:
        count += 1
        name = base.replace("_pa", f"_{count}_pa")
    used.add(name)
    return name


def results(log, names):
    """The raw values that the deck printed, each once and finite"""
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise LeakageError(f"ngspice: {line.strip()}")
    found = {}
    for line in log.splitlines():
        match = re.match(rf"^{RESULT}_(\w+)\s*=\s*(\S+)\s*$", line.strip())
        if match:
            name, text = match.groups()
            if name in found:
                raise LeakageError(f"{name} was printed twice")
            try:
                found[name] = float(text)
            except ValueError:
                raise LeakageError(f"{name} = {text} is no number") from None
    for name in names:
        if name not in found:
            raise LeakageError(f"the simulation gave no {name}")
        finite(found[name], name)
    return found


def figures(raw, islands):
    """The bench's figures from the raw values; an unsettled output raises"""
    drift = abs(raw["y_low"] - raw["y_low_start"]) + abs(raw["y_high"] - raw["y_high_early"])
    if drift > raw["drift_limit"]:
        raise LeakageError(f"Y has not settled within hold, it drifts by {drift:.4g} V")
    if raw["u_t"] <= 0:
        raise LeakageError(f"U_T reads {raw['u_t']} V")
    out = {"swing_ut": (raw["y_high"] - raw["y_low"]) / raw["u_t"],
           "swing_mv": 1e3 * (raw["y_high"] - raw["y_low"]),
           "idd_na": 1e9 * greater(raw["idd_high"], raw["idd_low"]),
           "vbn_mv": 1e3 * raw["vbn"],
           "drift_mv": 1e3 * drift}

    # Take each island's greater state, and the greater state of their sum
    used = set()
    for k, island in enumerate(islands):
        out[figure_name(island["net"], used)] = 1e12 * greater(raw[f"leak_{k}_high"], raw[f"leak_{k}_low"])
    high = sum(raw[f"leak_{k}_high"] for k in range(len(islands)))
    low = sum(raw[f"leak_{k}_low"] for k in range(len(islands)))
    out["leak_total_pa"] = 1e12 * greater(high, low)
    return out


# Run


def run(args):
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    if not folder.is_dir():
        raise LeakageError(f"SIGNOFF_DIR {folder} is no folder")
    read_file(header, "header")
    print(f"island_leakage: {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}", file=sys.stderr)

    # Read the inputs
    islands = read_islands(args.islands.replace("{cell}", args.cell), args.cell)
    fixture = fixture_text(args.config, args.cell)
    lines = stimulus(read_file(args.stimulus.replace("{cell}", args.cell), "stimulus deck"), fixture)
    text = netlist_with_islands(read_file(netlist, "netlist"), args.cell, islands, args.substrate)

    # Write the deck beside a copy of the netlist
    (folder / "islands.spice").write_text(text)
    source, names = deck(args.cell, header.resolve(), (folder / "islands.spice").resolve(), fixture, lines, islands)
    (folder / "leakage.sp").write_text(source)
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit.is_file():
            raise LeakageError(f"no ngspice start-up file at {kit}")
        shutil.copy(kit, folder / ".spiceinit")

    # Simulate on one thread
    print(f"island_leakage: {len(islands)} islands, running ngspice in {folder}", file=sys.stderr)
    done = subprocess.run(["ngspice", "-b", "leakage.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "leakage.log").write_text(log)
    if done.returncode:
        raise LeakageError(f"ngspice exited with {done.returncode}, see {folder / 'leakage.log'}")
    out = figures(results(log, names), islands)
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description="scl cell statics with ddnwpsub on every island, as a signoff command")
    parser.add_argument("--cell", default="scl_buf_1")
    parser.add_argument("--config", default="signoff/sg13g2_scl.toml", help="configuration that holds the fixture")
    parser.add_argument("--islands", default="build/netlist/{cell}.islands.json")
    parser.add_argument("--stimulus", default="benches/{cell}_edges.sp", help="deck whose stimulus is used")
    parser.add_argument("--substrate", default="VSS", help="net of the junctions' substrate side")
    args = parser.parse_args(argv)
    try:
        run(args)
    except LeakageError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
