# SCL cell characteriser
import argparse
import ast
import hashlib
import itertools
import json
import math
import multiprocessing
import os
import re
import shutil
import subprocess
import sys
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

GENERATOR = "scl.characterize"
KIT = "ihp-sg13g2"
SLEWS_NS = (10.0, 20.0, 50.0, 100.0, 200.0, 300.0, 500.0, 1000.0, 2000.0, 4000.0)
LOADS_FF = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
THRESHOLDS = {"input": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
NGSPICE_SECONDS = 600

# Put the outputs' thresholds of a corner's Liberty at the share of the swing at which the differential
# outputs cross at the middle of the tables, the mean over the logic cells, rounded to SHARE_STEP. All cells
# share one file, since OpenSTA shifts an arrival by the difference of thresholds wherever a driver and its
# load come from different Liberty files.
SHARE_STEP = 0.001

# Size each run from the time constant swing * (load + own load) / iref, and let it settle for
# SETTLE_TAUS of them after the input ramp. The own load is the netlist's capacitors on the output
# plus DEVICE_LOAD_FF for the junctions and overlaps of its devices. An output may still move by
# SETTLED_SHARE of its swing over the last quarter of that time; more fails the run rather than
# bending the thresholds. A falling output ends on a slow tail, and at 100 nA it still moved by
# more than that after 12 of them.
SETTLE_TAUS = 24.0
DEVICE_LOAD_FF = 5.0
SETTLED_SHARE = 0.002

# Scale the slew index as 1 / iref from SLEWS_NS, which suits the unit tail current SLEW_IREF, so
# that each corner's tables span the transitions that its own gates make.
SLEW_IREF = 1e-8

# Scale suffixes of SPICE numbers
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}

POWER = re.compile(r"(?i)VDD|VCC|VPWR")
GROUND = re.compile(r"(?i)VSS|VEE|GND|VGND")

# Legal input states and output functions of each logic cell
LOGIC = {
    "scl_buf_1": {
        "states": ({"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}),
        "functions": {"Y": "A", "Y_N": "!A"},
        "pairs": (("Y", "Y_N"),),
    },
    "scl_sfbuf_1": {
        "states": ({"A": 0, "A_N": 1}, {"A": 1, "A_N": 0}),
        "functions": {"Y": "A", "Y_N": "!A"},
        "pairs": (("Y", "Y_N"),),
    },
}

# Constant outputs of each tie cell, which has no input
CONSTANTS = {
    "scl_tie": {"HI": 1, "LO": 0},
}

# Run a tie cell from its operating point for CONSTANT_TAUS time constants of its swing on its own
# load and read its levels at the end, where they may move by SETTLED_SHARE of the swing at most.
CONSTANT_TAUS = 4.0


class CharacterisationError(Exception):
    pass


class MeasurementError(CharacterisationError):
    pass


# Measurements on sampled waveforms

def _checked(time, values):
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or len(time) < 2:
        raise MeasurementError(f"a waveform needs two or more samples of equal length, got {time.shape} and {values.shape}")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasurementError("a waveform holds a value that is not a finite number")
    if (np.diff(time) <= 0).any():
        raise MeasurementError("the time axis of a waveform does not increase")
    return time, values


def crossing(time, volts, level, rising, start=None):
    """Time of the first crossing of level in one direction, at or after start"""
    time, volts = _checked(time, volts)
    first = 0 if start is None else max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    before, after = volts[first:-1], volts[first + 1:]
    if rising:
        found = np.flatnonzero((before < level) & (after >= level))
    else:
        found = np.flatnonzero((before > level) & (after <= level))
    if not len(found):
        raise MeasurementError(f"the waveform never {'rises' if rising else 'falls'} through {level:.6g} V")
    at = first + int(found[0])
    share = (level - volts[at]) / (volts[at + 1] - volts[at])
    return float(time[at] + share * (time[at + 1] - time[at]))


def delay(time, trigger, trigger_level, trigger_rising, target, target_level, target_rising, start=None):
    """Time from the trigger's crossing to the target's crossing"""
    begin = crossing(time, trigger, trigger_level, trigger_rising, start)
    return crossing(time, target, target_level, target_rising, start) - begin


def transition(time, volts, low, high, rising, lower, upper, start=None):
    """Time between the lower and upper thresholds of a swing from low to high"""
    if not high > low:
        raise MeasurementError(f"a swing from {low:.6g} V to {high:.6g} V has no height")
    if not 0 <= lower < upper <= 1:
        raise MeasurementError(f"slew thresholds {lower} and {upper} are not two rising shares of the swing")
    marks = [crossing(time, volts, low + share * (high - low), rising, start) for share in (lower, upper)]
    return marks[1] - marks[0] if rising else marks[0] - marks[1]


def swing(time, volts, since):
    """(start value, end value), once the end has stood still since the given time"""
    time, volts = _checked(time, volts)
    if not time[0] <= since < time[-1]:
        raise MeasurementError(f"the settling check at {since:.6g} s lies outside the run")
    first, last = float(volts[0]), float(volts[-1])
    height = abs(last - first)
    if height == 0:
        raise MeasurementError("the waveform does not move")
    drift = float(np.abs(volts[time >= since] - last).max())
    if drift > SETTLED_SHARE * height:
        raise MeasurementError(f"the waveform still moves by {drift:.3g} V at the end, more than "
                               f"{SETTLED_SHARE:.1%} of its swing of {height:.3g} V; lengthen the run")
    return first, last


def integral(time, values, begin, end):
    """Trapezoidal integral of a sampled waveform from begin to end"""
    time, values = _checked(time, values)
    if not time[0] <= begin < end <= time[-1]:
        raise MeasurementError(f"the interval {begin:.6g} s to {end:.6g} s lies outside the run")
    inside = (time > begin) & (time < end)
    points = np.concatenate([[begin], time[inside], [end]])
    samples = np.interp(points, time, values)
    return float(np.sum((samples[1:] + samples[:-1]) / 2 * np.diff(points)))


def mean_current(time, amperes, begin, end):
    """Average current from begin to end"""
    return integral(time, amperes, begin, end) / (end - begin)


def charge(time, amperes, standing):
    """Charge delivered over a whole run beyond a standing current"""
    time, amperes = _checked(time, amperes)
    return integral(time, amperes - standing, time[0], time[-1])


def pair_share(time, volts, other, first, last, start=None):
    """Share of a pin's swing, from its settled start to its end, at which it crosses its complement"""
    time, volts = _checked(time, volts)
    _, other = _checked(time, other)
    if first == last:
        raise MeasurementError(f"a swing from {first:.6g} V to {last:.6g} V has no height")
    when = crossing(time, volts - other, 0.0, last > first, start)
    level = float(np.interp(when, time, volts))
    return (level - min(first, last)) / abs(last - first)


def greatest(values):
    """The value of largest magnitude"""
    values = [float(value) for value in values]
    if not values or not all(np.isfinite(values)):
        raise MeasurementError(f"no finite values to choose from: {values}")
    return max(values, key=abs)


# Arithmetic and logic of the configuration

def arithmetic(text, names, error=None, powers=False, functions=None, shown=None):
    """Value of numbers, named values, + - * / and parentheses, with ** and the given functions if asked"""
    error = error or CharacterisationError
    label = repr(shown if shown is not None else text)
    functions = functions or {}
    try:
        tree = ast.parse(str(text).strip(), mode="eval")
    except SyntaxError as problem:
        raise error(f"{label} is no expression: {problem.msg}") from None
    known = {key.lower(): float(value) for key, value in names.items()}
    operators = (ast.Add, ast.Sub, ast.Mult, ast.Div) + ((ast.Pow,) if powers else ())
    allowed = "+ - * /" + (" **" if powers else "") + "".join(f", {name}" for name in functions)

    def value(node):
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)) and not isinstance(node.value, bool):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in known:
                raise error(f"{label} names {node.id}, which is not one of {', '.join(sorted(known))}")
            return known[node.id.lower()]
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, (ast.UAdd, ast.USub)):
            return -value(node.operand) if isinstance(node.op, ast.USub) else value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, operators):
            left, right = value(node.left), value(node.right)
            try:
                if isinstance(node.op, ast.Add):
                    result = left + right
                elif isinstance(node.op, ast.Sub):
                    result = left - right
                elif isinstance(node.op, ast.Mult):
                    result = left * right
                elif isinstance(node.op, ast.Div):
                    result = left / right
                else:
                    result = left ** right
            except (ZeroDivisionError, OverflowError) as problem:
                raise error(f"{label} cannot be evaluated: {problem}") from None
            if not isinstance(result, float) or not math.isfinite(result):
                raise error(f"{label} gives no finite real number")
            return result
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name) and node.func.id.lower() in functions
                and len(node.args) == 1 and not node.keywords):
            argument = value(node.args[0])
            try:
                return functions[node.func.id.lower()](argument)
            except (ValueError, OverflowError):
                raise error(f"{label} takes {node.func.id} of {argument:.6g}") from None
        raise error(f"{label} holds something other than numbers, names, {allowed} and parentheses")

    return value(tree.body)


