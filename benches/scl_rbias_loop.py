#!/usr/bin/env python3
# Replica bias loop bench
import argparse
import cmath
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

# Import the shared parts from beside this script, which signoff runs by its path
sys.path.insert(0, str(Path(__file__).resolve().parent))
import command_bench  # noqa: E402

CELL = "scl_rbias"
UNIT = "scl_buf_1"
PORTS = ("IREF", "IAMP", "VREF", "VBN", "VBP", "VDD", "VSS")
BREAK = "LOOP_DRIVE"
POINTS_PER_DECADE = 40
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|failed!|undefined parameter|timestep too small|"
                        r"simulation\(s\) aborted|no such vector|singular matrix|no convergence", re.I)

# Each loop is broken at one rail: the diffusion terminals chosen by the rule move to the drive node.
# VBN moves every PMOS, which is the output of the first amplifier, and VBP every device.
LOOPS = {
    "vbn": ("VBN", lambda model: "pmos" in model),
    "vbp": ("VBP", lambda model: True),
}


class LoopError(Exception):
    pass


def joined_lines(text):
    return command_bench.joined_lines(text)


def subckt_span(lines, cell):
    return command_bench.subckt_span(lines, cell, LoopError)


def environment(name):
    return command_bench.environment(name, LoopError)


# The netlist



def mos_words(line):
    """The words of a four-terminal MOS call (X or M), or None for any other line"""
    words = line.split()
    if len(words) < 6 or words[0][0].lower() not in "xm" or "=" in "".join(words[1:6]):
        return None
    return words if "mos" in words[5].lower() else None


def broken_netlist(text, rail, moves):
    """The netlist with the chosen diffusion terminals on rail moved to a new port, and how many moved"""
    lines = joined_lines(text)
    start, end = subckt_span(lines, CELL)
    header = lines[start].split()
    ports = [word for word in header[2:] if "=" not in word]
    if [port.upper() for port in ports] != list(PORTS):
        raise LoopError(f".subckt {CELL} has the ports {' '.join(ports)}, not {' '.join(PORTS)}")

    # Refuse a netlist that already uses the drive node
    body = lines[start + 1:end]
    if any(BREAK.lower() in re.split(r"[\s=]+", line.lower()) for line in body):
        raise LoopError(f"the netlist already has a net {BREAK}")

    # Move drain and source terminals on the rail, never the gate or the bulk
    moved, out = 0, []
    for line in body:
        words = mos_words(line)
        if words and moves(words[5].lower()):
            for k in (1, 3):
                if words[k].upper() == rail:
                    words[k] = BREAK
                    moved += 1
            line = " ".join(words)
        out.append(line)
    if not moved:
        raise LoopError(f"no diffusion terminal of the chosen devices lies on {rail}")
    head = " ".join(header[:2] + ports + [BREAK] + [word for word in header[2:] if "=" in word])
    return "\n".join(lines[:start] + [head] + out + lines[end:]) + "\n", moved


def unit_netlist(text):
    """The unit load's subcircuit, its kit devices called as subcircuits"""
    lines = joined_lines(text)
    start, end = subckt_span_unit(lines)
    out = []
    for line in lines[start:end + 1]:
        if re.match(r"(?i)m\S*\s", line) and mos_words(line):
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def subckt_span_unit(lines):
    try:
        return subckt_span(lines, UNIT)
    except LoopError as error:
        raise LoopError(f"unit load: {error}") from None


# The deck

