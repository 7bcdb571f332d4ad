#!/usr/bin/env python3
# Driver waveform from a chain stage

import argparse
import importlib.util
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
SHARES = (0.01, 0.05, 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 0.95, 0.98, 0.99, 0.995)
ENDS = (0.002, 0.998)
DIGITS = 3

# Load the chain post script for its readers and measurements
spec = importlib.util.spec_from_file_location("chain_sta", HERE / "chain_sta.py")
chain_sta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_sta)
ChainError = chain_sta.ChainError


def moved(time, volts, before, after):
    """Share of its settled swing that a pin has moved, from its level at before to its level at after"""
    start, end = chain_sta.value_at(time, volts, before), chain_sta.value_at(time, volts, after)
    if start == end:
        raise ChainError("a pin does not move between its settled levels")
    return [(value - start) / (end - start) for value in volts]


def pair_shape(time, true, complement, before, after):
    """Times at which the mean share moved by a pair of pins reaches ENDS[0], each of SHARES and ENDS[1]"""
    mean = [(a + b) / 2 for a, b in zip(moved(time, true, before, after), moved(time, complement, before, after))]
    return [chain_sta.crossing(time, mean, share, True, before) for share in (ENDS[0], *SHARES, ENDS[1])]


def waveform(waves, setup, count, stage):
    """[[time, share], ...] of the mean edge of one stage's outputs over both edges, in units of its 20% to 80% time"""
    if not 1 <= stage <= count:
        raise ChainError(f"stage {stage} is not one of the chain's {count} stages")
    time = waves["time"]
    true, complement = chain_sta.chain_nets(count)[stage]
    rise_at, fall_at = setup["rise_at_ns"] * 1e-9, setup["fall_at_ns"] * 1e-9
    margin = 0.01 * (fall_at - rise_at)
    edges = [pair_shape(time, waves[true], waves[complement], start - margin, settled - margin)
             for start, settled in ((rise_at, fall_at), (fall_at, time[-1]))]
    times = [sum(edge[k] for edge in edges) / len(edges) for k in range(len(edges[0]))]

    # Scale by the time from 20% to 80% and start at the first end
    unit = times[1 + SHARES.index(0.8)] - times[1 + SHARES.index(0.2)]
    points = [[0.0, 0.0]] + [[round((when - times[0]) / unit, DIGITS), share] for when, share in zip(times[1:-1], SHARES)]
    points.append([round((times[-1] - times[0]) / unit, DIGITS), 1.0])
    if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
        raise ChainError("the stage's mean edge does not rise steadily through its shares")
    return points


def main(argv=None):
    parser = argparse.ArgumentParser(description="Print the mean output edge of a chain stage as a driver waveform.")
    parser.add_argument("--run", required=True, help="run folder of a chain bench, with chain_waves.txt and chain_setup.txt")
    parser.add_argument("--stages", type=int, required=True, help="number of stages in the chain")
    parser.add_argument("--stage", type=int, required=True, help="stage whose outputs give the edge, from 1")
    args = parser.parse_args(argv)
    run = Path(args.run)
    for name in (chain_sta.SETUP_FILE, chain_sta.WAVES_FILE):
        if not (run / name).is_file():
            raise ChainError(f"{run / name} does not exist")
    setup = chain_sta.read_setup((run / chain_sta.SETUP_FILE).read_text())
    nets = [net for pair in chain_sta.chain_nets(args.stages) for net in pair]
    print(f"driver_waveform: stage {args.stage} of {args.stages} in {run}", file=sys.stderr)
    waves = chain_sta.read_waves((run / chain_sta.WAVES_FILE).read_text(), nets)
    points = waveform(waves, setup, args.stages, args.stage)
    print("waveform = [" + ", ".join(f"[{time:g}, {share:g}]" for time, share in points) + "]")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ChainError as problem:
        print(f"Error: {problem}")
        sys.exit(1)