def logic_value(function, levels):
    """0 or 1 of a Liberty function (! & | ^ and parentheses) at the given pin levels"""
    try:
        tree = ast.parse(str(function).replace("!", "~").strip(), mode="eval")
    except SyntaxError:
        raise CharacterisationError(f"{function!r} is no Liberty function") from None

    def value(node):
        if isinstance(node, ast.Name):
            if node.id not in levels:
                raise CharacterisationError(f"{function!r} names {node.id}, which has no level")
            return int(levels[node.id]) & 1
        if isinstance(node, ast.Constant) and node.value in (0, 1) and not isinstance(node.value, bool):
            return int(node.value)
        if isinstance(node, ast.UnaryOp) and isinstance(node.op, ast.Invert):
            return 1 - value(node.operand)
        if isinstance(node, ast.BinOp) and isinstance(node.op, (ast.BitAnd, ast.BitOr, ast.BitXor)):
            left, right = value(node.left), value(node.right)
            if isinstance(node.op, ast.BitAnd):
                return left & right
            return left | right if isinstance(node.op, ast.BitOr) else left ^ right
        raise CharacterisationError(f"{function!r} holds something other than pins, ! & | ^ and parentheses")

    return value(tree.body)


def state_name(state):
    """Liberty's when condition for a whole input state"""
    return "&".join(pin if level else f"!{pin}" for pin, level in state.items())


# Configuration

@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"

    def names(self):
        return {"vdd": self.vdd} | self.params

    def record(self):
        return {"name": self.name, "process": self.process, "vdd": self.vdd, "temp": self.temp, "params": self.params}


@dataclass
class Cell:
    name: str
    netlist: Path
    ports: list
    fixture: str = ""
    bias: dict = field(default_factory=dict)
    legal: str = ""
    levels: dict = field(default_factory=dict)
    logic: dict = None
    wiring_ff: dict = field(default_factory=dict)
    constants: dict = None

    def own_load(self):
        """Capacitance in F that the cell hangs on its most loaded output"""
        return (DEVICE_LOAD_FF + max((self.wiring_ff.get(pin, 0.0) for pin in self.outputs()), default=0.0)) * 1e-15

    def supplies(self, corner):
        """{port: volts} of the ports that the bench holds at a fixed voltage"""
        found = {}
        for port in self.ports:
            if port in self.bias:
                if str(self.bias[port]).lower() != "open":
                    found[port] = arithmetic(self.bias[port], corner.names())
            elif POWER.fullmatch(port):
                found[port] = corner.vdd
            elif GROUND.fullmatch(port):
                found[port] = 0.0
        return found

    def inputs(self):
        return list(self.logic["states"][0]) if self.logic else []

    def outputs(self):
        if self.constants:
            return list(self.constants)
        return list(self.logic["functions"]) if self.logic else []

    def functions(self):
        return list(self.logic["functions"].items()) if self.logic else []

    def level_pair(self, pin, corner):
        """(low, high) of an input's drive, or (highest 0, lowest 1) of an output"""
        pair = self.levels.get(pin)
        if not isinstance(pair, list) or len(pair) != 2:
            raise CharacterisationError(f"{self.name}: levels.{pin} must be [low, high]")
        low, high = (arithmetic(level, corner.names()) for level in pair)
        if not high > low:
            raise CharacterisationError(f"{self.name}: levels.{pin} is {low:.6g} V to {high:.6g} V, with high not above low")
        return low, high


