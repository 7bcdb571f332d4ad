#!/usr/bin/env python3
# Chain delay against OpenSTA

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LIBERTY = {"tt": "lib/sg13g2_scl_tt.lib", "ss": "lib/sg13g2_scl_ss.lib"}
LIBERTY_IREF = 1e-8
STAGES = ["scl_buf_1", "scl_sfbuf_1", "scl_buf_1", "scl_sfbuf_1"]
DELAYS_FILE = "chain_delays.txt"
DELAY_NAMES = ("chain_rise_ns", "chain_fall_ns", "edge_ns", "cload_ff")
SLEW_SHARE = (20.0, 80.0)


class ChainError(Exception):
    pass


def liberty_for(corner):
    if corner not in LIBERTY:
        raise ChainError(f"corner {corner!r} has no Liberty here, only {', '.join(sorted(LIBERTY))}")
    return ROOT / LIBERTY[corner]


def read_delays(text):
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ChainError(f"{match.group(1)} is not a number: {match.group(2)!r}")
    for name in DELAY_NAMES:
        if name not in values:
            raise ChainError(f"{name} is missing from the deck's figures")
        if not math.isfinite(values[name]) or values[name] <= 0:
            raise ChainError(f"{name} = {values[name]} is not a positive number")
    return values


def slew_thresholds(liberty_text):
    found = {}
    for key in ("slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall"):
        match = re.search(rf"\b{key}\s*:\s*([0-9.]+)\s*;", liberty_text)
        if not match:
            raise ChainError(f"the Liberty has no {key}")
        found[key] = float(match.group(1))
    lower = {found["slew_lower_threshold_pct_rise"], found["slew_lower_threshold_pct_fall"]}
    upper = {found["slew_upper_threshold_pct_rise"], found["slew_upper_threshold_pct_fall"]}
    if len(lower) != 1 or len(upper) != 1:
        raise ChainError("the Liberty's rise and fall slew thresholds differ")
    return lower.pop(), upper.pop()


def input_slew(edge_ns, lower_pct, upper_pct):
    # Take the share of a straight ramp between the thresholds
    return edge_ns * (upper_pct - lower_pct) / 100.0


def verilog_netlist():
    lines = ["module scl_chain (A, A_N, Y, Y_N);", "  input A, A_N;", "  output Y, Y_N;"]
    nets = [("A", "A_N")] + [(f"s{k}", f"s{k}_n") for k in range(1, len(STAGES))] + [("Y", "Y_N")]
    inner = [name for pair in nets[1:-1] for name in pair]
    lines.append(f"  wire {', '.join(inner)};")
    for k, cell in enumerate(STAGES):
        (a, a_n), (y, y_n) = nets[k], nets[k + 1]
        lines.append(f"  {cell} x{k + 1} (.A({a}), .A_N({a_n}), .Y({y}), .Y_N({y_n}));")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def sta_script(liberty, verilog, slew_ns, cload_ff):
    return "\n".join([
        f"read_liberty {{{liberty}}}",
        f"read_verilog {{{verilog}}}",
        "link_design scl_chain",
        f"set_input_transition {slew_ns:.6g} [get_ports {{A A_N}}]",
        f"set_load {cload_ff:.6g} [get_ports {{Y Y_N}}]",
        "puts \"chain_sta: rise\"",
        "report_checks -unconstrained -path_delay max -rise_to [get_ports Y] -format full -digits 4",
        "puts \"chain_sta: fall\"",
        "report_checks -unconstrained -path_delay max -fall_to [get_ports Y] -format full -digits 4",
        "puts \"chain_sta: end\"",
        "exit",
        "",
    ])


