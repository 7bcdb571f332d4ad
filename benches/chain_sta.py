#!/usr/bin/env python3
# Chain delay against OpenSTA

import argparse
import glob
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WAVES_FILE = "chain_waves.txt"
SETUP_FILE = "chain_setup.txt"
SETUP_NAMES = ("edge_ns", "cload_ff", "rise_at_ns", "fall_at_ns")


class ChainError(Exception):
    pass


# Inputs of the post script

def parse_stages(text):
    """The chain's cells in order, from a list such as scl_buf_1,scl_sfbuf_1 or scl_buf_1*5"""
    stages = []
    for part in text.split(","):
        match = re.fullmatch(r"\s*([A-Za-z]\w*)\s*(?:\*\s*([1-9]\d*))?\s*", part)
        if not match:
            raise ChainError(f"--stages {text!r} is not a list of cell names, each with an optional *COUNT")
        stages += [match[1]] * int(match[2] or 1)
    return stages


def read_setup(text):
    """{name: value} of the deck's edges, load and times"""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match[1]] = float(match[2])
        except ValueError:
            raise ChainError(f"{match[1]} is not a number: {match[2]!r}") from None
    for name in SETUP_NAMES:
        if name not in values:
            raise ChainError(f"{name} is missing from the deck's setup")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ChainError(f"{name} = {values[name]} is not a positive number")
    if not values["rise_at_ns"] < values["fall_at_ns"]:
        raise ChainError("the deck's falling edge does not follow its rising edge")
    return values