def _merge(into, more, where):
    for key, value in more.items():
        if key not in into:
            into[key] = value
        elif isinstance(into[key], list) and isinstance(value, list):
            into[key] = into[key] + value
        elif isinstance(into[key], dict) and isinstance(value, dict):
            _merge(into[key], value, where)
        else:
            raise CharacterisationError(f"{where} sets {key} a second time")


def read_config(path, root=None):
    """The configuration with its included files added up"""
    root = Path.cwd() if root is None else Path(root)
    path = Path(path)
    if not path.is_file():
        raise CharacterisationError(f"no configuration at {path}")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise CharacterisationError(f"{path} is no TOML: {error}") from None
    included = data.pop("include", [])
    for name in [included] if isinstance(included, str) else included:
        _merge(data, read_config(root / name, root), name)
    return data


def corners(config):
    found = []
    for entry in config.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise CharacterisationError(f"a [[corner]] lacks {', '.join(missing)}")
        if entry["process"] not in ("tt", "ss", "ff", "sf", "fs"):
            raise CharacterisationError(f"corner {entry['name']}: process {entry['process']!r} is not tt, ss, ff, sf or fs")
        params = {}
        for key, value in entry.get("params", {}).items():
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise CharacterisationError(f"corner {entry['name']}: params.{key} = {value!r} is not a number")
            params[key] = float(value)
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), params,
                            entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    if not found:
        raise CharacterisationError("the configuration has no [[corner]]")
    return found


def subckt_ports(path, name):
    """The ports of a subcircuit, in order"""
    if not Path(path).is_file():
        raise CharacterisationError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    match = re.search(rf"(?im)^\s*\.subckt\s+{re.escape(name)}\s+([^\n]*)$", text)
    if not match:
        raise CharacterisationError(f"{path} has no .subckt {name}")
    return [word for word in match[1].split() if "=" not in word]


def spice_number(word):
    """Value of a SPICE number with an optional scale suffix, as 8.2f or 1.5e-15"""
    match = re.fullmatch(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpfa])?f?", word.strip().lower())
    if not match:
        raise CharacterisationError(f"{word!r} is no SPICE number")
    return float(match[1]) * SCALES.get(match[2], 1.0)


def net_capacitance(path, name):
    """{net: fF} of the capacitors inside a subcircuit, each counted on both of its nets"""
    if not Path(path).is_file():
        raise CharacterisationError(f"no netlist at {path}")
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    body = re.search(rf"(?ims)^\s*\.subckt\s+{re.escape(name)}(?=\s)[^\n]*\n(.*?)^\s*\.(ends|subckt)\b", text)
    if not body or body[2].lower() != "ends":
        raise CharacterisationError(f"{path} has no .subckt {name} with its .ends")
    found = {}
    for line in body[1].splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise CharacterisationError(f"{path}: the capacitor line {line.strip()!r} has no value")
        value = spice_number(words[3]) * 1e15
        if value < 0:
            raise CharacterisationError(f"{path}: the capacitor {words[0]} is negative")
        for net in {words[1], words[2]}:
            found[net] = found.get(net, 0.0) + value
    return found


def corner_slews(corner, slews):
    """The slew index of a corner, scaled as 1 / iref from the grid at SLEW_IREF"""
    iref = corner.params.get("iref", 0)
    if not iref > 0:
        raise CharacterisationError(f"corner {corner.name} has no positive params.iref to scale the slew index")
    return tuple(float(f"{slew * SLEW_IREF / iref:.6g}") for slew in slews)


def cells(config, netlist_dir):
    """[Cell] for every cell of the library, each with its own netlist"""
    library = config.get("library", {})
    entries = {entry.get("name"): entry for entry in config.get("cell", [])}
    names = library.get("cells") or list(entries)
    if not names:
        raise CharacterisationError("the configuration lists no cells")
    found = []
    for name in names:
        entry = entries.get(name, {})

        # Take a cell's own value, else the library's, where "" takes the default away
        def setting(key, default):
            value = entry.get(key, library.get(key, default))
            return default if value == "" else value

        netlist = Path(netlist_dir, f"{name}.spice")
        ports = subckt_ports(netlist, name)
        if "ports" in entry and entry["ports"].split() != ports:
            raise CharacterisationError(f"{netlist} has ports {' '.join(ports)}, and the configuration says {entry['ports']}")
        cell = Cell(name, netlist, ports, setting("fixture", ""), dict(setting("bias", {})), setting("legal", ""),
                    dict(setting("levels", {})), LOGIC.get(name), net_capacitance(netlist, name), CONSTANTS.get(name))
        _validate(cell)
        found.append(cell)
    return found


def _validate(cell):
    signals = [port for port in cell.ports if port not in cell.bias and not POWER.fullmatch(port) and not GROUND.fullmatch(port)]
    if cell.constants:
        if sorted(cell.constants) != sorted(signals):
            raise CharacterisationError(f"{cell.name}: the netlist's signal ports are {' '.join(signals)}, "
                                        f"and its constants are {' '.join(cell.constants)}")
        if not cell.fixture.strip():
            raise CharacterisationError(f"{cell.name} has no fixture in the configuration")
        missing = [pin for pin in cell.constants if pin not in cell.levels]
        if missing:
            raise CharacterisationError(f"{cell.name} has no levels for {' '.join(missing)}")
        return
    if not cell.logic:
        if signals:
            raise CharacterisationError(f"{cell.name} has signal ports {' '.join(signals)} and no logic known to {GENERATOR}")
        return
    pins = cell.inputs() + cell.outputs()
    if sorted(pins) != sorted(signals):
        raise CharacterisationError(f"{cell.name}: the netlist's signal ports are {' '.join(signals)}, and its logic has {' '.join(pins)}")
    if not cell.fixture.strip():
        raise CharacterisationError(f"{cell.name} has no fixture in the configuration")
    if not cell.legal:
        raise CharacterisationError(f"{cell.name} has no legal in the configuration")
    missing = [pin for pin in pins if pin not in cell.levels]
    if missing:
        raise CharacterisationError(f"{cell.name} has no levels for {' '.join(missing)}")
    for state in cell.logic["states"]:
        if logic_value(cell.legal, state) != 1:
            raise CharacterisationError(f"{cell.name}: the state {state_name(state)} is not legal by {cell.legal!r}")