def arrival(section, edge):
    # Accept only a path that ends at Y with the asked edge
    if not re.search(r"^Endpoint:\s+Y\b", section, re.M):
        raise ChainError(f"the {edge} report has no path to Y")
    times = re.findall(r"^\s*(-?[0-9.]+)\s+data arrival time\s*$", section, re.M)
    if len(times) != 1:
        raise ChainError(f"the {edge} report holds {len(times)} data arrival times, not one")
    mark = "^" if edge == "rise" else "v"
    ends = re.findall(r"^\s*-?[0-9.]+\s+-?[0-9.]+\s+([v^])\s+Y \(out\)\s*$", section, re.M)
    if ends != [mark]:
        raise ChainError(f"the {edge} report does not end at Y {mark}")
    value = float(times[0])
    if not math.isfinite(value) or value <= 0:
        raise ChainError(f"the {edge} arrival {value} is not a positive delay")
    return value


def read_report(text):
    if re.search(r"\b(warning|error)\b", text, re.I):
        raise ChainError("sta printed a warning or an error")
    match = re.search(r"chain_sta: rise\n(.*)chain_sta: fall\n(.*)chain_sta: end", text, re.S)
    if not match:
        raise ChainError("the sta report is incomplete")
    return arrival(match.group(1), "rise"), arrival(match.group(2), "fall")


def error_pct(chain_rise, chain_fall, sta_rise, sta_fall):
    # Take the larger relative difference of the two edges
    rise = abs(chain_rise - sta_rise) / chain_rise
    fall = abs(chain_fall - sta_fall) / chain_fall
    return 100.0 * max(rise, fall)


def run_sta(script_path, timeout):
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script_path)],
                                capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise ChainError("sta is not on PATH")
    except subprocess.TimeoutExpired:
        raise ChainError(f"sta did not finish within {timeout} s")
    text = result.stdout + result.stderr
    if result.returncode != 0:
        raise ChainError(f"sta exited with status {result.returncode}")
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--liberty", help="Liberty file in place of the corner's")
    parser.add_argument("--timeout", type=int, default=300)
    args = parser.parse_args(argv)

    # Check the corner and the bias
    corner = os.environ.get("SIGNOFF_CORNER", "")
    liberty = Path(args.liberty) if args.liberty else liberty_for(corner)
    iref = float(os.environ.get("SIGNOFF_IREF", "nan"))
    if not math.isclose(iref, LIBERTY_IREF, rel_tol=1e-6):
        raise ChainError(f"IREF = {iref} A, but the Liberty holds {LIBERTY_IREF} A")
    if not liberty.is_file():
        raise ChainError(f"{liberty} does not exist")
    run_dir = Path(os.environ.get("SIGNOFF_DIR", ""))
    delays_path = run_dir / DELAYS_FILE
    if not delays_path.is_file():
        raise ChainError(f"{delays_path} does not exist")

    # Read the chain's figures
    print(f"chain_sta: corner {corner}, Liberty {liberty}", file=sys.stderr)
    figures = read_delays(delays_path.read_text())
    lower, upper = slew_thresholds(liberty.read_text())
    slew = input_slew(figures["edge_ns"], lower, upper)
    print(f"chain_sta: input slew {slew:.4g} ns ({lower:g}% to {upper:g}% of a {figures['edge_ns']:g} ns ramp)",
          file=sys.stderr)

    # Write the netlist and the script
    verilog = run_dir / "chain_sta.v"
    verilog.write_text(verilog_netlist())
    script = run_dir / "chain_sta.tcl"
    script.write_text(sta_script(liberty, verilog, slew, figures["cload_ff"]))

    # Run sta and read both paths
    print("chain_sta: running sta", file=sys.stderr)
    report = run_sta(script, args.timeout)
    (run_dir / "chain_sta.rpt").write_text(report)
    sta_rise, sta_fall = read_report(report)
    error = error_pct(figures["chain_rise_ns"], figures["chain_fall_ns"], sta_rise, sta_fall)

    print(f"sta_rise_ns = {sta_rise:.4f}")
    print(f"sta_fall_ns = {sta_fall:.4f}")
    print(f"sta_error_pct = {error:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ChainError as problem:
        print(f"Error: {problem}")
        sys.exit(1)
