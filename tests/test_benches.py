# Datasheet bench tests
import math
import os
import re
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "benches"
CONFIG = ROOT / "signoff" / "sg13g2_scl.toml"
CDL = ROOT / "cdl" / "scl_buf_1.cdl"
EDGES = ROOT / "benches" / "scl_buf_1_edges.sp"
RATE = ROOT / "benches" / "scl_buf_1_rate.sp"
OFFSET = ROOT / "benches" / "scl_buf_1_offset.sp"
OFFSET_DUT = "Xdut A A_N Y Y_N VDD VSS VBN VBP scl_buf_1"
EDGE_FIGURES = ["drift_mv", "swing_mv", "swing_ut", "idd_na", "delay_rise_ns", "delay_fall_ns", "delay_ns"]
BOLTZMANN_PER_CHARGE = 8.617333262e-5
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos")
ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|failed!|warning from checkvalid|undefined parameter|"
                        r"timestep too small|simulation\(s\) aborted", re.I)


class BenchError(Exception):
    """A bench run whose figures cannot be trusted."""


def entries(key, config=CONFIG):
    """The [[key]] tables of a sign-off configuration and of the files that it includes."""
    top = tomllib.loads(config.read_text())
    included = top.get("include", [])
    found = list(top.get(key, []))
    for name in [included] if isinstance(included, str) else included:
        found += tomllib.loads((ROOT / name).read_text()).get(key, [])
    return found


def corner(name, config=CONFIG):
    for entry in entries("corner", config):
        if entry.get("name") == name:
            return entry
    raise BenchError(f"{config.name} has no corner {name}")


def fixture_text(config=CONFIG):
    """scl_buf_1's own fixture, or else the library's"""
    for entry in entries("cell", config):
        if entry.get("name") == "scl_buf_1" and "fixture" in entry:
            return entry["fixture"]
    top = tomllib.loads(config.read_text())
    included = top.get("include", [])
    for table in [top] + [tomllib.loads((ROOT / name).read_text()) for name in
                          ([included] if isinstance(included, str) else included)]:
        if "fixture" in table.get("library", {}):
            return table["library"]["fixture"]
    raise BenchError(f"{config.name} gives scl_buf_1 no fixture")


def circuit_lines(text):
    """The lines of a SPICE text without blanks and comments, stripped."""
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def ngspice_cell(cdl, cell="scl_buf_1"):
    """The CDL text for ngspice, where the kit's MOS devices are subcircuits, so their M elements become X calls."""
    if not re.search(rf"(?im)^\.subckt\s+{cell}\s", cdl):
        raise BenchError(f"the CDL defines no subcircuit {cell}")
    lines = []
    for line in cdl.splitlines():
        words = line.split()
        if len(words) > 5 and words[0][0] in "mM" and words[5] in KIT_DEVICES:
            line = "X" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def run_deck(deck, corner_name, folder, cdl=CDL, cell="scl_buf_1", **overrides):
    """Run a bench deck on the CDL at a corner, in a folder of its own, and return the log.

    The wrapper loads the kit's models and the temperature, which signoff supplies when it runs the
    deck. The corner's parameters and then the overrides follow the deck, so they win."""
    if not shutil.which("ngspice"):
        raise BenchError("ngspice is not installed")
    if "PDK_ROOT" not in os.environ:
        raise BenchError("PDK_ROOT is not set")
    entry = corner(corner_name)
    folder.mkdir(parents=True)
    shutil.copy(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder)
    (folder / "cell.spice").write_text(ngspice_cell(Path(cdl).read_text(), cell))

    # Replace the title and the end
    body = [line for line in deck.read_text().splitlines()[1:] if line.strip().lower() != ".end"]
    parameters = {"vdd": entry["vdd"], **entry.get("params", {}), **overrides}
    text = [f"{deck.stem} standalone at {corner_name}", f".lib cornerMOSlv.lib mos_{entry['process']}",
            f".lib cornerMOShv.lib mos_{entry['process']}", f".temp {entry['temp']}", ".include cell.spice", *body,
            *(f".param {name}={value}" for name, value in parameters.items()), ".end"]
    (folder / "run.sp").write_text("\n".join(text) + "\n")

    # Run one thread in batch mode
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2", "OMP_NUM_THREADS": "1"})
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(log)
    if done.returncode:
        first = next((line.strip() for line in log.splitlines() if ERROR_LINE.search(line)), "no error line")
        raise BenchError(f"ngspice exited with {done.returncode} in {folder}: {first}")
    return log


