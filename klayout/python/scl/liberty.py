# Liberty writer for the SCL cells
import argparse
import json
import math
import re
import sys
from pathlib import Path

from .characterize import STRAIGHT, CharacterisationError, driver_waveform

GENERATOR = "scl.liberty"
LIBRARY_STEM = "sg13g2_scl"
POWER = re.compile(r"(?i)VDD|VCC|VPWR")
GROUND = re.compile(r"(?i)VSS|VEE|GND|VGND")
TABLE_KEYS = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


class LibertyError(Exception):
    pass


def number(value, what):
    """A finite float, or an error naming what it should have been"""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f"{what} is {value!r}, not a finite number")
    return float(value)


def text(value):
    return f"{value:.6g}"


def library_name(corner):
    """sg13g2_scl_tt_1p20V_25C from the corner's name, supply and temperature"""
    volts = f"{number(corner['vdd'], 'the corner vdd'):.2f}".replace(".", "p")
    temp = number(corner["temp"], "the corner temp")
    celsius = f"m{-temp:g}" if temp < 0 else f"{temp:g}"
    return f"{LIBRARY_STEM}_{corner['name']}_{volts}V_{celsius}C"


def read_size(lef_path, cell):
    """(width, height) in um of a macro in a LEF file"""
    path = Path(lef_path)
    if not path.is_file():
        raise LibertyError(f"no LEF at {path}")
    macro = re.search(rf"(?ms)^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$", path.read_text(errors="replace"))
    if not macro:
        raise LibertyError(f"{path} has no MACRO {cell}")
    size = re.search(r"\bSIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1])
    if not size:
        raise LibertyError(f"MACRO {cell} in {path} has no SIZE")
    return area_pair(size[1], size[2], f"MACRO {cell} in {path} has a garbled SIZE: {size[0]}",
                     f"MACRO {cell} in {path} has a SIZE of no area: {size[0]}")


def area_pair(width_text, height_text, garbled, empty):
    """(width, height) from two texts, refused when garbled or of no area"""
    try:
        width, height = float(width_text), float(height_text)
    except ValueError:
        raise LibertyError(garbled) from None
    if not (width > 0 and height > 0):
        raise LibertyError(empty)
    return width, height


def parse_size(given):
    """{cell: (width, height)} from CELL=WxH"""
    match = re.fullmatch(r"(\w+)=([0-9.eE+-]+)x([0-9.eE+-]+)", given.strip())
    if not match:
        raise LibertyError(f"--size {given!r} is not CELL=WIDTHxHEIGHT in um")
    return {match[1]: area_pair(match[2], match[3], f"--size {given!r} holds a garbled number",
                                f"--size {given!r} gives no area")}


def table(values, rows, columns, what):
    """A rows by columns list of finite numbers"""
    if not isinstance(values, list) or len(values) != rows or any(not isinstance(row, list) or len(row) != columns for row in values):
        raise LibertyError(f"{what} is not a {rows} by {columns} table")
    return [[number(value, what) for value in row] for row in values]


def index(values, what):
    values = [number(value, what) for value in values] if isinstance(values, list) else []
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
        raise LibertyError(f"{what} must be two or more rising positive numbers, got {values}")
    return values


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except json.JSONDecodeError as error:
        raise LibertyError(f"{path} is no JSON: {error}") from None
    if not isinstance(record, dict) or record.get("generator") != "scl.characterize":
        raise LibertyError(f"{path} was not written by scl.characterize")
    for key in ("cell", "corner", "ports", "supplies", "bias", "netlist", "netlist_sha256"):
        if key not in record:
            raise LibertyError(f"{path} has no {key}")
    if record["cell"] != Path(path).stem:
        raise LibertyError(f"{path} holds the cell {record['cell']}")
    return record


def read_characterisation(folder):
    """{corner: [record]} from CORNER/CELL.json files"""
    folder = Path(folder)
    if not folder.is_dir():
        raise LibertyError(f"no characterisation folder {folder}")
    found = {}
    for corner_folder in sorted(path for path in folder.iterdir() if path.is_dir()):
        records = [read_record(path) for path in sorted(corner_folder.glob("*.json"))]
        if records:
            found[corner_folder.name] = records
    if not found:
        raise LibertyError(f"{folder} holds no CORNER/CELL.json")
    cells = {name: sorted(record["cell"] for record in records) for name, records in found.items()}
    first = next(iter(cells.values()))
    for name, names in cells.items():
        if names != first:
            raise LibertyError(f"corner {name} has cells {names}, and another corner has {first}")
        for record in found[name]:
            if record["corner"].get("name") != name:
                raise LibertyError(f"{folder / name / record['cell']}.json is of corner {record['corner'].get('name')}")
    return found


def common(records, key, what):
    """The one value that every logic cell's record gives for key"""
    values = [record[key] for record in records if "arcs" in record]
    if any(value != values[0] for value in values):
        raise LibertyError(f"the cells differ in their {what}")
    return values[0] if values else None


def header(corner, records, source):
    lines = [f"/* Generated by {GENERATOR} from the characterisation in {source}, corner {corner['name']}, written by scl.characterize.",
             "   Do not edit."]
    for record in records:
        lines.append(f"   {record['cell']}: netlist {record['netlist']}, sha256 {record['netlist_sha256'][:16]}.")
    logic = [record for record in records if "arcs" in record]
    if logic:
        waveform = driver_points(common(records, "waveform", "driver waveform"))
        if waveform is None:
            drive = ["   Inputs are driven by straight ramps between their levels, and thresholds are shares of each pin's swing:"]
        else:
            drive = ["   Inputs are driven between their levels by the driver waveform below, in units of the time between",
                     "   its slew thresholds, and thresholds are shares of each pin's swing:"]
        lines += drive + [
            "   of its levels for inputs, of its settled start and end values for outputs.",
            "   Internal energy of an output edge is the supply energy beyond standing current, shared among the outputs",
            "   that switch, less the load's C*VDD^2/2, which a power tool adds as switching energy. Leakage is the",
            "   cell's own standing supply power, without the fixture's replica branches.",
            "   A pair of inputs is driven with equal complementary edges, which cross at 50%, where the inputs'",
            "   thresholds stand. The outputs' thresholds stand at the mean over the cells of the share of the swing at",
            "   which a pair of outputs crosses at the middle of the tables, so that each arc runs from crossing to",
            "   crossing. The share of each cell at the middle of its tables and over all of them:"]
        for record in logic:
            share = crossing_share(record)
            slews, loads = record["slew_index_ns"], record["load_index_ff"]
            lines.append(f"   {record['cell']}: {100 * share['middle']:.1f}% at {text(slews[len(slews) // 2])} ns and "
                         f"{text(loads[len(loads) // 2])} fF, {100 * share['least']:.1f}% to {100 * share['greatest']:.1f}% "
                         "over the tables.")
        if waveform is not None:
            pairs = [f"{text(time)} {text(share)}" for time, share in waveform]
            lines += ["   Driver waveform (time share, ...):"] + [
                "   " + ", ".join(pairs[k:k + 8]) + ("," if k + 8 < len(pairs) else "") for k in range(0, len(pairs), 8)]
    return lines + ["*/"]


def driver_points(waveform):
    """((time, share), ...) of a record's driver waveform, or None for a straight ramp"""
    if waveform == "straight ramp":
        return None
    try:
        points = driver_waveform(waveform)
    except CharacterisationError as error:
        raise LibertyError(str(error)) from None
    return None if points == STRAIGHT else points


def crossing_share(record):
    """The middle, least and greatest crossing shares of a logic cell's record"""
    found = record.get("crossing_share")
    if not isinstance(found, dict):
        raise LibertyError(f"{record['cell']} has no crossing_share")
    shares = {key: number(found.get(key), f"{record['cell']} crossing_share {key}") for key in ("middle", "least", "greatest")}
    if not 0 < shares["least"] <= shares["middle"] <= shares["greatest"] < 1:
        raise LibertyError(f"{record['cell']} crossing shares {shares} are not ordered shares between 0 and 1")
    return shares


def library_lines(corner, records, source, sizes):
    name = library_name(corner)
    thresholds = common(records, "thresholds", "thresholds") or {"input": 0.5, "output": 0.5, "slew_lower": 0.2, "slew_upper": 0.8}
    slews = common(records, "slew_index_ns", "slew index")
    loads = common(records, "load_index_ff", "load index")
    derate = common(records, "slew_derate", "slew derate") or 1.0
    for key in ("input", "output", "slew_lower", "slew_upper"):
        share = number(thresholds.get(key), f"the {key} threshold")
        if not 0 < share < 1:
            raise LibertyError(f"the {key} threshold {share} is not a share between 0 and 1")
    vdd, temp = number(corner["vdd"], "vdd"), number(corner["temp"], "temp")
    lines = header(corner, records, source) + [f"library ({name}) {{",
             "  delay_model : table_lookup;",
             '  time_unit : "1ns";',
             '  voltage_unit : "1V";',
             '  current_unit : "1uA";',
             '  pulling_resistance_unit : "1kohm";',
             '  leakage_power_unit : "1nW";',
             "  capacitive_load_unit (1, ff);",
             "  nom_process : 1;",
             f"  nom_temperature : {text(temp)};",
             f"  nom_voltage : {text(vdd)};",
             f"  input_threshold_pct_rise : {text(100 * thresholds['input'])};",
             f"  input_threshold_pct_fall : {text(100 * thresholds['input'])};",
             f"  output_threshold_pct_rise : {text(100 * thresholds['output'])};",
             f"  output_threshold_pct_fall : {text(100 * thresholds['output'])};",
             f"  slew_lower_threshold_pct_rise : {text(100 * thresholds['slew_lower'])};",
             f"  slew_lower_threshold_pct_fall : {text(100 * thresholds['slew_lower'])};",
             f"  slew_upper_threshold_pct_rise : {text(100 * thresholds['slew_upper'])};",
             f"  slew_upper_threshold_pct_fall : {text(100 * thresholds['slew_upper'])};",
             f"  slew_derate_from_library : {text(number(derate, 'the slew derate'))};",
             "  default_cell_leakage_power : 0;",
             "  default_inout_pin_cap : 0;",
             "  default_input_pin_cap : 0;",
             "  default_output_pin_cap : 0;",
             "  default_fanout_load : 1;",
             f"  voltage_map (VDD, {text(vdd)});",
             "  voltage_map (VSS, 0);",
             f"  operating_conditions ({name}) {{",
             "    process : 1;",
             f"    temperature : {text(temp)};",
             f"    voltage : {text(vdd)};",
             "  }",
             f"  default_operating_conditions : {name};"]
    if slews:
        slews, loads = index(slews, "the slew index"), index(loads, "the load index")
        axes = [f'    index_1 ("{", ".join(map(text, slews))}");', f'    index_2 ("{", ".join(map(text, loads))}");']
        lines += [f"  default_max_transition : {text(slews[-1])};",
                  "  lu_table_template (delay_template) {", "    variable_1 : input_net_transition;",
                  "    variable_2 : total_output_net_capacitance;", *axes, "  }",
                  "  power_lut_template (energy_template) {", "    variable_1 : input_transition_time;",
                  "    variable_2 : total_output_net_capacitance;", *axes, "  }"]
    for record in records:
        lines += cell_lines(record, sizes, slews, loads)
    return lines + ["}", ""]


def values_lines(kind, template, values, indent):
    rows = ", \\\n".join(f'{indent}    "{", ".join(map(text, row))}"' for row in values)
    return [f"{indent}{kind} ({template}) {{", f"{indent}  values ( \\", f"{rows} \\", f"{indent}  );", f"{indent}}}"]


def cell_lines(record, sizes, slews, loads):
    cell = record["cell"]
    if cell not in sizes:
        raise LibertyError(f"no size for {cell}: give its LEF or --size {cell}=WxH")
    width, height = sizes[cell]
    lines = [f"  cell ({cell}) {{", f"    area : {text(width * height)};"]
    ports, bias = record["ports"], record["bias"]
    signals = [port for port in ports if port not in bias and not POWER.fullmatch(port) and not GROUND.fullmatch(port)]
    logic = "arcs" in record
    constants = "arcs" not in record and "inputs" not in record and "outputs" in record
    if constants:
        leakage = number(record.get("leakage_nw"), f"{cell} leakage")
        lines.append(f"    cell_leakage_power : {text(leakage)};")
    elif not logic:
        if signals:
            raise LibertyError(f"{cell} has signal ports {' '.join(signals)} and no characterised logic")
        lines += ["    dont_touch : true;", "    dont_use : true;"]
    else:
        leakage = {when: number(value, f"{cell} leakage when {when}") for when, value in record["leakage_nw"].items()}
        if sorted(leakage) != sorted(record["states"]):
            raise LibertyError(f"{cell} has leakage for {sorted(leakage)}, and its states are {record['states']}")
        lines.append(f"    cell_leakage_power : {text(sum(leakage.values()) / len(leakage))};")
        for when, value in leakage.items():
            lines += ["    leakage_power () {", f'      when : "{when}";', f"      value : {text(value)};",
                      "      related_pg_pin : VDD;", "    }"]
    power_pins = [port for port in ports if POWER.fullmatch(port) and port not in bias]
    ground_pins = [port for port in ports if GROUND.fullmatch(port) and port not in bias]
    if power_pins != ["VDD"] or ground_pins != ["VSS"]:
        raise LibertyError(f"{cell} must have the supplies VDD and VSS, and has {' '.join(power_pins + ground_pins)}")
    for port in ports:
        if port in power_pins + ground_pins:
            kind = "primary_power" if port in power_pins else "primary_ground"
            lines += [f"    pg_pin ({port}) {{", f"      pg_type : {kind};", f"      voltage_name : {port};", "    }"]
        elif port in bias:
            # Declare bias rails as analog pins, as the LEF does, since they carry no logic and no timing
            lines += [f"    pin ({port}) {{", "      direction : inout;", "      is_analog : true;", "    }"]
        elif port in record.get("inputs", {}):
            capacitance = number(record["capacitance_ff"].get(port), f"{cell} capacitance of {port}")
            lines += [f"    pin ({port}) {{", "      direction : input;", f"      capacitance : {text(capacitance)};",
                      "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]
        elif port in record.get("outputs", {}) and constants:
            lines += constant_lines(record, port)
        elif port in record.get("outputs", {}):
            lines += output_lines(record, port, slews, loads)
        else:
            raise LibertyError(f"{cell} port {port} is no supply, bias, input or output of its record")
    return lines + ["  }"]


def constant_lines(record, pin):
    """A tie output: its constant function and no arc"""
    function = record["outputs"][pin]
    if function not in ("0", "1"):
        raise LibertyError(f"{record['cell']} {pin} has the function {function!r}, and a tie output must be \"0\" or \"1\"")
    return [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{function}";',
            "      related_power_pin : VDD;", "      related_ground_pin : VSS;", "    }"]


def output_lines(record, pin, slews, loads):
    cell = record["cell"]
    rows, columns = len(slews), len(loads)
    lines = [f"    pin ({pin}) {{", "      direction : output;", f'      function : "{record["outputs"][pin]}";',
             f"      max_capacitance : {text(loads[-1])};", "      related_power_pin : VDD;", "      related_ground_pin : VSS;"]
    arcs = [arc for arc in record["arcs"] if arc.get("pin") == pin]
    related = sorted(arc.get("related_pin") for arc in arcs)
    if related != sorted(record["inputs"]):
        raise LibertyError(f"{cell} {pin} has arcs from {related}, and its inputs are {sorted(record['inputs'])}")
    for arc in arcs:
        if arc.get("timing_sense") not in ("positive_unate", "negative_unate"):
            raise LibertyError(f"{cell} {arc['related_pin']} to {pin} has the sense {arc.get('timing_sense')!r}")
        lines += ["      timing () {", f'        related_pin : "{arc["related_pin"]}";', f"        timing_sense : {arc['timing_sense']};",
                  "        timing_type : combinational;"]
        for key in TABLE_KEYS:
            values = table(arc.get(key), rows, columns, f"{cell} {arc['related_pin']} to {pin} {key}")
            if key.endswith("transition") and min(map(min, values)) <= 0:
                raise LibertyError(f"{cell} {arc['related_pin']} to {pin} {key} holds a slew of zero or less")
            lines += values_lines(key, "delay_template", values, "        ")
        lines.append("      }")
    energy = record["internal_energy_fj"].get(pin)
    if not isinstance(energy, dict) or sorted(energy) != ["fall", "rise"]:
        raise LibertyError(f"{cell} {pin} has no rise and fall energy")
    first = sorted(record["inputs"])[0]
    lines += ["      internal_power () {", f'        related_pin : "{first}";', "        related_pg_pin : VDD;"]
    for edge in ("rise", "fall"):
        lines += values_lines(f"{edge}_power", "energy_template", table(energy[edge], rows, columns, f"{cell} {pin} {edge} energy"), "        ")
    return lines + ["      }", "    }"]


def write_libraries(char, out, lef_dir=None, given_sizes=None, log=print):
    """lib/sg13g2_scl_CORNER.lib for every corner of the characterisation"""
    found = read_characterisation(char)
    given_sizes, sizes = dict(given_sizes or {}), {}
    for cell in next(iter(found.values())):
        name = cell["cell"]
        lef = Path(lef_dir or ".", f"{name}.lef")
        if lef_dir is not None and lef.is_file():
            sizes[name] = read_size(lef, name)
            if name in given_sizes and any(abs(a - b) > 1e-6 for a, b in zip(sizes[name], given_sizes[name])):
                raise LibertyError(f"--size {name} gives {given_sizes[name]}, and {lef} gives {sizes[name]}")
        elif name in given_sizes:
            sizes[name] = given_sizes[name]
        else:
            raise LibertyError(f"no size for {name}: no {lef} and no --size {name}=WxH")
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    written = []
    for corner_name, records in found.items():
        corner = records[0]["corner"]
        if any(record["corner"] != corner for record in records):
            raise LibertyError(f"the records of corner {corner_name} differ in their corner")
        path = out / f"{LIBRARY_STEM}_{corner_name}.lib"
        path.write_text("\n".join(library_lines(corner, records, f"{Path(char) / corner_name}", sizes)))
        log(f"{GENERATOR}: wrote {path} ({library_name(corner)}, {len(records)} cells)")
        written.append(path)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m scl.liberty", description="Write Liberty files from scl.characterize's records.")
    parser.add_argument("--char", required=True, help="characterisation folder with CORNER/CELL.json")
    parser.add_argument("--out", required=True, help="folder for sg13g2_scl_CORNER.lib")
    parser.add_argument("--lef-dir", default="lef", help="folder of CELL.lef, for cell areas (default: lef)")
    parser.add_argument("--size", action="append", default=[], help="CELL=WIDTHxHEIGHT in um, where no LEF gives it")
    options = parser.parse_args(argv)
    try:
        sizes = {}
        for given in options.size:
            sizes |= parse_size(given)
        write_libraries(options.char, options.out, options.lef_dir, sizes)
    except LibertyError as error:
        print(f"{GENERATOR}: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