def deck(loop, header, netlist, unit, load, iamp_ratio=1.0):
    lines = [f"{CELL} {loop} loop, Middlebrook double injection with {load} unit loads",
             f".include {header}", f".include {netlist}", f".include {unit}", "",
             "Vdd VDD 0 {vdd}", "Vss VSS 0 0", "Vref VREF 0 {vdd - vsw}", "Iref VDD IREF {iref}",
             f"Iamp VDD IAMP {{{iamp_ratio:.6g}*iref}}",
             f"Xbias IREF IAMP VREF VBN VBP VDD VSS {BREAK} {CELL}", "",
             "* Inject a voltage in series and a current into the rail",
             f"Vprobe {BREAK} {LOOPS[loop][0]} dc 0 ac 1", f"Iprobe 0 {LOOPS[loop][0]} dc 0 ac 0", "",
             "* Hold every unit load in one static state",
             "VA A VSS {vdd}", "VA_N A_N VSS {vdd - vsw}"]
    lines += [f"Xload{k} A A_N Y{k} Y_N{k} VDD VSS VBN VBP {UNIT}" for k in range(load)]
    lines += ["", "* Start from the live operating point",
              ".nodeset v(VBN)=0.2 v(VBP)={vdd - 0.3} v(IREF)={vdd - vsw} v(xbias.R)={vdd - vsw}",
              "", ".control", "set num_threads=1", "op",
              "print v(IREF) v(xbias.R) v(VREF) v(VBN) v(VBP)",
              f"ac dec {POINTS_PER_DECADE} 1m 1g",
              f"wrdata voltage.txt v({BREAK}) v({LOOPS[loop][0]}) i(vprobe)",
              "alter vprobe acmag=0", "alter iprobe acmag=1",
              f"ac dec {POINTS_PER_DECADE} 1m 1g",
              f"wrdata current.txt v({BREAK}) v({LOOPS[loop][0]}) i(vprobe)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Figures

def read_columns(path, count):
    """Rows of wrdata: frequency, then count complex values"""
    rows = []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if len(words) != 3 * count:
            raise LoopError(f"{path} has a row of {len(words)} numbers, not {3 * count}")
        try:
            numbers = [float(word) for word in words]
        except ValueError:
            raise LoopError(f"{path} holds a row that is no numbers: {line.strip()}") from None
        rows.append((numbers[0], [complex(numbers[3 * k + 1], numbers[3 * k + 2]) for k in range(count)]))
    if len(rows) < 2:
        raise LoopError(f"{path} holds {len(rows)} frequencies")
    return rows


def loop_gain(voltage, current):
    """T(f) from the two injections: T = (Tv*Ti - 1)/(Tv + Ti + 2)"""
    if [row[0] for row in voltage] != [row[0] for row in current]:
        raise LoopError("the two injections ran at different frequencies")
    gains = []
    for (frequency, (drive_v, rail_v, probe_v)), (_, (drive_i, rail_i, probe_i)) in zip(voltage, current):
        # Take the voltage ratio across the probe, and the current ratio at the rail
        if rail_v == 0 or probe_i + 1 == 0:
            raise LoopError(f"the injection reads zero at {frequency:.4g} Hz")
        t_voltage = -drive_v / rail_v
        t_current = -probe_i / (probe_i + 1)
        denominator = t_voltage + t_current + 2
        if denominator == 0:
            raise LoopError(f"the loop gain is undefined at {frequency:.4g} Hz")
        gains.append((frequency, (t_voltage * t_current - 1) / denominator))
    return gains


def margin(gains):
    """(phase margin in degrees, crossover frequency in Hz) at the first fall of |T| through 1"""
    frequency, first = gains[0]
    if abs(first) <= 1:
        raise LoopError(f"|T| is {abs(first):.3g} at {frequency:.3g} Hz, so no crossover lies in the sweep")
    if first.real <= 0:
        raise LoopError(f"T is {first:.3g} at {frequency:.3g} Hz: the loop feeds back positively")

    # Unwrap the phase from the lowest frequency on
    phase, previous = [], cmath.phase(first)
    for _, gain in gains:
        angle = cmath.phase(gain)
        while angle - previous > math.pi:
            angle -= 2 * math.pi
        while angle - previous < -math.pi:
            angle += 2 * math.pi
        phase.append(angle)
        previous = angle

    # Interpolate on log |T| against log f
    for k in range(1, len(gains)):
        high, low = abs(gains[k - 1][1]), abs(gains[k][1])
        if high > 1 >= low:
            share = math.log(high) / (math.log(high) - math.log(low)) if high != low else 0.0
            crossover = math.exp(math.log(gains[k - 1][0]) + share * (math.log(gains[k][0]) - math.log(gains[k - 1][0])))
            angle = phase[k - 1] + share * (phase[k] - phase[k - 1])
            return 180 + math.degrees(angle), crossover
    raise LoopError(f"|T| stays above 1 up to {gains[-1][0]:.3g} Hz, so no crossover lies in the sweep")


def check_log(log):
    for line in log.splitlines():
        if ERROR_LINE.search(line):
            raise LoopError(f"ngspice: {line.strip()}")


def live(log, corner_vsw):
    """Refuse an operating point whose replicas are not held at VREF"""
    values = {}
    for line in log.splitlines():
        match = re.match(r"^\s*v\(([\w.]+)\)\s*=\s*(\S+)", line)
        if match:
            values[match.group(1).lower()] = float(match.group(2))
    for name in ("iref", "xbias.r", "vref"):
        if name not in values:
            raise LoopError(f"the operating point gave no v({name})")
    for name in ("iref", "xbias.r"):
        if abs(values[name] - values["vref"]) > corner_vsw / 2:
            raise LoopError(f"v({name}) is {values[name] - values['vref']:+.3f} V from VREF: the bias is not alive")


# Run


def iamp_share(text):
    try:
        value = float(text)
    except ValueError:
        raise LoopError(f"the ratio IAMP / IREF {text!r} is no number") from None
    if not 0.5 <= value <= 2:
        raise LoopError(f"the ratio IAMP / IREF {text!r} lies outside its specified range, 0.5 to 2")
    return value


def load_count(text):
    try:
        value = float(text)
    except ValueError:
        raise LoopError(f"the load {text!r} is no number") from None
    if value != int(value) or value < 1:
        raise LoopError(f"the load {text!r} is not a whole count of at least 1")
    return int(value)


def run(args):
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER"))
    netlist = Path(environment("SIGNOFF_NETLIST"))
    vsw = float(environment("SIGNOFF_VSW"))
    load = load_count(os.environ.get("SIGNOFF_LOAD") or args.load)
    iamp_ratio = iamp_share(os.environ.get("SIGNOFF_IAMP_RATIO") or args.iamp_ratio)
    for path, what in ((header, "header"), (netlist, "netlist"), (Path(args.unit), "unit load netlist")):
        if not path.is_file():
            raise LoopError(f"no {what} at {path}")
    if not folder.is_dir():
        raise LoopError(f"SIGNOFF_DIR {folder} is no folder")
    (folder / "unit.spice").write_text(unit_netlist(Path(args.unit).read_text()))
    if not os.environ.get("SPICE_USERINIT_DIR"):
        kit = Path(environment("PDK_ROOT")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
        if not kit.is_file():
            raise LoopError(f"no ngspice start-up file at {kit}")
        shutil.copy(kit, folder / ".spiceinit")

    figures = {}
    for loop, (rail, moves) in LOOPS.items():
        # Break the loop and write its deck
        text, moved = broken_netlist(netlist.read_text(), rail, moves)
        print(f"scl_rbias_loop: {loop} loop, {moved} terminals moved off {rail}, {load} unit loads, "
              f"IAMP = {iamp_ratio:g} IREF", file=sys.stderr)
        (folder / f"{loop}.spice").write_text(text)
        (folder / f"{loop}.sp").write_text(deck(loop, header.resolve(), (folder / f"{loop}.spice").resolve(),
                                                (folder / "unit.spice").resolve(), load, iamp_ratio))

        # Simulate on one thread
        for name in ("voltage.txt", "current.txt"):
            (folder / name).unlink(missing_ok=True)
        done = subprocess.run(["ngspice", "-b", f"{loop}.sp"], cwd=folder, capture_output=True, text=True,
                              env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
        log = done.stdout + done.stderr
        (folder / f"{loop}.log").write_text(log)
        if done.returncode:
            raise LoopError(f"ngspice exited with {done.returncode}, see {folder / f'{loop}.log'}")
        check_log(log)
        live(log, vsw)

        # Combine both injections
        for name in ("voltage.txt", "current.txt"):
            if not (folder / name).is_file():
                raise LoopError(f"the {loop} run wrote no {name}")
        gains = loop_gain(read_columns(folder / "voltage.txt", 3), read_columns(folder / "current.txt", 3))
        (folder / f"{loop}_gain.txt").write_text("".join(f"{f:.6g} {abs(t):.6g} {math.degrees(cmath.phase(t)):.3f}\n"
                                                         for f, t in gains))
        phase_margin, crossover = margin(gains)
        figures[f"pm_{loop}_deg"] = phase_margin
        figures[f"fc_{loop}_khz"] = crossover / 1e3
        figures[f"dc_gain_{loop}_db"] = 20 * math.log10(abs(gains[0][1]))

    figures["load_units"] = load
    figures["iamp_ratio"] = iamp_ratio
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="phase margins of scl_rbias's two loops, as a signoff command")
    parser.add_argument("--load", default="1", help="unit loads on the rails, unless SIGNOFF_LOAD is set")
    parser.add_argument("--iamp-ratio", default="1", help="IAMP as a multiple of IREF, unless SIGNOFF_IAMP_RATIO is set")
    parser.add_argument("--unit", default="build/netlist/scl_buf_1.spice", help="netlist of the unit load")
    args = parser.parse_args(argv)
    try:
        run(args)
    except LoopError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