def figures(log, names):
    """The named figures that a log printed as 'name = number'.

    Any error line, failed measure, or figure that is missing, printed twice or not a finite number raises."""
    lines = log.splitlines()
    for line in lines:
        if ERROR_LINE.search(line):
            raise BenchError(line.strip())
    printed = {}
    for line in lines:
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)", line)
        if match and match[1] in names:
            printed.setdefault(match[1], []).append(match[2])
    values = {}
    for name in names:
        texts = printed.get(name, [])
        if len(texts) != 1:
            raise BenchError(f"{name} was printed {len(texts)} times")
        try:
            values[name] = float(texts[0])
        except ValueError:
            raise BenchError(f"{name} = {texts[0]} is not a number") from None
        if not math.isfinite(values[name]):
            raise BenchError(f"{name} = {texts[0]} is not finite")
    return values


def printed_count(log, name):
    return len(re.findall(rf"(?m)^\s*{name}\s*=", log))


def offset_copy(folder, old, new):
    """A copy of the offset deck in a folder with one text replaced, for a fault that the committed deck never carries."""
    text = OFFSET.read_text()
    if text.count(old) != 1:
        raise BenchError(f"{OFFSET.name} holds {old!r} {text.count(old)} times, not once")
    folder.mkdir(parents=True)
    copy = folder / OFFSET.name
    copy.write_text(text.replace(old, new))
    return copy


def shifted_offset_deck(folder, shift):
    """The offset deck with a source of shift volts from A to the cell's own A pin.

    The cell sees A - shift, so Y equals Y_N where A - A_N = shift, and offset_mv reads the shift with its sign."""
    return offset_copy(folder, OFFSET_DUT, f"Vshift A A_cell {shift}\n" + OFFSET_DUT.replace("Xdut A ", "Xdut A_cell "))


def test_figures_reads_a_clean_log():
    print("reading printed.out")
    got = figures((CASES / "printed.out").read_text(), ["swing_ut", "delay_ns", "drift_mv", "rise_s"])
    assert got == {"swing_ut": 5.896099, "delay_ns": 163.2171, "drift_mv": 0.0, "rise_s": 1.288694e-07}


@pytest.mark.parametrize("case, message", [
    ("garbled.out", "not a number"),
    ("nan.out", "not finite"),
    ("twice.out", "printed 2 times"),
    ("failed_measure.out", "failed!"),
    ("search_error.out", "rate_low"),
])
def test_figures_refuses_a_bad_log(case, message):
    print(f"reading {case}")
    with pytest.raises(BenchError, match=message):
        figures((CASES / case).read_text(), ["delay_ns"])


def test_figures_refuses_a_missing_figure():
    with pytest.raises(BenchError, match="fmax_mhz was printed 0 times"):
        figures((CASES / "printed.out").read_text(), ["delay_ns", "fmax_mhz"])


def test_corner_is_read_through_the_include():
    assert corner("tt", CASES / "no_fixture.toml")["params"]["vsw"] == 0.154


def test_corner_refuses_an_unknown_name():
    with pytest.raises(BenchError, match="no corner ff"):
        corner("ff", CASES / "no_fixture.toml")


def test_corner_refuses_a_garbled_configuration():
    with pytest.raises(tomllib.TOMLDecodeError):
        corner("tt", CASES / "garbled.toml")


def test_fixture_text_refuses_a_cell_without_fixture():
    with pytest.raises(BenchError, match="no fixture"):
        fixture_text(CASES / "no_fixture.toml")


def test_ngspice_cell_calls_kit_devices_as_subcircuits():
    text = ngspice_cell((CASES / "buffer.cdl").read_text())
    assert "XMT TAIL VBN VSS VSS sg13_lv_nmos" in text
    assert "XML1 Y VBP VDD Y sg13_lv_pmos" in text
    assert "\nXR1 Y VDD rppd" in text