# Decks and runs

def model_lines(corner, pdk_root):
    """The kit's model sections for a corner"""
    folder = Path(pdk_root, KIT, "libs.tech/ngspice/models")
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [("MOSlv", f"mos_{corner.process}"), ("MOShv", f"mos_{corner.process}"), ("RES", f"res_{corner.res}"),
                ("CAP", f"cap_{corner.cap}"), ("HBT", f"hbt_{corner.hbt}"), ("DIO", f"dio_{diode}")]
    lines = []
    for name, section in sections:
        path = folder / f"corner{name}.lib"
        if not path.is_file():
            raise CharacterisationError(f"the kit has no model library {path}")
        lines.append(f".lib {path} {section}")
    return lines + [f".include {folder / 'sg13g2_bondpad.lib'}"]


def dut_lines(cell, corner, pdk_root, options, title):
    """A deck's title, models and corner, and the cell under its fixture"""
    supplies = cell.supplies(corner)
    lines = [title,
             *model_lines(corner, pdk_root),
             f".option seed=1 {options}".rstrip(),
             f".temp {corner.temp:g}",
             f".param vdd={corner.vdd:.9g}",
             *(f".param {key}={value:.9g}" for key, value in corner.params.items()),
             f'.include "{cell.netlist.resolve()}"']

    # Feed each supply through its own sense source, so that the fixture's currents stay out
    connected = [f"dut_{node(port)}" if port in supplies else node(port) for port in cell.ports]
    lines.append(f"xdut {' '.join(connected)} {cell.name}")
    for port, volts in supplies.items():
        lines += [f"vbench_{node(port)} {node(port)} 0 {volts:.9g}", f"vsense_{node(port)} {node(port)} dut_{node(port)} 0"]
    lines.append(cell.fixture.strip())
    return lines


def node(port):
    return re.sub(r"\W", "_", port.lower())


STRAIGHT = ((0.0, 0.0), (1.0, 1.0))


def driver_waveform(points):
    """An input edge as ((time, share), ...) from [models] waveform, refused unless it rises from 0 to 1"""
    try:
        found = tuple((float(time), float(share)) for time, share in points)
    except (TypeError, ValueError):
        raise CharacterisationError(f"the driver waveform {points!r} is not a list of [time, share] pairs") from None
    if len(found) < 2 or not all(math.isfinite(value) for pair in found for value in pair):
        raise CharacterisationError(f"the driver waveform {points!r} needs two or more finite [time, share] pairs")
    if found[0] != (0.0, 0.0) or found[-1][1] != 1.0:
        raise CharacterisationError("the driver waveform must start at [0, 0] and end at share 1")
    if any(later[0] <= earlier[0] or later[1] <= earlier[1] for earlier, later in zip(found, found[1:])):
        raise CharacterisationError("the driver waveform's times and shares must both rise from point to point")
    return found


def waveform_time(waveform, share):
    """Time at which a driver waveform reaches a share of its swing"""
    for (t0, w0), (t1, w1) in zip(waveform, waveform[1:]):
        if w0 <= share <= w1:
            return t0 + (share - w0) / (w1 - w0) * (t1 - t0)
    raise CharacterisationError(f"the driver waveform never reaches {share}")


