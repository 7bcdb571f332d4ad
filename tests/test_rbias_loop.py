# Replica bias loop bench tests
import cmath
import importlib.util
import math
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "rbias"

spec = importlib.util.spec_from_file_location("scl_rbias_loop", ROOT / "benches" / "scl_rbias_loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def device_lines(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "XC"}


# Breaking the loops

def test_vbn_break_moves_every_pmos_diffusion():
    print("breaking the VBN loop of the test netlist")
    text, moved = loop.broken_netlist((CASES / "rbias.spice").read_text(), "VBN", loop.LOOPS["vbn"][1])
    devices = device_lines(text)
    assert moved == 2
    assert devices["X1"][1] == devices["X3"][1] == loop.BREAK
    assert devices["X3"][2] == "VBP"
    assert devices["X2"][1:3] == ["VBN", "VBN"]
    assert devices["Cw0"][1] == "VBN"
    assert ".subckt scl_rbias IREF IAMP VREF VBN VBP VDD VSS LOOP_DRIVE" in text


def test_vbp_break_moves_every_diffusion_and_no_gate():
    print("breaking the VBP loop of the test netlist")
    text, moved = loop.broken_netlist((CASES / "rbias.spice").read_text(), "VBP", loop.LOOPS["vbp"][1])
    devices = device_lines(text)
    assert moved == 2
    assert devices["X4"][1] == devices["X5"][1] == loop.BREAK
    assert devices["X3"][2] == devices["X6"][2] == devices["X7"][2] == "VBP"
    assert devices["Cw1"][1] == "VBP"


@pytest.mark.parametrize("case, rail, words", [
    ("no_pmos_on_vbn.spice", "VBN", "no diffusion terminal"),
    ("wrong_ports.spice", "VBN", "has the ports"),
])
def test_break_refuses_a_bad_netlist(case, rail, words):
    print(f"breaking {case}")
    with pytest.raises(loop.LoopError, match=words):
        loop.broken_netlist((CASES / case).read_text(), rail, loop.LOOPS[rail.lower()][1])


def test_break_refuses_a_missing_cell_and_a_taken_node():
    print("breaking netlists without the cell and with the drive node in use")
    with pytest.raises(loop.LoopError, match="no .subckt scl_rbias"):
        loop.broken_netlist((CASES / "unit.cdl").read_text(), "VBN", loop.LOOPS["vbn"][1])
    taken = (CASES / "rbias.spice").read_text().replace("X0 DA", f"X0 {loop.BREAK}")
    with pytest.raises(loop.LoopError, match="already has a net"):
        loop.broken_netlist(taken, "VBN", loop.LOOPS["vbn"][1])


def test_unit_netlist_calls_devices_as_subcircuits():
    print("reading the unit load")
    text = loop.unit_netlist((CASES / "unit.cdl").read_text())
    assert "XMT1 TAIL VBN VSS VSS sg13_lv_nmos" in text and "XML1 Y VBP VDD Y" in text
    with pytest.raises(loop.LoopError, match="unit load"):
        loop.unit_netlist((CASES / "rbias.spice").read_text())


# Reading the injections

def test_columns_refuse_short_and_garbled_rows():
    print("reading garbled injection files")
    with pytest.raises(loop.LoopError, match="holds 1 frequencies"):
        loop.read_columns(CASES / "short_row.txt", 1)
    with pytest.raises(loop.LoopError, match="no numbers"):
        loop.read_columns(CASES / "garbled_row.txt", 3)
    with pytest.raises(loop.LoopError, match="not 6"):
        loop.read_columns(CASES / "garbled_row.txt", 2)


@pytest.mark.parametrize("text", ["0", "1.5", "-2", "many"])
def test_load_count_refuses(text):
    with pytest.raises(loop.LoopError):
        loop.load_count(text)


@pytest.mark.parametrize("text", ["0.49", "2.01", "-1", "half"])
def test_iamp_share_refuses(text):
    print(f"refusing IAMP / IREF = {text}")
    with pytest.raises(loop.LoopError):
        loop.iamp_share(text)


def test_iamp_share_takes_the_ends_of_its_range():
    print("reading IAMP / IREF at both ends of its range")
    assert loop.iamp_share("0.5") == 0.5 and loop.iamp_share("2") == 2 and loop.iamp_share("1") == 1


def test_deck_feeds_iamp_from_the_ratio():
    print("writing a deck at IAMP = 2 IREF")
    text = loop.deck("vbn", "header.spice", "vbn.spice", "unit.spice", 3, 2.0)
    assert "Iamp VDD IAMP {2*iref}" in text
    assert f"Xbias IREF IAMP VREF VBN VBP VDD VSS {loop.BREAK} scl_rbias" in text
    assert sum(line.startswith("Xload") for line in text.splitlines()) == 3


def test_load_count_reads_whole_counts():
    assert loop.load_count("1") == 1 and loop.load_count("64") == 64 and loop.load_count("8.0") == 8


# The loop gain and its margin

def injections(g, ya, yb, frequencies):
    """Readings of both injections on a cut with drive current g*v_rail - ya*v_drive and load yb"""
    voltage, current = [], []
    for f in frequencies:
        G, Ya, Yb = g(f), ya(f), yb(f)
        # Voltage run: v_drive = v_rail + 1, i = G v_rail - Ya v_drive = Yb v_rail
        rail = Ya / (G - Ya - Yb)
        voltage.append((f, [rail + 1, rail, Yb * rail]))
        # Current run: v_drive = v_rail = v, i = (G - Ya) v, i + 1 = Yb v
        v = 1 / (Yb - G + Ya)
        current.append((f, [v, v, (G - Ya) * v]))
    return voltage, current


def two_pole(dc, p1, p2):
    return lambda f: dc / ((1 + 1j * f / p1) * (1 + 1j * f / p2))


def test_loop_gain_reads_a_known_cut():
    print("recovering T = -G/(Ya + Yb) from both injections")
    frequencies = [10 ** (k / 10) for k in range(-20, 80)]
    g = lambda f: -1e-6 / (1 + 1j * f / 1e4)
    ya = lambda f: 1e-9 + 1j * f * 1e-15
    yb = lambda f: 2e-9 + 1j * f * 1e-13
    gains = loop.loop_gain(*injections(g, ya, yb, frequencies))
    for (f, t) in gains:
        expected = -g(f) / (ya(f) + yb(f))
        assert abs(t - expected) <= 1e-9 * abs(expected)


@pytest.mark.parametrize("p2, expected", [(1e2, 5.8), (1e3, 18.0), (1e4, 51.8), (1e5, 84.3)])
def test_margin_of_a_two_pole_loop(p2, expected):
    print(f"margin of a two-pole loop with its second pole at {p2:g} Hz")
    t = two_pole(1e4, 1.0, p2)
    frequencies = [10 ** (k / 40) for k in range(-120, 360)]
    phase_margin, crossover = loop.margin([(f, t(f)) for f in frequencies])

    # Solve |T| = 1 directly for the reference
    low, high = 1.0, 1e9
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(t(middle)) > 1 else (low, middle)
    assert crossover == pytest.approx(low, rel=2e-3)
    assert phase_margin == pytest.approx(180 + math.degrees(cmath.phase(t(low))), abs=0.2)
    assert phase_margin == pytest.approx(expected, abs=0.5)


def test_margin_refuses_positive_feedback_and_missing_crossovers():
    frequencies = [10 ** (k / 20) for k in range(0, 120)]
    t = two_pole(1e3, 10.0, 1e4)
    print("a loop of the wrong sign, one that starts below 1 and one that never falls through 1")
    with pytest.raises(loop.LoopError, match="positively"):
        loop.margin([(f, -t(f)) for f in frequencies])
    with pytest.raises(loop.LoopError, match="no crossover"):
        loop.margin([(f, t(f) / 2e3) for f in frequencies])
    with pytest.raises(loop.LoopError, match="stays above 1"):
        loop.margin([(f, t(f)) for f in frequencies[:40]])


def test_margin_just_past_unity():
    print("a gain just above and just below 1 at the lowest frequency")
    frequencies = [10 ** (k / 20) for k in range(0, 100)]
    shape = two_pole(1.0, 1.0, 1e6)
    phase_margin, crossover = loop.margin([(f, 1.001 * shape(f) / abs(shape(frequencies[0]))) for f in frequencies])
    assert crossover < 1.2
    with pytest.raises(loop.LoopError, match="no crossover"):
        loop.margin([(f, 0.999 * shape(f) / abs(shape(frequencies[0]))) for f in frequencies])