def test_ngspice_cell_refuses_a_cdl_without_the_buffer():
    with pytest.raises(BenchError, match="no subcircuit scl_buf_1"):
        ngspice_cell((CASES / "tap_only.cdl").read_text())


def test_decks_carry_the_configured_fixture():
    fixture = circuit_lines(fixture_text())
    for deck in (EDGES, RATE, OFFSET):
        print(f"comparing the fixture of {deck.name}")
        lines = circuit_lines(deck.read_text())
        assert fixture and fixture[0] in lines, f"{deck.name} lacks the fixture"
        start = lines.index(fixture[0])
        assert lines[start:start + len(fixture)] == fixture


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_edges_deck_scales_swing_and_isolates_the_cell(tmp_path, name):
    print(f"edges deck at {name}")
    entry = corner(name)
    got = figures(run_deck(EDGES, name, tmp_path / name), EDGE_FIGURES)
    print(got)

    # Check U_T at the corner's own temperature
    thermal = BOLTZMANN_PER_CHARGE * (entry["temp"] + 273.15)
    assert got["swing_ut"] == pytest.approx(got["swing_mv"] / 1e3 / thermal, rel=1e-4)

    # Check that the fixture's two replica branches are left out
    iref_na = entry["params"]["iref"] * 1e9
    assert 0.5 * iref_na < got["idd_na"] < 1.5 * iref_na


@pytest.mark.parametrize("overrides, slower", [({}, "fall"), ({"vsw": 0.3}, "rise")])
def test_edges_deck_takes_the_slower_edge(tmp_path, overrides, slower):
    print(f"edges deck at tt with {overrides or 'no overrides'}")
    got = figures(run_deck(EDGES, "tt", tmp_path / "run", **overrides), EDGE_FIGURES)
    rise, fall = got["delay_rise_ns"], got["delay_fall_ns"]
    print(f"rise {rise:.1f} ns, fall {fall:.1f} ns, worst {got['delay_ns']:.1f} ns")
    assert ("fall" if fall > rise else "rise") == slower
    assert got["delay_ns"] == pytest.approx(max(rise, fall), rel=1e-6)


def test_edges_deck_refuses_unsettled_levels(tmp_path):
    # Learn the drift of a short hold with no limit
    print("edges deck at tt with a 1 us hold")
    loose = figures(run_deck(EDGES, "tt", tmp_path / "loose", hold="1u", drift_limit=1), EDGE_FIGURES)
    drift = loose["drift_mv"] / 1e3
    assert drift > 1e-4

    # Put the limit just above, then just below
    figures(run_deck(EDGES, "tt", tmp_path / "above", hold="1u", drift_limit=1.05 * drift), EDGE_FIGURES)
    with pytest.raises(BenchError, match="not settled"):
        figures(run_deck(EDGES, "tt", tmp_path / "below", hold="1u", drift_limit=0.95 * drift), EDGE_FIGURES)


def test_edges_deck_fails_on_a_garbled_corner_parameter(tmp_path):
    with pytest.raises(BenchError, match="exited"):
        run_deck(EDGES, "tt", tmp_path / "run", vsw="vdd_low")


def test_rate_deck_search_is_bounded_and_refuses_a_bad_bracket(tmp_path):
    low, high, steps = 1e5, 1e7, 6
    print(f"rate deck at tt from {low:g} to {high:g} Hz in {steps} steps")
    log = run_deck(RATE, "tt", tmp_path / "wide", rate_low=low, rate_high=high, steps=steps)
    fmax = figures(log, ["fmax_mhz"])["fmax_mhz"] * 1e6
    assert printed_count(log, "y_reached_high") == steps + 2

    # Bound the true limit by the last bracket
    step = (high / low) ** (1 / 2 ** steps)
    print(f"fmax {fmax:.4g} Hz, bracket step {step:.4f}")

    # Start just past each end of the bracket
    with pytest.raises(BenchError, match="rate_low"):
        figures(run_deck(RATE, "tt", tmp_path / "low", rate_low=1.05 * step * fmax, rate_high=high, steps=steps), ["fmax_mhz"])
    with pytest.raises(BenchError, match="rate_high"):
        figures(run_deck(RATE, "tt", tmp_path / "high", rate_low=low, rate_high=0.95 * fmax, steps=steps), ["fmax_mhz"])

    # Search again inside a narrow bracket
    narrow = figures(run_deck(RATE, "tt", tmp_path / "narrow", rate_low=0.95 * fmax, rate_high=1.05 * step * fmax,
                              steps=3), ["fmax_mhz"])["fmax_mhz"] * 1e6
    assert 0.95 * fmax <= narrow <= step * fmax