def read_waves(text, nets):
    """{'time' and each net: samples} from a wrdata file with vector names"""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise ChainError("the waves file holds no waveform")
    wanted = ["time"] + [f"v({net})" for net in nets]
    if [name.lower() for name in lines[0].split()] != [name.lower() for name in wanted]:
        raise ChainError(f"the waves file has columns {lines[0].strip()}, and {' '.join(wanted)} were expected")
    columns = [[] for _ in wanted]
    for line in lines[1:]:
        words = line.split()
        if len(words) != len(wanted):
            raise ChainError(f"a row of the waves file has {len(words)} values, not {len(wanted)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ChainError(f"the waves file holds a value that is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ChainError("the waves file holds a value that is not a finite number")
        for column, value in zip(columns, row):
            column.append(value)
    if any(later <= earlier for earlier, later in zip(columns[0], columns[0][1:])):
        raise ChainError("the time axis of the waves file does not increase")
    return {"time": columns[0]} | {net: column for net, column in zip(nets, columns[1:])}


def chain_nets(count):
    """The pairs of nets from the chain's inputs to its outputs"""
    return [("A", "A_N")] + [(f"s{k}", f"s{k}_n") for k in range(1, count)] + [("Y", "Y_N")]


# Measurement of the simulated chain

def value_at(time, volts, when):
    """Linear reading of a waveform at a time inside the run"""
    if not time[0] <= when <= time[-1]:
        raise ChainError(f"{when:.6g} s lies outside the run")
    for k in range(1, len(time)):
        if time[k] >= when:
            share = (when - time[k - 1]) / (time[k] - time[k - 1])
            return volts[k - 1] + share * (volts[k] - volts[k - 1])
    return volts[-1]


def crossing(time, volts, level, rising, start):
    """Time of the first crossing of a level in one direction after start"""
    for k in range(1, len(time)):
        if time[k] <= start:
            continue
        before, after = volts[k - 1], volts[k]
        if (rising and before < level <= after) or (not rising and before > level >= after):
            share = (level - before) / (after - before)
            return time[k - 1] + share * (time[k] - time[k - 1])
    raise ChainError(f"the waveform never {'rises' if rising else 'falls'} through {level:.6g} after {start:.6g} s")


def pair_crossing(time, high_going, low_going, start):
    """Time at which a rising pin crosses its falling complement"""
    difference = [a - b for a, b in zip(high_going, low_going)]
    return crossing(time, difference, 0.0, True, start)


def pin_slew(time, volts, start_level, end_level, start, shares):
    """Time between two shares of a pin's swing from its settled start to its end"""
    if start_level == end_level:
        raise ChainError("a pin does not move between its settled levels")
    rising = end_level > start_level
    low, high = min(start_level, end_level), max(start_level, end_level)
    marks = [crossing(time, volts, low + share * (high - low), rising, start) for share in shares]
    return abs(marks[1] - marks[0])


def measure_chain(waves, setup, count, shares):
    """Crossing times and pin slews between the given shares along the chain, for the rising and the falling
    edge of A, in ns"""
    time = waves["time"]
    nets = chain_nets(count)
    rise_at, fall_at = setup["rise_at_ns"] * 1e-9, setup["fall_at_ns"] * 1e-9
    end = time[-1]
    found = {}
    for edge, start, settled in (("rise", rise_at, fall_at), ("fall", fall_at, end)):
        # Read each pin just before its edge and just before the next one
        before = start - 0.01 * (fall_at - rise_at)
        after = settled - 0.01 * (fall_at - rise_at)
        crossings, slews = [], []
        for true, complement in nets:
            up, down = (true, complement) if edge == "rise" else (complement, true)
            crossings.append(1e9 * pair_crossing(time, waves[up], waves[down], before))
            slews.append({pin: 1e9 * pin_slew(time, waves[pin], value_at(time, waves[pin], before),
                                              value_at(time, waves[pin], after), before, shares)
                           for pin in (true, complement)})
        if any(later <= earlier for earlier, later in zip(crossings, crossings[1:])):
            raise ChainError(f"the crossings of the {edge} edge do not follow one another along the chain")
        found[edge] = {"crossings": crossings, "slews": slews}
    return found


# Liberty and OpenSTA

def slew_shares(liberty_texts):
    """(lower, upper) slew thresholds as shares, the same for both edges in every Liberty file"""
    found = set()
    for text in liberty_texts:
        values = []
        for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
            match = re.search(rf"\b{key}\s*:\s*([0-9.]+)\s*;", text)
            if not match:
                raise ChainError(f"a Liberty file has no {key}")
            values.append(float(match[1]) / 100)
        if values[0] != values[1] or values[2] != values[3]:
            raise ChainError("a Liberty file's rise and fall slew thresholds differ")
        if not 0 <= values[0] < values[2] <= 1:
            raise ChainError(f"the slew thresholds {values[0]:g} and {values[2]:g} are not two rising shares")
        found.add((values[0], values[2]))
    if len(found) != 1:
        raise ChainError(f"the Liberty files give {len(found)} pairs of slew thresholds, not one")
    return found.pop()


def verilog_netlist(stages):
    lines = ["module scl_chain (A, A_N, Y, Y_N);", "  input A, A_N;", "  output Y, Y_N;"]
    nets = chain_nets(len(stages))
    inner = [name for pair in nets[1:-1] for name in pair]
    if inner:
        lines.append(f"  wire {', '.join(inner)};")
    for k, cell in enumerate(stages):
        (a, a_n), (y, y_n) = nets[k], nets[k + 1]
        lines.append(f"  {cell} x{k + 1} (.A({a}), .A_N({a_n}), .Y({y}), .Y_N({y_n}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(liberties, verilog, slews, loads):
    """An sta script that reports the longest and shortest paths to Y, rising and falling, with the given
    (rise, fall) slews on the input ports and loads on the output ports"""
    lines = [f"read_liberty {{{liberty}}}" for liberty in liberties]
    lines += [f"read_verilog {{{verilog}}}", "link_design scl_chain"]
    for port, (rise, fall) in slews.items():
        lines.append(f"set_input_transition -rise {rise:.6g} [get_ports {port}]")
        lines.append(f"set_input_transition -fall {fall:.6g} [get_ports {port}]")
    lines += [f"set_load {load:.6g} [get_ports {port}]" for port, load in loads.items()]
    for bound in ("max", "min"):
        for edge in ("rise", "fall"):
            lines += [f'puts "chain_sta: {bound} {edge}"',
                      f"report_checks -unconstrained -path_delay {bound} -{edge}_to [get_ports Y] -format full "
                      f"-fields {{slew}} -digits 3"]
    return "\n".join(lines + ['puts "chain_sta: end"', "exit", ""])


def pin_capacitances(liberty_texts, cells):
    """{(cell, pin): capacitance in fF} of the inputs A and A_N of the given cells"""
    found = {}
    for text in liberty_texts:
        for cell in re.finditer(r"\bcell\s*\(\s*\"?(\w+)\"?\s*\)\s*\{(.*?)\n  \}", text, re.S):
            for pin in re.finditer(r"\bpin\s*\(\s*\"?(A|A_N)\"?\s*\)\s*\{([^{}]*)\}", cell[2]):
                value = re.search(r"\bcapacitance\s*:\s*([0-9.eE+-]+)\s*;", pin[2])
                if value:
                    found[cell[1], pin[1]] = float(value[1])
    for cell in cells:
        for pin in ("A", "A_N"):
            if not (found.get((cell, pin), 0) > 0):
                raise ChainError(f"the Liberty gives {cell} {pin} no positive capacitance")
    return found


def stage_setups(stages, measured, capacitances, cload):
    """For each stage: the input ports' (rise, fall) slews that the chain gave it, and its outputs' loads"""
    nets = chain_nets(len(stages))
    setups = []
    for k, cell in enumerate(stages):
        true, complement = nets[k]
        rise, fall = measured["rise"]["slews"][k], measured["fall"]["slews"][k]
        slews = {"A": (rise[true], fall[true]), "A_N": (fall[complement], rise[complement])}
        if k + 1 < len(stages):
            following = stages[k + 1]
            loads = {"Y": capacitances[following, "A"], "Y_N": capacitances[following, "A_N"]}
        else:
            loads = {"Y": cload, "Y_N": cload}
        setups.append((slews, loads))
    return setups


def stage_error_pct(measured, stage_paths):
    """Greatest relative difference between a stage's simulated delay and its arc at either input's own slew"""
    worst = 0.0
    for k, paths in enumerate(stage_paths):
        for edge in ("rise", "fall"):
            simulated = measured[edge]["crossings"][k + 1] - measured[edge]["crossings"][k]
            for bound in ("max", "min"):
                worst = max(worst, abs(paths[bound, edge][-1][2] - simulated) / simulated)
    return 100.0 * worst


def read_path(section, name):
    """[(pin, edge, arrival, slew)] of one reported path that ends at Y"""
    if not re.search(r"^Endpoint:\s+Y\b", section, re.M):
        raise ChainError(f"the {name} report has no path to Y")
    points = []
    for match in re.finditer(r"^\s*(-?[0-9.]+)\s+(-?[0-9.]+)\s+(-?[0-9.]+)\s+([v^])\s+(\S+)\s+\((\w+)\)\s*$", section, re.M):
        slew, _, arrival, mark, pin, _ = match.groups()
        points.append((pin, "rise" if mark == "^" else "fall", float(arrival), float(slew)))
    times = re.findall(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", section, re.M)
    if len(times) != 1:
        raise ChainError(f"the {name} report holds {len(times)} data arrival times, not one")
    if not points or points[-1][0] != "Y":
        raise ChainError(f"the {name} report does not end at Y")
    if not math.isclose(points[-1][2], float(times[0]), abs_tol=1e-3):
        raise ChainError(f"the {name} report's last point and arrival time differ")
    return points


def read_report(text):
    """{(bound, edge): path} of the four reported paths"""
    if re.search(r"\b(warning|error)\b", text, re.I):
        raise ChainError("sta printed a warning or an error")
    marks = [("max", "rise"), ("max", "fall"), ("min", "rise"), ("min", "fall")]
    pattern = "".join(rf"chain_sta: {bound} {edge}\n(.*)" for bound, edge in marks) + "chain_sta: end"
    match = re.search(pattern, text, re.S)
    if not match:
        raise ChainError("the sta report is incomplete")
    paths = {}
    for (bound, edge), section in zip(marks, match.groups()):
        path = read_path(section, f"{bound} {edge}")
        if path[-1][1] != edge:
            raise ChainError(f"the {bound} {edge} report ends at Y {'rising' if path[-1][1] == 'rise' else 'falling'}")
        if path[-1][2] <= 0:
            raise ChainError(f"the {bound} {edge} arrival {path[-1][2]} is not a positive delay")
        paths[bound, edge] = path
    return paths


def run_sta(script_path, timeout):
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script_path)],
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ChainError("sta is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise ChainError(f"sta did not finish within {timeout} s") from None
    if result.returncode != 0:
        raise ChainError(f"sta exited with status {result.returncode}")
    return result.stdout + result.stderr


# Comparison

def error_pct(chain, sta):
    """Greater relative difference of the two edges, as a share of the simulated delay"""
    return 100.0 * max(abs(chain[edge] - sta[edge]) / chain[edge] for edge in ("rise", "fall"))


def bracket_pct(chain, shortest, longest):
    """Least margin by which the shortest and longest paths enclose the simulation, negative outside"""
    return 100.0 * min(min(chain[edge] - shortest[edge], longest[edge] - chain[edge]) / chain[edge]
                       for edge in ("rise", "fall"))


def slew_error_pct(measured, paths):
    """Greatest relative difference between each stage output's simulated slew and the slew on OpenSTA's paths"""
    worst = 0.0
    for (bound, edge), path in paths.items():
        for pin, _, _, slew in path:
            found = re.fullmatch(r"x(\d+)/(Y|Y_N)", pin)
            if not found:
                continue
            stage, port = int(found[1]), found[2]
            nets = chain_nets(len(measured[edge]["slews"]) - 1)[stage]
            simulated = measured[edge]["slews"][stage][nets[0] if port == "Y" else nets[1]]
            worst = max(worst, abs(slew - simulated) / simulated)
    return 100.0 * worst


# Corner and configuration

def corner_entry(config_path, corner):
    """The configuration's [[corner]] of that name, its included files added up"""
    path = ROOT / config_path
    if not path.is_file():
        raise ChainError(f"no configuration at {path}")
    entries = []
    pending = [path]
    while pending:
        data = tomllib.loads(pending.pop().read_text())
        entries += data.get("corner", [])
        included = data.get("include", [])
        pending += [ROOT / name for name in ([included] if isinstance(included, str) else included)]
    found = [entry for entry in entries if entry.get("name") == corner]
    if len(found) != 1:
        raise ChainError(f"the configuration has {len(found)} corners named {corner!r}, not one")
    return found[0]


def corner_liberties(entry):
    """The Liberty files of a corner, its patterns expanded"""
    files = []
    for pattern in entry.get("lib", []):
        matched = sorted(glob.glob(str(ROOT / pattern)))
        if not matched:
            raise ChainError(f"the corner's lib {pattern} matches no file")
        files += [Path(path) for path in matched]
    if not files:
        raise ChainError(f"corner {entry.get('name')} lists no Liberty")
    return files


def main(argv=None):
    parser = argparse.ArgumentParser(description="Set a simulated chain beside OpenSTA's path delay on the corner's Liberty.")
    parser.add_argument("--stages", required=True, help="the chain's cells, as scl_buf_1,scl_sfbuf_1 or scl_buf_1*5")
    parser.add_argument("--config", default="signoff/sg13g2_scl.toml", help="signoff configuration, for the corner's Liberty")
    parser.add_argument("--timeout", type=int, default=300)
    args = parser.parse_args(argv)
    stages = parse_stages(args.stages)

    # Find the corner's Liberty and check the bias it was made at
    corner = os.environ.get("SIGNOFF_CORNER", "")
    entry = corner_entry(args.config, corner)
    liberties = corner_liberties(entry)
    iref = float(os.environ.get("SIGNOFF_IREF", "nan"))
    if not math.isclose(iref, float(entry.get("params", {}).get("iref", "nan")), rel_tol=1e-6):
        raise ChainError(f"IREF = {iref} A, but the corner's Liberty was made at {entry.get('params', {}).get('iref')} A")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ""))
    for name in (SETUP_FILE, WAVES_FILE):
        if not (run_dir / name).is_file():
            raise ChainError(f"{run_dir / name} does not exist")

    # Measure the simulated chain
    print(f"chain_sta: corner {corner}, {len(stages)} stages, Liberty {' '.join(path.name for path in liberties)}",
          file=sys.stderr)
    setup = read_setup((run_dir / SETUP_FILE).read_text())
    shares = slew_shares([path.read_text() for path in liberties])
    nets = [net for pair in chain_nets(len(stages)) for net in pair]
    measured = measure_chain(read_waves((run_dir / WAVES_FILE).read_text(), nets), setup, len(stages), shares)
    chain = {edge: measured[edge]["crossings"][-1] - measured[edge]["crossings"][0] for edge in ("rise", "fall")}

    # Take the share of the straight input ramp between the slew thresholds
    slew = setup["edge_ns"] * (shares[1] - shares[0])
    print(f"chain_sta: input slew {slew:.4g} ns, load {setup['cload_ff']:g} fF", file=sys.stderr)

    # Run sta on the same chain
    verilog = run_dir / "chain_sta.v"
    verilog.write_text(verilog_netlist(stages))
    script = run_dir / "chain_sta.tcl"
    script.write_text(sta_script(liberties, verilog, {"A": (slew, slew), "A_N": (slew, slew)},
                                 {"Y": setup["cload_ff"], "Y_N": setup["cload_ff"]}))
    print("chain_sta: running sta", file=sys.stderr)
    report = run_sta(script, args.timeout)
    (run_dir / "chain_sta.rpt").write_text(report)
    paths = read_report(report)
    longest = {edge: paths["max", edge][-1][2] for edge in ("rise", "fall")}
    shortest = {edge: paths["min", edge][-1][2] for edge in ("rise", "fall")}

    # Time each stage alone with the slews that the chain gave its inputs
    capacitances = pin_capacitances([path.read_text() for path in liberties], set(stages))
    stage_paths = []
    for k, (slews, loads) in enumerate(stage_setups(stages, measured, capacitances, setup["cload_ff"]), 1):
        verilog = run_dir / f"chain_sta_stage{k}.v"
        verilog.write_text(verilog_netlist([stages[k - 1]]))
        script = run_dir / f"chain_sta_stage{k}.tcl"
        script.write_text(sta_script(liberties, verilog, slews, loads))
        print(f"chain_sta: running sta on stage {k}", file=sys.stderr)
        report = run_sta(script, args.timeout)
        (run_dir / f"chain_sta_stage{k}.rpt").write_text(report)
        stage_paths.append(read_report(report))

    # Print the figures
    for edge in ("rise", "fall"):
        print(f"chain_{edge}_ns = {chain[edge]:.4f}")
        print(f"sta_{edge}_ns = {longest[edge]:.4f}")
        print(f"sta_min_{edge}_ns = {shortest[edge]:.4f}")
    print(f"sta_error_pct = {error_pct(chain, longest):.3f}")
    print(f"sta_min_error_pct = {error_pct(chain, shortest):.3f}")
    print(f"sta_bracket_pct = {bracket_pct(chain, shortest, longest):.3f}")
    print(f"slew_error_pct = {slew_error_pct(measured, paths):.3f}")
    print(f"stage_error_pct = {stage_error_pct(measured, stage_paths):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ChainError as problem:
        print(f"Error: {problem}")
        sys.exit(1)