@dataclass
class Run:
    cell: Cell
    corner: Corner
    slew: float
    load: float
    folder: Path
    pdk_root: str
    options: str = ""
    waveform: tuple = STRAIGHT

    def scale(self):
        """Time per unit of the driver waveform, so that its slew thresholds lie the slew apart"""
        span = waveform_time(self.waveform, THRESHOLDS["slew_upper"]) - waveform_time(self.waveform, THRESHOLDS["slew_lower"])
        return self.slew / span

    def ramp(self):
        """Duration of the input edge"""
        return self.waveform[-1][0] * self.scale()

    def window(self):
        """(time at which the input ramps start, end of the run)"""
        low, high = self.cell.level_pair(self.cell.inputs()[0], self.corner)
        if not self.corner.params.get("iref", 0) > 0:
            raise CharacterisationError(f"corner {self.corner.name} has no positive params.iref to size the runs")
        settle = SETTLE_TAUS * (high - low) * (self.load + self.cell.own_load()) / self.corner.params["iref"]
        lead = 0.02 * (self.ramp() + settle)
        return lead, lead + self.ramp() + settle

    def sources(self, start, end):
        """{pin: PWL points} for inputs moving from one state to the other"""
        lead, stop = self.window()
        found = {}
        for pin in self.cell.inputs():
            low, high = self.cell.level_pair(pin, self.corner)
            first, last = (high if state[pin] else low for state in (start, end))
            edge = [(lead + time * self.scale(), first + share * (last - first)) for time, share in self.waveform]
            points = [(0, first), *edge, (2 * stop, last)]
            found[pin] = " ".join(f"{when:.12g} {volts:.9g}" for when, volts in points)
        return found

    def probes(self):
        cell, supplies = self.cell, self.cell.supplies(self.corner)
        return ([f"v({node(pin)})" for pin in cell.inputs() + cell.outputs()]
                + [f"i(v{node(pin)})" for pin in cell.inputs()]
                + [f"i(vsense_{node(port)})" for port in supplies] + [f"i(vbench_{node(port)})" for port in supplies]
                + [f"v({node(port)})" for port in cell.bias])

    def deck(self):
        """An ngspice deck that makes both changes of state, each from its operating point"""
        cell, corner = self.cell, self.corner
        lead, stop = self.window()
        low, high = cell.logic["states"]
        title = f"* {cell.name} at {corner.name}, slew {self.slew * 1e9:g} ns, load {self.load * 1e15:g} fF, by {GENERATOR}"
        lines = dut_lines(cell, corner, self.pdk_root, self.options, title)

        # Drive the inputs and load the outputs
        lines += [f"v{node(pin)} {node(pin)} 0 pwl({points})" for pin, points in self.sources(low, high).items()]
        lines += [f"cload_{node(pin)} {node(pin)} 0 {self.load:.9g}" for pin in cell.outputs()]

        # Run both changes with one thread
        probes, step = " ".join(self.probes()), (stop - lead) / 1000
        analysis = f"tran {step / 10:.6g} {stop:.12g} 0 {step:.6g}"
        lines += [".option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  analysis, f"wrdata up.txt {probes}", "destroy all"]
        lines += [f"alter @v{node(pin)}[pwl] = [ {points} ]" for pin, points in self.sources(high, low).items()]
        lines += [analysis, f"wrdata down.txt {probes}", "quit", ".endc", ".end", ""]
        return "\n".join(lines)


def run_ngspice(folder, deck, outputs, pdk_root):
    """Run one ngspice deck in its own folder, with one thread"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = Path(pdk_root, KIT, "libs.tech/ngspice/.spiceinit")
    if not init.is_file():
        raise CharacterisationError(f"the kit has no {init}")
    shutil.copy(init, folder / ".spiceinit")
    (folder / "deck.sp").write_text(deck)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    environment = os.environ | {"PDK": KIT, "PDK_ROOT": str(pdk_root), "OMP_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["ngspice", "-b", "-o", "run.log", "deck.sp"], cwd=folder, env=environment,
                              stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=NGSPICE_SECONDS)
    except FileNotFoundError:
        raise CharacterisationError("ngspice is not on the PATH") from None
    except subprocess.TimeoutExpired:
        raise CharacterisationError(f"ngspice ran for more than {NGSPICE_SECONDS} s in {folder}") from None

    # Refuse any error that ngspice reports, even with exit code 0
    log = (folder / "run.log").read_text(errors="replace") if (folder / "run.log").is_file() else ""
    said = re.findall(r"(?im)^.*(?:\berror\b|aborted|timestep too small|singular matrix|no convergence).*$", log + done.stderr)
    if done.returncode != 0 or said:
        raise CharacterisationError(f"ngspice failed in {folder} (exit {done.returncode}): " + "; ".join(said[:3] or ["see run.log"]))
    for name in outputs:
        if not (folder / name).is_file():
            raise CharacterisationError(f"ngspice wrote no {name} in {folder}")


def read_waves(path, probes):
    """{probe: samples} and 'time', from a wrdata file with vector names"""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"no waveform file {path}")
    lines = [line for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasurementError(f"{path} holds no waveform")
    wanted = ["time"] + list(probes)
    if [name.lower() for name in lines[0].split()] != [name.lower() for name in wanted]:
        raise MeasurementError(f"{path} has columns {lines[0].strip()}, and {' '.join(wanted)} were asked for")
    try:
        rows = [[float(word) for word in line.split()] for line in lines[1:]]
    except ValueError as error:
        raise MeasurementError(f"{path} holds a value that is not a number: {error}") from None
    if any(len(row) != len(wanted) for row in rows):
        raise MeasurementError(f"{path} has rows of another length than its {len(wanted)} columns")
    table = np.array(rows)
    if not np.isfinite(table).all():
        raise MeasurementError(f"{path} holds a value that is not a finite number")
    return {name: table[:, at] for at, name in enumerate(wanted)}


def measure_edge(run, waves, start, end, output_share):
    """Delays, transitions, levels, energy and charges of one change from state start to state end, with the
    output thresholds at the given share of each output's swing"""
    cell, corner = run.cell, run.corner
    if isinstance(output_share, bool) or not isinstance(output_share, (int, float)) or not 0 < output_share < 1:
        raise MeasurementError(f"the output threshold {output_share!r} is not a share between 0 and 1")
    time = waves["time"]
    lead, stop = run.window()
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasurementError(f"the run ends at {time[-1]:.6g} s instead of {stop:.6g} s")
    stop = float(time[-1])
    quiet = lead + run.ramp()
    result = {"arcs": {}, "levels": {}, "energy": {}, "charge": {}, "standing": {}, "crossing_share": {}}

    # Place each input's threshold at a share of its driven levels
    thresholds = {}
    for pin in cell.inputs():
        low, high = cell.level_pair(pin, corner)
        thresholds[pin] = (low + THRESHOLDS["input"] * (high - low), end[pin] > start[pin])

    # Time each output against its own settled start and end
    switching = []
    for pin, function in cell.functions():
        before, after = logic_value(function, start), logic_value(function, end)
        volts = waves[f"v({node(pin)})"]
        first, last = swing(time, volts, quiet + 0.75 * (stop - quiet))
        highest_zero, lowest_one = cell.level_pair(pin, corner)
        for level, value in ((before, first), (after, last)):
            if (level and value < lowest_one) or (not level and value > highest_zero):
                raise MeasurementError(f"{cell.name} {pin} settles at {value:.4f} V where its function gives {level} "
                                       f"(levels {highest_zero:.4f} V and {lowest_one:.4f} V)")
        result["levels"][pin] = {str(before): first, str(after): last}
        if before == after:
            continue
        switching.append(pin)
        rising = after > before
        low, high = min(first, last), max(first, last)
        middle = low + output_share * (high - low)
        slew = transition(time, volts, low, high, rising, THRESHOLDS["slew_lower"], THRESHOLDS["slew_upper"], lead)
        for related, (level, related_rising) in thresholds.items():
            sense = "positive_unate" if related_rising == rising else "negative_unate"
            took = delay(time, waves[f"v({node(related)})"], level, related_rising, volts, middle, rising, lead)
            result["arcs"][pin, related] = {"sense": sense, "edge": "rise" if rising else "fall", "delay": took, "transition": slew}
    if not switching:
        raise MeasurementError(f"{cell.name}: no output switches from {state_name(start)} to {state_name(end)}")

    result["crossing_share"] = edge_crossings(run, waves, start, end)

    # Take the standing currents over the last quarter of the settling time
    tail = (stop - 0.25 * (stop - quiet), stop)
    drawn = 0.0
    for port, volts in cell.supplies(corner).items():
        amperes = waves[f"i(vsense_{node(port)})"]
        standing = mean_current(time, amperes, *tail)
        result["standing"][port] = {"cell": standing, "bench": -mean_current(time, waves[f"i(vbench_{node(port)})"], *tail)}
        drawn += volts * charge(time, amperes, standing)

    # Share the supply energy among the switching outputs, less what a power tool adds for the load
    for pin in switching:
        edge = result["arcs"][pin, cell.inputs()[0]]["edge"]
        result["energy"][pin] = {"edge": edge, "value": drawn / len(switching) - run.load * corner.vdd ** 2 / 2}
    for pin in cell.inputs():
        amperes = waves[f"i(v{node(pin)})"]
        result["charge"][pin] = charge(time, amperes, mean_current(time, amperes, *tail))
    result["bias"] = {port: float(waves[f"v({node(port)})"][-1]) for port in cell.bias}
    return result


def waves_of(run):
    """{change: waves} of a finished run"""
    return {change: read_waves(run.folder / f"{change}.txt", run.probes()) for change in ("up", "down")}


def edge_crossings(run, waves, start, end):
    """{pin: share of its swing} at which each switching differential pair crosses in one change"""
    cell = run.cell
    time = waves["time"]
    lead, stop = run.window()
    quiet = lead + run.ramp()
    functions = dict(cell.functions())
    found = {}
    for pair in cell.logic.get("pairs", ()):
        if any(logic_value(functions[pin], start) == logic_value(functions[pin], end) for pin in pair):
            continue
        for pin, other in (pair, pair[::-1]):
            volts = waves[f"v({node(pin)})"]
            first, last = swing(time, volts, quiet + 0.75 * (stop - quiet))
            found[pin] = pair_share(time, volts, waves[f"v({node(other)})"], first, last, lead)
    return found


def crossings(run):
    """Crossing shares of a finished run, of each pin of each pair and both changes"""
    low, high = run.cell.logic["states"]
    waves = waves_of(run)
    return {"up": {"crossing_share": edge_crossings(run, waves["up"], low, high)},
            "down": {"crossing_share": edge_crossings(run, waves["down"], high, low)}}


def simulate(run):
    """Run one deck: both changes of state at one slew and load"""
    run_ngspice(run.folder, run.deck(), ["up.txt", "down.txt"], run.pdk_root)
    return run


def measure(run, output_share):
    """Measurements of one finished run, with the output thresholds at the given share"""
    low, high = run.cell.logic["states"]
    waves = waves_of(run)
    return {"slew_ns": run.slew * 1e9, "load_ff": run.load * 1e15, "output_share": output_share,
            "up": measure_edge(run, waves["up"], low, high, output_share),
            "down": measure_edge(run, waves["down"], high, low, output_share)}


def pair_shares(result):
    """Every crossing share of one measured run, of each pin and both changes"""
    shares = [share for change in ("up", "down") for share in result[change]["crossing_share"].values()]
    if not shares:
        raise MeasurementError("the run has no differential output pair")
    return shares


def _simulate_reporting(run):
    try:
        simulate(run)
        return crossings(run), None
    except CharacterisationError as error:
        return None, f"{run.folder}: {error}"


def _measure_reporting(job):
    run, output_share = job
    try:
        return measure(run, output_share), None
    except CharacterisationError as error:
        return None, f"{run.folder}: {error}"


def corner_shares(runs, results, slews, loads):
    """{corner: share} from the crossing shares at the middle of each logic cell's tables"""
    middles = {}
    for run, result in zip(runs, results):
        grid = slews[run.corner.name]
        if (math.isclose(run.slew * 1e9, grid[len(grid) // 2], rel_tol=1e-9)
                and math.isclose(run.load * 1e15, loads[len(loads) // 2], rel_tol=1e-9)):
            shares = pair_shares(result)
            middles.setdefault(run.corner.name, {})[run.cell.name] = sum(shares) / len(shares)
    for run in runs:
        if run.cell.name not in middles.get(run.corner.name, {}):
            raise CharacterisationError(f"{run.cell.name} has no run at the middle of its tables at {run.corner.name}")
    return {corner: round(round(sum(found.values()) / len(found) / SHARE_STEP) * SHARE_STEP, 6)
            for corner, found in middles.items()}


# Tie cells

@dataclass
class ConstantRun:
    cell: Cell
    corner: Corner
    folder: Path
    pdk_root: str
    options: str = ""

    def stop(self):
        """End of the run, CONSTANT_TAUS time constants of the widest level span on the cell's own load"""
        if not self.corner.params.get("iref", 0) > 0:
            raise CharacterisationError(f"corner {self.corner.name} has no positive params.iref to size the runs")
        span = max(high - low for low, high in (self.cell.level_pair(pin, self.corner) for pin in self.cell.outputs()))
        return CONSTANT_TAUS * span * self.cell.own_load() / self.corner.params["iref"]

    def probes(self):
        supplies = self.cell.supplies(self.corner)
        return ([f"v({node(pin)})" for pin in self.cell.outputs()]
                + [f"i(vsense_{node(port)})" for port in supplies] + [f"i(vbench_{node(port)})" for port in supplies]
                + [f"v({node(port)})" for port in self.cell.bias])

    def deck(self):
        """An ngspice deck that holds the cell under its fixture from its operating point"""
        cell, corner, stop = self.cell, self.corner, self.stop()
        lines = dut_lines(cell, corner, self.pdk_root, self.options,
                          f"* {cell.name} at {corner.name}, constant outputs, by {GENERATOR}")
        step = stop / 1000
        lines += [".option method=gear reltol=1e-4 abstol=1e-14 chgtol=1e-18",
                  ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                  f"tran {step / 10:.6g} {stop:.12g} 0 {step:.6g}", f"wrdata levels.txt {' '.join(self.probes())}",
                  "quit", ".endc", ".end", ""]
        return "\n".join(lines)


def measure_constants(run, waves):
    """Settled levels of a tie cell's outputs, its own standing power and the bench's, and the bias it saw"""
    cell, corner = run.cell, run.corner
    time = waves["time"]
    stop = run.stop()
    if abs(time[-1] - stop) > 1e-6 * stop:
        raise MeasurementError(f"the run ends at {time[-1]:.6g} s instead of {stop:.6g} s")
    since = float(time[-1]) - 0.25 * (float(time[-1]) - float(time[0]))
    levels = {}
    for pin, level in cell.constants.items():
        volts = waves[f"v({node(pin)})"]
        highest_zero, lowest_one = cell.level_pair(pin, corner)
        last = float(volts[-1])
        drift = float(np.abs(volts[time >= since] - last).max())
        if drift > SETTLED_SHARE * (lowest_one - highest_zero):
            raise MeasurementError(f"{cell.name} {pin} still moves by {drift:.3g} V at the end of the run")
        if (level and last < lowest_one) or (not level and last > highest_zero):
            raise MeasurementError(f"{cell.name} {pin} settles at {last:.4f} V where it must be {level} "
                                   f"(levels {highest_zero:.4f} V and {lowest_one:.4f} V)")
        levels[pin] = last
    supplies = cell.supplies(corner)
    own = sum(volts * mean_current(time, waves[f"i(vsense_{node(port)})"], since, float(time[-1]))
              for port, volts in supplies.items())
    bench = sum(-volts * mean_current(time, waves[f"i(vbench_{node(port)})"], since, float(time[-1]))
                for port, volts in supplies.items())
    return {"output_levels_v": {pin: round(volts, 6) for pin, volts in levels.items()},
            "leakage_nw": round(own * 1e9, 6), "bench_power_nw": round(bench * 1e9, 6),
            "bias_v": {port: round(float(waves[f"v({node(port)})"][-1]), 6) for port in cell.bias}}


def simulate_constants(run):
    run_ngspice(run.folder, run.deck(), ["levels.txt"], run.pdk_root)
    return measure_constants(run, read_waves(run.folder / "levels.txt", run.probes()))


def constant_record(cell, corner, result):
    return {"outputs": {pin: str(level) for pin, level in cell.constants.items()},
            "output_levels": {pin: list(cell.level_pair(pin, corner)) for pin in cell.outputs()}} | result


# Records

def tables(cell, corner, results, slews, loads):
    """Tables, capacitances, leakage and levels of one logic cell at one corner"""
    grid = {(round(result["slew_ns"], 6), round(result["load_ff"], 6)): result for result in results}
    missing = [(slew, load) for slew in slews for load in loads if (round(slew, 6), round(load, 6)) not in grid]
    if missing:
        raise CharacterisationError(f"{cell.name} at {corner.name} has no run at slew and load {missing[:3]}")
    points = [(i, j, grid[round(slew, 6), round(load, 6)]) for (i, slew), (j, load) in itertools.product(enumerate(slews), enumerate(loads))]
    shape = (len(slews), len(loads))

    # Fill the delay and transition tables of each arc
    arcs = []
    for pin, related in itertools.product(cell.outputs(), cell.inputs()):
        arc, filled = {"pin": pin, "related_pin": related}, {}
        for (i, j, result), change in itertools.product(points, ("up", "down")):
            found = result[change]["arcs"].get((pin, related))
            if not found:
                continue
            if arc.setdefault("timing_sense", found["sense"]) != found["sense"]:
                raise MeasurementError(f"{cell.name} {related} to {pin} is both positive and negative unate")
            filled.setdefault(f"cell_{found['edge']}", np.full(shape, np.nan))[i, j] = found["delay"] * 1e9
            filled.setdefault(f"{found['edge']}_transition", np.full(shape, np.nan))[i, j] = found["transition"] * 1e9
        for key in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
            if key not in filled or np.isnan(filled[key]).any():
                raise MeasurementError(f"{cell.name} {related} to {pin} has no complete {key} table")
            if key.endswith("transition") and (filled[key] <= 0).any():
                raise MeasurementError(f"{cell.name} {related} to {pin} has a {key} of zero or less")
            arc[key] = filled[key].round(6).tolist()
        arcs.append(arc)

    # Fill the energy tables of each output
    energy = {}
    for (i, j, result), change in itertools.product(points, ("up", "down")):
        for pin, found in result[change]["energy"].items():
            energy.setdefault(pin, {}).setdefault(found["edge"], np.full(shape, np.nan))[i, j] = found["value"] * 1e15
    for pin in cell.outputs():
        if sorted(energy.get(pin, {})) != ["fall", "rise"] or any(np.isnan(values).any() for values in energy[pin].values()):
            raise MeasurementError(f"{cell.name} {pin} has no complete rise and fall energy tables")

    # Take the crossing shares at the middle of the tables and their spread over every point
    middle = pair_shares(grid[round(slews[len(slews) // 2], 6), round(loads[len(loads) // 2], 6)])
    every = [share for _, _, result in points for share in pair_shares(result)]
    crossing_share = {"middle": round(sum(middle) / len(middle), 6), "least": round(min(every), 6),
                      "greatest": round(max(every), 6)}

    # Take capacitance, leakage and levels from the fastest slew into the lightest load
    lightest = grid[round(slews[0], 6), round(loads[0], 6)]
    capacitance = {}
    for pin in cell.inputs():
        low, high = cell.level_pair(pin, corner)
        capacitance[pin] = abs(greatest([lightest[change]["charge"][pin] for change in ("up", "down")])) / (high - low) * 1e15
    supplies = cell.supplies(corner)
    leakage, bench, levels = {}, {}, {}
    for state, change in zip(cell.logic["states"][::-1], ("up", "down")):
        standing = lightest[change]["standing"]
        leakage[state_name(state)] = sum(volts * standing[port]["cell"] for port, volts in supplies.items()) * 1e9
        bench[state_name(state)] = sum(volts * standing[port]["bench"] for port, volts in supplies.items()) * 1e9
        for pin, found in lightest[change]["levels"].items():
            levels.setdefault(pin, {}).update({level: round(volts, 6) for level, volts in found.items()})
    return {"arcs": arcs, "crossing_share": crossing_share,
            "internal_energy_fj": {pin: {edge: values.round(6).tolist() for edge, values in edges.items()} for pin, edges in energy.items()},
            "capacitance_ff": {pin: round(value, 6) for pin, value in capacitance.items()},
            "leakage_nw": {state: round(value, 6) for state, value in leakage.items()},
            "bench_power_nw": {state: round(value, 6) for state, value in bench.items()},
            "output_levels_v": levels,
            "bias_v": {port: round(volts, 6) for port, volts in lightest["up"]["bias"].items()}}


def record(cell, corner, config_path):
    """The part of a record that every cell has"""
    return {"generator": GENERATOR, "cell": cell.name, "corner": corner.record(), "configuration": str(config_path),
            "netlist": str(cell.netlist), "netlist_sha256": hashlib.sha256(cell.netlist.read_bytes()).hexdigest(),
            "ports": cell.ports, "supplies": cell.supplies(corner), "bias": cell.bias}


def logic_record(cell, corner, slews, loads, output_share, waveform=STRAIGHT):
    return {"inputs": {pin: list(cell.level_pair(pin, corner)) for pin in cell.inputs()},
            "outputs": dict(cell.logic["functions"]),
            "output_levels": {pin: list(cell.level_pair(pin, corner)) for pin in cell.outputs()},
            "legal": cell.legal, "states": [state_name(state) for state in cell.logic["states"]],
            "thresholds": THRESHOLDS | {"output": output_share}, "waveform": [list(point) for point in waveform], "slew_derate": 1.0,
            "slew_index_ns": list(slews), "load_index_ff": list(loads)}


def characterise(config_path, netlist_dir, out, jobs, pdk_root=None, slews=SLEWS_NS, loads=LOADS_FF, log=print):
    """Characterise every cell at every corner into out/CORNER/CELL.json, with slews as the index at SLEW_IREF"""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root or not Path(pdk_root, KIT).is_dir():
        raise CharacterisationError(f"PDK_ROOT ({pdk_root}) holds no {KIT}")
    if jobs < 1:
        raise CharacterisationError(f"{jobs} jobs cannot run anything")
    config = read_config(config_path)
    every_corner, every_cell = corners(config), cells(config, netlist_dir)

    # Take the configuration's own ngspice options, as signoff's runs do
    options = config.get("spice", {}).get("options", "")
    if not isinstance(options, str):
        raise CharacterisationError(f"spice.options = {options!r} is no string of ngspice options")

    # Drive the inputs with the configuration's driver waveform, as signoff's arcs check does
    waveform = driver_waveform(config["models"]["waveform"]) if "waveform" in config.get("models", {}) else STRAIGHT
    out = Path(out)

    # Clear old records and run folders, so that no stale result survives a failure
    runs, grids = [], {corner.name: corner_slews(corner, slews) for corner in every_corner}
    for corner, cell in itertools.product(every_corner, every_cell):
        (out / corner.name / f"{cell.name}.json").unlink(missing_ok=True)
        shutil.rmtree(out / corner.name / cell.name, ignore_errors=True)
        if cell.logic:
            for (i, slew), (j, load) in itertools.product(enumerate(grids[corner.name]), enumerate(loads)):
                folder = out / corner.name / cell.name / f"s{i}_l{j}"
                runs.append(Run(cell, corner, slew * 1e-9, load * 1e-15, folder, pdk_root, options, waveform))
    for run in runs:
        run.deck()

    # Run each tie cell once at each corner
    constants = {}
    for corner, cell in itertools.product(every_corner, every_cell):
        if cell.constants:
            run = ConstantRun(cell, corner, out / corner.name / cell.name, pdk_root, options)
            log(f"{GENERATOR}: {cell.name} at {corner.name}, constant outputs")
            try:
                constants[corner.name, cell.name] = simulate_constants(run)
            except CharacterisationError as error:
                raise CharacterisationError(f"{run.folder}: {error}") from None

    # Run ngspice in a pool, and stop at the first failure
    log(f"{GENERATOR}: {len(runs)} ngspice runs on {jobs} processes")
    started, found, results, shares = time.monotonic(), [], [], {}
    if runs:
        with multiprocessing.get_context("fork").Pool(jobs) as pool:
            for result, error in pool.imap(_simulate_reporting, runs):
                if error:
                    pool.terminate()
                    raise CharacterisationError(error)
                found.append(result)
                if len(found) % 20 == 0 or len(found) == len(runs):
                    log(f"{GENERATOR}: {len(found)} of {len(runs)} runs done after {time.monotonic() - started:.0f} s")

            # Measure every run again with its corner's output threshold
            shares = corner_shares(runs, found, grids, loads)
            for corner_name, share in shares.items():
                log(f"{GENERATOR}: at {corner_name} the outputs cross at {100 * share:.1f}% of their swing")
            measures = [(run, shares[run.corner.name]) for run in runs]
            for result, error in pool.imap(_measure_reporting, measures):
                if error:
                    pool.terminate()
                    raise CharacterisationError(error)
                results.append(result)

    # Write one record per corner and cell
    for corner, cell in itertools.product(every_corner, every_cell):
        entry = record(cell, corner, config_path)
        if cell.logic:
            mine = [result for run, result in zip(runs, results) if run.cell is cell and run.corner is corner]
            grid = grids[corner.name]
            entry |= logic_record(cell, corner, grid, loads, shares[corner.name], waveform) | tables(cell, corner, mine, list(grid), list(loads))
        elif cell.constants:
            entry |= constant_record(cell, corner, constants[corner.name, cell.name])
        path = out / corner.name / f"{cell.name}.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.with_suffix(".tmp").write_text(json.dumps(entry, indent=1) + "\n")
        path.with_suffix(".tmp").replace(path)
        log(f"{GENERATOR}: wrote {path}")
    log(f"{GENERATOR}: {len(runs)} runs in {time.monotonic() - started:.0f} s")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scl.characterize", description="Characterise the SCL cells with ngspice.")
    parser.add_argument("--config", required=True, help="signoff configuration, for corners, fixture, levels and bias")
    parser.add_argument("--netlist-dir", required=True, help="folder of CELL.spice netlists from signoff extract")
    parser.add_argument("--out", required=True, help="folder for CORNER/CELL.json and the run folders")
    parser.add_argument("--jobs", type=int, default=len(os.sched_getaffinity(0)), help="parallel ngspice runs (default: nproc)")
    options = parser.parse_args(argv)
    try:
        characterise(options.config, options.netlist_dir, options.out, options.jobs)
    except CharacterisationError as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