@pytest.mark.parametrize("iref", [1e-9, 1e-7])
def test_rate_deck_bracket_scales_with_iref(tmp_path, iref):
    # Try only the two ends of the default bracket, which must hold the answer
    print(f"rate deck at tt and IREF = {iref:g} A, ends of the bracket only")
    log = run_deck(RATE, "tt", tmp_path / "ends", iref=iref, steps=0)
    assert printed_count(log, "y_reached_high") == 2

    # With no halving, the figure is the low end, 100 kHz scaled as IREF
    low = figures(log, ["fmax_mhz"])["fmax_mhz"] * 1e6
    print(f"low end {low:g} Hz")
    assert low == pytest.approx(1e5 * iref / 1e-8, rel=1e-9)


def test_offset_copy_refuses_a_missing_line(tmp_path):
    print("copying the offset deck with a line that it lacks")
    with pytest.raises(BenchError, match="0 times"):
        offset_copy(tmp_path / "deck", "Xdut A_N A", "")


def test_offset_deck_reads_zero_at_tt(tmp_path):
    print("offset deck at tt")
    vsw = corner("tt")["params"]["vsw"]
    got = figures(run_deck(OFFSET, "tt", tmp_path / "run"), ["offset_mv", "step_mv"])
    print(f"offset {got['offset_mv']:.2e} mV in steps of {got['step_mv']:.3f} mV")
    assert abs(got["offset_mv"]) < 0.01
    assert got["step_mv"] == pytest.approx(2e3 * vsw / 400, rel=1e-6)


@pytest.mark.parametrize("shift_mv", [5, -20])
def test_offset_deck_reads_back_an_imposed_shift(tmp_path, shift_mv):
    print(f"offset deck at tt with {shift_mv:+} mV in series with A")
    deck = shifted_offset_deck(tmp_path / "deck", shift_mv / 1e3)
    got = figures(run_deck(deck, "tt", tmp_path / "run"), ["offset_mv"])["offset_mv"]
    print(f"offset {got:+.4f} mV")
    assert got == pytest.approx(shift_mv, abs=0.2)


@pytest.mark.parametrize("sign", [1, -1])
def test_offset_deck_refuses_a_shift_past_its_sweep(tmp_path, sign):
    vsw = corner("tt")["params"]["vsw"]

    # Read back a shift just inside the sweep
    inside = sign * 0.95 * vsw
    print(f"offset deck at tt with {inside * 1e3:+.1f} mV in series with A")
    deck = shifted_offset_deck(tmp_path / "inside", inside)
    got = figures(run_deck(deck, "tt", tmp_path / "inside" / "run"), ["offset_mv"])["offset_mv"]
    print(f"offset {got:+.4f} mV")
    assert got == pytest.approx(inside * 1e3, abs=0.2)

    # Refuse a shift just past it
    outside = sign * 1.05 * vsw
    print(f"offset deck at tt with {outside * 1e3:+.1f} mV in series with A")
    log = run_deck(shifted_offset_deck(tmp_path / "outside", outside), "tt", tmp_path / "outside" / "run")
    assert printed_count(log, "offset_mv") == 0
    with pytest.raises(BenchError, match="Y equals Y_N 0 times"):
        figures(log, ["offset_mv"])


@pytest.mark.parametrize("steps, length", [("points/2", 201), ("2*points", 801)])
def test_offset_deck_refuses_a_sweep_of_the_wrong_length(tmp_path, steps, length):
    print(f"offset deck at tt with a sweep of {steps} steps against a check of points")
    deck = offset_copy(tmp_path / "deck", "let half_step = vsw_corner/points", f"let half_step = vsw_corner/({steps})")
    with pytest.raises(BenchError, match=f"Error: the sweep has {length} points"):
        run_deck(deck, "tt", tmp_path / "run")
    assert printed_count((tmp_path / "run" / "run.log").read_text(), "offset_mv") == 0


# scl_sfbuf_1 and scl_tie, on the writer's CDL until cdl/ holds them

HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
SF_EDGES = ROOT / "benches" / "scl_sfbuf_1_edges.sp"
SF_RATE = ROOT / "benches" / "scl_sfbuf_1_rate.sp"
SF_CHAIN = ROOT / "benches" / "scl_sfbuf_1_chain.sp"
TIE_LEVELS = ROOT / "benches" / "scl_tie_levels.sp"
SF_FIGURES = EDGE_FIGURES + ["core_swing_ut", "gain", "shift_high_mv", "shift_low_mv", "high_drop_mv"]
CHAIN_FIGURES = ["stage1_swing_ut", "stage2_swing_ut", "swing_y_ut", "swing_y_n_ut", "swing_ut"]


@pytest.fixture(scope="module")
def fresh_cdl(tmp_path_factory):
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")
    folder = tmp_path_factory.mktemp("cdl")
    subprocess.run([str(HDL21_PYTHON), str(ROOT / "schematic" / "write_cdl.py"), "--out", str(folder)], check=True, cwd=ROOT)
    return folder


def test_new_decks_carry_the_configured_fixture():
    fixture = circuit_lines(fixture_text())
    for deck in (SF_EDGES, SF_RATE, SF_CHAIN, TIE_LEVELS):
        print(f"comparing the fixture of {deck.name}")
        lines = circuit_lines(deck.read_text())
        assert fixture[0] in lines, f"{deck.name} lacks the fixture"
        start = lines.index(fixture[0])
        assert lines[start:start + len(fixture)] == fixture


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_follower_edges_deck(tmp_path, fresh_cdl, name):
    print(f"follower edges deck at {name}")
    entry = corner(name)
    got = figures(run_deck(SF_EDGES, name, tmp_path / name, fresh_cdl / "scl_sfbuf_1.cdl", "scl_sfbuf_1"), SF_FIGURES)
    print(got)
    thermal = BOLTZMANN_PER_CHARGE * (entry["temp"] + 273.15)
    assert got["swing_ut"] == pytest.approx(got["swing_mv"] / 1e3 / thermal, rel=1e-4)

    # Hold the gain to the ratio of the two swings, and the shifts to their difference
    assert got["gain"] == pytest.approx(got["swing_ut"] / got["core_swing_ut"], rel=1e-3)
    assert got["shift_high_mv"] - got["shift_low_mv"] == pytest.approx(got["core_swing_ut"] * thermal * 1e3 - got["swing_mv"], abs=0.05)

    # Count the core, both followers and both sinks, and not the fixture
    iref_na = entry["params"]["iref"] * 1e9
    assert 2.5 * iref_na < got["idd_na"] < 3.5 * iref_na
    assert got["delay_ns"] == pytest.approx(max(got["delay_rise_ns"], got["delay_fall_ns"]), rel=1e-6)


def test_follower_rate_deck_bracket_ends(tmp_path, fresh_cdl):
    print("follower rate deck at tt, ends of the bracket only")
    log = run_deck(SF_RATE, "tt", tmp_path / "ends", fresh_cdl / "scl_sfbuf_1.cdl", "scl_sfbuf_1", steps=0)
    assert printed_count(log, "y_reached_high") == 2
    assert figures(log, ["fmax_mhz"])["fmax_mhz"] == pytest.approx(0.1, rel=1e-9)


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_chain_deck_holds_its_swing_and_reads_a_wrong_sense(tmp_path, fresh_cdl, name):
    print(f"chain deck at {name}")
    got = figures(run_deck(SF_CHAIN, name, tmp_path / "right", fresh_cdl / "scl_sfbuf_1.cdl", "scl_sfbuf_1"), CHAIN_FIGURES)
    print(got)
    assert got["swing_ut"] == pytest.approx(min(got["swing_y_ut"], got["swing_y_n_ut"]), rel=1e-6)
    assert 4 < got["swing_ut"] < 6

    # Cross the outputs of the middle stage in a copy; the last stage then reads a negative swing
    text = SF_CHAIN.read_text()
    for old, new in (("Xh2 h1 h1_n h2 h2_n", "Xh2 h1 h1_n h2_n h2"), ("Xl2 l1 l1_n l2 l2_n", "Xl2 l1 l1_n l2_n l2")):
        assert text.count(old) == 1
        text = text.replace(old, new)
    crossed = tmp_path / "crossed.sp"
    crossed.write_text(text)
    wrong = figures(run_deck(crossed, name, tmp_path / "wrong", fresh_cdl / "scl_sfbuf_1.cdl", "scl_sfbuf_1"), CHAIN_FIGURES)
    print(wrong)
    assert wrong["swing_ut"] < -4


@pytest.mark.parametrize("name", ["tt", "ss"])
def test_tie_levels_deck(tmp_path, fresh_cdl, name):
    print(f"tie deck at {name}")
    entry = corner(name)
    got = figures(run_deck(TIE_LEVELS, name, tmp_path / name, fresh_cdl / "scl_tie.cdl", "scl_tie"),
                  ["hi_drop_ut", "lo_swing_ut", "lo_swing_mv", "idd_na"])
    print(got)
    thermal = BOLTZMANN_PER_CHARGE * (entry["temp"] + 273.15)
    assert got["lo_swing_ut"] == pytest.approx(got["lo_swing_mv"] / 1e3 / thermal, rel=1e-4)
    assert 0 <= got["hi_drop_ut"] < 0.1
    assert got["lo_swing_mv"] == pytest.approx(entry["params"]["vsw"] * 1e3, rel=0.05)
    assert got["idd_na"] == pytest.approx(entry["params"]["iref"] * 1e9, rel=0.05)


def slope_deck(entry, gate_volts, iref):
    """The follower device alone: its gain into an ideal sink, and its slope factor with its source held there"""
    return "\n".join([
        "follower gain against its slope factor",
        f".param vdd={entry['vdd']} vg0={gate_volts}",
        "Vdd d 0 {vdd}", "Vg g 0 {vg0}",
        "Xf d g s 0 sg13_lv_nmos w=0.5u l=0.5u", f"Isink s 0 {iref}",
        "Vs s2 0 0", "Xn d g s2 0 sg13_lv_nmos w=0.5u l=0.5u",
        "Bthermal thermal 0 V = 8.617333262e-5*(temper + 273.15)",
        ".control", "op", "let held_volts = v(s)", "set held = $&held_volts", "alter Vs dc = $held",
        f"dc Vg {gate_volts - 1e-3} {gate_volts + 1.0001e-3} 1m",
        "let follower_gain = (v(s)[2] - v(s)[0])/2e-3",
        "let slope_n = 2e-3/(v(thermal)[1]*ln(i(Vs)[2]/i(Vs)[0]))",
        "let held_na = abs(i(Vs)[1])*1e9",
        "print follower_gain slope_n held_na", ".endc", ".end", ""])


# Hand check: a follower whose bulk is at VSS has a gain of 1/n, with n from the same device at the same current
@pytest.mark.parametrize("name", ["tt", "ss"])
def test_follower_gain_against_the_slope_factor(tmp_path, fresh_cdl, name):
    entry = corner(name)
    cell = figures(run_deck(SF_EDGES, name, tmp_path / "cell", fresh_cdl / "scl_sfbuf_1.cdl", "scl_sfbuf_1"), SF_FIGURES)
    gate = entry["vdd"] - (cell["high_drop_mv"] - cell["shift_high_mv"]) / 1e3
    deck = tmp_path / "slope.sp"
    deck.write_text(slope_deck(entry, round(gate, 6), entry["params"]["iref"]))
    got = figures(run_deck(deck, name, tmp_path / "slope", fresh_cdl / "scl_sfbuf_1.cdl", "scl_sfbuf_1"),
                  ["follower_gain", "slope_n", "held_na"])
    print(f"{name}: cell gain {cell['gain']:.4f}, lone follower {got['follower_gain']:.4f}, 1/n {1 / got['slope_n']:.4f}")
    assert got["held_na"] == pytest.approx(entry["params"]["iref"] * 1e9, rel=0.01)
    assert cell["gain"] == pytest.approx(1 / got["slope_n"], rel=0.10)
    assert got["follower_gain"] == pytest.approx(1 / got["slope_n"], rel=0.10)
    assert cell["gain"] == pytest.approx(got["follower_gain"], rel=0.02)
