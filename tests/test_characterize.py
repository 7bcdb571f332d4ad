# Characteriser tests
import json
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from scl import characterize as ch
from scl.characterize import CharacterisationError, MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "char"
CONFIG = CASES / "config.toml"


def ramp(start, stop, low, high, begin=0.0, end=10.0, count=1001):
    """A straight ramp from low to high between start and stop, flat elsewhere"""
    time = np.linspace(begin, end, count)
    return time, np.interp(time, [start, stop], [low, high])


def load_cells():
    config = ch.read_config(CONFIG, ROOT)
    return config, ch.corners(config), ch.cells(config, CASES / "netlists")


# Crossings, delays and transitions

def test_crossing_of_a_rising_ramp():
    time, volts = ramp(2.0, 4.0, 0.0, 1.0)
    assert ch.crossing(time, volts, 0.5, True) == pytest.approx(3.0)
    assert ch.crossing(time, volts, 0.25, True) == pytest.approx(2.5)


def test_crossing_of_a_falling_ramp():
    time, volts = ramp(2.0, 4.0, 1.2, 1.0)
    assert ch.crossing(time, volts, 1.1, False) == pytest.approx(3.0)


def test_crossing_just_inside_and_just_past_the_swing():
    time, volts = ramp(2.0, 4.0, 0.0, 1.0)
    assert ch.crossing(time, volts, 1.0 - 1e-9, True) == pytest.approx(4.0, abs=1e-6)
    with pytest.raises(MeasurementError, match="never rises"):
        ch.crossing(time, volts, 1.0 + 1e-9, True)
    with pytest.raises(MeasurementError, match="never falls"):
        ch.crossing(time, volts, 0.5, False)


def test_a_waveform_that_starts_on_the_level_has_no_crossing():
    with pytest.raises(MeasurementError, match="never rises"):
        ch.crossing([0.0, 1.0, 2.0], [0.5, 0.5, 1.0], 0.5, True)
    assert ch.crossing([0.0, 1.0, 2.0], [0.0, 0.5, 1.0], 0.5, True) == 1.0


def test_crossing_after_start_skips_an_earlier_one():
    time = np.linspace(0, 10, 1001)
    volts = np.interp(time, [0, 1, 2, 6, 8], [0, 1, 0, 0, 1])
    assert ch.crossing(time, volts, 0.5, True) == pytest.approx(0.5)
    assert ch.crossing(time, volts, 0.5, True, start=3.0) == pytest.approx(7.0)


def test_crossing_refuses_garbled_waveforms():
    time, volts = ramp(2.0, 4.0, 0.0, 1.0)
    broken = volts.copy()
    broken[500] = np.nan
    with pytest.raises(MeasurementError, match="finite"):
        ch.crossing(time, broken, 0.5, True)
    with pytest.raises(MeasurementError, match="does not increase"):
        ch.crossing(time[::-1], volts, 0.5, True)
    with pytest.raises(MeasurementError, match="equal length"):
        ch.crossing(time[:-1], volts, 0.5, True)
    with pytest.raises(MeasurementError, match="two or more"):
        ch.crossing(time[:1], volts[:1], 0.5, True)


def test_delay_between_two_ramps_in_both_orders():
    time, trigger = ramp(2.0, 4.0, 1.046, 1.2)
    _, target = ramp(3.0, 7.0, 1.2, 1.046)
    assert ch.delay(time, trigger, 1.123, True, target, 1.123, False) == pytest.approx(2.0)
    assert ch.delay(time, target, 1.123, False, trigger, 1.123, True) == pytest.approx(-2.0)


def test_delay_raises_when_the_target_never_crosses():
    time, trigger = ramp(2.0, 4.0, 1.046, 1.2)
    _, target = ramp(3.0, 7.0, 1.2, 1.15)
    with pytest.raises(MeasurementError):
        ch.delay(time, trigger, 1.123, True, target, 1.123, False)


def test_transition_of_rising_and_falling_ramps():
    time, rising = ramp(1.0, 6.0, 1.0, 1.2)
    _, falling = ramp(1.0, 6.0, 1.2, 1.0)
    assert ch.transition(time, rising, 1.0, 1.2, True, 0.2, 0.8) == pytest.approx(3.0)
    assert ch.transition(time, falling, 1.0, 1.2, False, 0.2, 0.8) == pytest.approx(3.0)


def test_transition_refuses_a_flat_swing_and_bad_thresholds():
    time, rising = ramp(1.0, 6.0, 1.0, 1.2)
    with pytest.raises(MeasurementError, match="no height"):
        ch.transition(time, rising, 1.2, 1.2, True, 0.2, 0.8)
    with pytest.raises(MeasurementError, match="thresholds"):
        ch.transition(time, rising, 1.0, 1.2, True, 0.8, 0.2)
    with pytest.raises(MeasurementError, match="never rises"):
        ch.transition(time, rising, 1.0, 1.3, True, 0.2, 0.8)


# Swing, currents and picks

def test_swing_of_a_settled_edge():
    time, volts = ramp(1.0, 3.0, 1.046, 1.2)
    assert ch.swing(time, volts, 8.0) == (pytest.approx(1.046), pytest.approx(1.2))


def test_swing_just_inside_and_just_past_the_settling_limit():
    time = np.linspace(0, 10, 1001)
    height = 0.154
    for share, settled in ((0.99 * ch.SETTLED_SHARE, True), (1.01 * ch.SETTLED_SHARE, False)):
        volts = np.interp(time, [1, 3, 7.5, 10], [1.046, 1.2 - share * height, 1.2 - share * height, 1.2])
        volts = np.where(time >= 10, 1.2, volts)
        if settled:
            ch.swing(time, volts, 7.5)
        else:
            with pytest.raises(MeasurementError, match="still moves"):
                ch.swing(time, volts, 7.5)


def test_swing_refuses_a_flat_waveform_and_a_check_outside_the_run():
    time = np.linspace(0, 10, 11)
    with pytest.raises(MeasurementError, match="does not move"):
        ch.swing(time, np.full(11, 1.2), 5.0)
    with pytest.raises(MeasurementError, match="outside"):
        ch.swing(time, np.linspace(1.0, 1.2, 11), 10.0)


def test_mean_current_and_charge():
    time = np.linspace(0, 1e-6, 101)
    amperes = np.full(101, 10e-9)
    assert ch.mean_current(time, amperes, 0.2e-6, 0.7e-6) == pytest.approx(10e-9)
    pulse = amperes + np.interp(time, [0.4e-6, 0.5e-6, 0.6e-6], [0, 20e-9, 0])
    assert ch.charge(time, pulse, 10e-9) == pytest.approx(2e-15)


def test_mean_current_refuses_an_interval_outside_the_run():
    time = np.linspace(0, 1e-6, 101)
    amperes = np.full(101, 10e-9)
    with pytest.raises(MeasurementError, match="outside"):
        ch.mean_current(time, amperes, 0.5e-6, 1.0000001e-6)
    with pytest.raises(MeasurementError, match="outside"):
        ch.mean_current(time, amperes, 0.5e-6, 0.5e-6)


def test_greatest_in_both_orders():
    assert ch.greatest([1.0, -3.0]) == -3.0
    assert ch.greatest([-3.0, 1.0]) == -3.0
    assert ch.greatest([2.0, 3.0]) == 3.0
    assert ch.greatest([3.0, 2.0]) == 3.0


def test_greatest_refuses_nothing_and_garbage():
    with pytest.raises(MeasurementError):
        ch.greatest([])
    with pytest.raises(MeasurementError):
        ch.greatest([1.0, float("nan")])


# Arithmetic and logic

def test_arithmetic_on_corner_values():
    names = {"vdd": 1.2, "vsw": 0.154}
    assert ch.arithmetic("vdd - vsw", names) == pytest.approx(1.046)
    assert ch.arithmetic("vdd - 0.9*vsw", names) == pytest.approx(1.0614)
    assert ch.arithmetic(0.9383, names) == pytest.approx(0.9383)
    assert ch.arithmetic("-(vsw) / 2", names) == pytest.approx(-0.077)


def test_arithmetic_refuses_unknown_names_and_garbage():
    names = {"vdd": 1.2}
    for text in ("vdd - vsw", "vdd -", "abs(vdd)", "vdd ** 2", "vdd / 0", "'1.2'"):
        with pytest.raises(CharacterisationError):
            ch.arithmetic(text, names)


def test_logic_of_the_differential_pair():
    assert ch.logic_value("A ^ A_N", {"A": 1, "A_N": 0}) == 1
    assert ch.logic_value("A ^ A_N", {"A": 1, "A_N": 1}) == 0
    assert ch.logic_value("!A", {"A": 1}) == 0
    assert ch.logic_value("!A & B | C", {"A": 0, "B": 1, "C": 0}) == 1
    assert ch.logic_value("!(A | B)", {"A": 0, "B": 1}) == 0


def test_logic_refuses_unknown_pins_and_garbage():
    for function in ("A ^ B", "A +", "A == 1", "A + 1"):
        with pytest.raises(CharacterisationError):
            ch.logic_value(function, {"A": 1})


# Configuration and netlists

def test_configuration_with_its_included_corner():
    config, corners, cells = load_cells()
    assert [corner.name for corner in corners] == ["tt"]
    assert corners[0].params == {"vsw": 0.154, "iref": 1e-8}
    buffer, tap = cells
    assert buffer.ports == ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"]
    assert buffer.supplies(corners[0]) == {"VDD": 1.2, "VSS": 0.0, "VBN": 0.1235, "VBP": 0.9383}
    assert tap.ports == ["VDD", "VSS", "VBN", "VBP"]
    assert tap.supplies(corners[0]) == {"VDD": 1.2, "VSS": 0.0}


def write_config(tmp_path, text):
    (tmp_path / "tests/cases/char").mkdir(parents=True)
    shutil.copy(CASES / "limits.toml", tmp_path / "tests/cases/char/limits.toml")
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


def test_missing_configuration_corner_and_include_raise(tmp_path):
    with pytest.raises(CharacterisationError, match="no configuration"):
        ch.read_config(tmp_path / "absent.toml", tmp_path)
    path = tmp_path / "lonely.toml"
    path.write_text('include = "absent.toml"\n')
    with pytest.raises(CharacterisationError, match="no configuration"):
        ch.read_config(path, tmp_path)
    path.write_text('[library]\ncells = ["scl_tap"]\n')
    with pytest.raises(CharacterisationError, match="no \\[\\[corner\\]\\]"):
        ch.corners(ch.read_config(path, tmp_path))


def test_garbled_configuration_and_corner_raise(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[library\ncells = 1\n")
    with pytest.raises(CharacterisationError, match="no TOML"):
        ch.read_config(path, tmp_path)
    for entry, message in (('name = "tt"\nprocess = "tt"\nvdd = 1.2', "lacks temp"),
                           ('name = "tt"\nprocess = "nokit"\nvdd = 1.2\ntemp = 25', "process"),
                           ('name = "tt"\nprocess = "tt"\nvdd = 1.2\ntemp = 25\nparams = {vsw = "x"}', "not a number")):
        path.write_text(f"[[corner]]\n{entry}\n")
        with pytest.raises(CharacterisationError, match=message):
            ch.corners(ch.read_config(path, tmp_path))


def test_an_included_key_set_twice_raises(tmp_path):
    path = write_config(tmp_path, 'include = "tests/cases/char/limits.toml"\nkind = "cells"\n')
    with pytest.raises(CharacterisationError, match="kind a second time"):
        ch.read_config(path, tmp_path)


def test_missing_netlist_raises(tmp_path):
    config = ch.read_config(CONFIG, ROOT)
    with pytest.raises(CharacterisationError, match="no netlist"):
        ch.cells(config, tmp_path)
    (tmp_path / "scl_buf_1.spice").write_text("* no subcircuit here\n")
    with pytest.raises(CharacterisationError, match="no .subckt scl_buf_1"):
        ch.cells(config, tmp_path)


def test_port_order_must_match_the_configuration(tmp_path):
    config = ch.read_config(CONFIG, ROOT)
    config["cell"][0]["ports"] = "A_N A Y Y_N VDD VSS VBN VBP"
    with pytest.raises(CharacterisationError, match="has ports"):
        ch.cells(config, CASES / "netlists")


def test_missing_fixture_levels_legal_and_bias_raise():
    for key, value, message in (("fixture", "", "no fixture"), ("legal", "", "no legal"),
                                ("legal", "A & A_N", "not legal"), ("bias", {"VBN": "open"}, "signal ports"),
                                ("levels", {"A": ["vdd - vsw", "vdd"]}, "no levels for A_N Y Y_N")):
        config = ch.read_config(CONFIG, ROOT)
        config["cell"][0][key] = value
        with pytest.raises(CharacterisationError, match=message):
            ch.cells(config, CASES / "netlists")


def test_levels_with_high_not_above_low_raise():
    config, corners, (buffer, _) = load_cells()
    buffer.levels["A"] = ["vdd", "vdd"]
    with pytest.raises(CharacterisationError, match="high not above low"):
        buffer.level_pair("A", corners[0])
    buffer.levels["A"] = ["vdd"]
    with pytest.raises(CharacterisationError, match="must be"):
        buffer.level_pair("A", corners[0])


# Netlist capacitance and the bias range

def test_spice_numbers_with_and_without_suffixes():
    for word, value in (("8.2f", 8.2e-15), ("6.026e-17", 6.026e-17), ("1p", 1e-12), ("2MEG", 2e6), ("1m", 1e-3),
                        ("3fF", 3e-15), (".5u", 0.5e-6), ("10", 10.0)):
        assert ch.spice_number(word) == pytest.approx(value)
    for word in ("x1", "1.2.3", "", "4 f", "2q"):
        with pytest.raises(CharacterisationError, match="no SPICE number"):
            ch.spice_number(word)


NETLIST = """* capacitance case
.subckt scl_buf_1 A A_N Y Y_N VDD VSS VBN VBP
X0 tail VBN VSS VSS sg13_lv_nmos w=2u l=4u
Cw0 A Y 1f
Cisland0 Y VSS 8f
Cw1 Y_N
+ VSS 2.5e-15
.ends scl_buf_1
.subckt other Y VSS
C0 Y VSS 1p
.ends other
"""


def test_net_capacitance_counts_each_capacitor_on_both_nets(tmp_path):
    path = tmp_path / "scl_buf_1.spice"
    path.write_text(NETLIST)
    found = ch.net_capacitance(path, "scl_buf_1")
    assert found == pytest.approx({"A": 1.0, "Y": 9.0, "VSS": 10.5, "Y_N": 2.5})


def test_net_capacitance_refuses_garbled_netlists(tmp_path):
    path = tmp_path / "scl_buf_1.spice"
    with pytest.raises(CharacterisationError, match="no netlist"):
        ch.net_capacitance(path, "scl_buf_1")
    for text, message in ((NETLIST.replace(".ends scl_buf_1", ""), "no .subckt scl_buf_1 with its .ends"),
                          (NETLIST.replace("Cw0 A Y 1f", "Cw0 A Y"), "has no value"),
                          (NETLIST.replace("Cw0 A Y 1f", "Cw0 A Y one"), "no SPICE number"),
                          (NETLIST.replace("Cw0 A Y 1f", "Cw0 A Y -1f"), "negative")):
        path.write_text(text)
        with pytest.raises(CharacterisationError, match=message):
            ch.net_capacitance(path, "scl_buf_1")


def test_own_load_takes_the_more_loaded_output_in_both_orders():
    _, _, (buffer, tap) = load_cells()
    assert buffer.own_load() == pytest.approx(ch.DEVICE_LOAD_FF * 1e-15)
    for wiring in ({"Y": 3.0, "Y_N": 9.0, "VSS": 40.0}, {"Y": 9.0, "Y_N": 3.0, "VSS": 40.0}):
        buffer.wiring_ff = wiring
        assert buffer.own_load() == pytest.approx((ch.DEVICE_LOAD_FF + 9.0) * 1e-15)
    assert tap.own_load() == pytest.approx(ch.DEVICE_LOAD_FF * 1e-15)


def test_slew_index_scales_as_one_over_iref():
    corner = ch.Corner("tt", "tt", 1.2, 25, {"vsw": 0.154, "iref": 1e-8})
    assert ch.corner_slews(corner, (10.0, 300.0)) == (10.0, 300.0)
    for iref, scaled in ((1e-9, (100.0, 3000.0)), (1e-7, (1.0, 30.0)), (1e-12, (1e5, 3e6))):
        corner.params["iref"] = iref
        assert ch.corner_slews(corner, (10.0, 300.0)) == scaled
    for params in ({"vsw": 0.154}, {"iref": 0.0}, {"iref": -1e-9}):
        corner.params = params
        with pytest.raises(CharacterisationError, match="no positive params.iref"):
            ch.corner_slews(corner, (10.0, 300.0))


# Decks and waveform files

def test_deck_runs_one_thread_with_straight_ramps(tmp_path):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 300e-9, 10e-15, tmp_path / "run", os.environ.get("PDK_ROOT", "/nokit"))
    lead, stop = run.window()
    assert run.ramp() == pytest.approx(500e-9)
    assert stop - lead == pytest.approx(500e-9 + 24 * 0.154 * 15e-15 / 1e-8)
    points = [float(word) for word in run.sources(*buffer.logic["states"])["A"].split()]
    assert points[:6] == pytest.approx([0, 1.046, lead, 1.046, lead + 500e-9, 1.2])
    if not Path(run.pdk_root, ch.KIT).is_dir():
        pytest.fail("PDK_ROOT must hold the kit for the deck to name its models")
    deck = run.deck()
    assert "set num_threads=1" in deck and ".option seed=1" in deck
    assert "mos_tt" in deck and "vsense_vdd vdd dut_vdd 0" in deck


def test_deck_carries_the_configuration_options(tmp_path):
    _, corners, (buffer, _) = load_cells()
    if not Path(os.environ.get("PDK_ROOT", "/nokit"), ch.KIT).is_dir():
        pytest.fail("PDK_ROOT must hold the kit for the deck to name its models")
    plain = ch.Run(buffer, corners[0], 300e-9, 10e-15, tmp_path / "plain", os.environ["PDK_ROOT"]).deck()
    shunted = ch.Run(buffer, corners[0], 300e-9, 10e-15, tmp_path / "shunted", os.environ["PDK_ROOT"], "rshunt=1e15").deck()
    print("deck: options line with and without spice.options")
    assert ".option seed=1\n" in plain
    assert ".option seed=1 rshunt=1e15\n" in shunted


def test_characterise_refuses_garbled_spice_options(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(CONFIG.read_text() + "\n[spice]\noptions = 15\n")
    print("characterise: spice.options that is no string")
    with pytest.raises(CharacterisationError, match="spice.options"):
        ch.characterise(config, CASES / "netlists", tmp_path / "out", 1, slews=(10.0,), loads=(1.0,), log=lambda line: None)


def test_read_waves_of_a_good_file():
    waves = ch.read_waves(CASES / "waves" / "good.txt", ["v(a)", "i(va)"])
    assert list(waves) == ["time", "v(a)", "i(va)"]
    assert waves["v(a)"].tolist() == [1.0, 1.5, 2.0]


def test_read_waves_refuses_garbled_and_missing_files():
    for name, message in (("garbled.txt", "not a number"), ("short_row.txt", "another length"),
                          ("nan.txt", "finite"), ("other_columns.txt", "were asked for"), ("absent.txt", "no waveform file")):
        with pytest.raises(MeasurementError, match=message):
            ch.read_waves(CASES / "waves" / name, ["v(a)", "i(va)"])


# Measurement of a synthetic run

def synthetic_waves(run, start, end, output_end=None):
    """Waves of an ideal buffer: outputs follow the inputs 50 ns later with the same ramp"""
    lead, stop = run.window()
    time = np.linspace(0, stop, 4001)
    waves = {"time": time}
    ramp_end = lead + run.ramp()
    for pin in ("A", "A_N"):
        low, high = 1.046, 1.2
        first, last = (high if state[pin] else low for state in (start, end))
        waves[f"v({pin.lower()})"] = np.interp(time, [lead, ramp_end], [first, last])
        waves[f"i(v{pin.lower()})"] = np.where((time > lead) & (time < ramp_end), -(last - first) * 3e-15 / run.ramp(), 0.0)
    for pin, function in (("Y", "A"), ("Y_N", "!A")):
        before, after = (ch.logic_value(function, state) for state in (start, end))
        first, last = (1.1995 if level else 1.048 for level in (before, after))
        if output_end is not None and pin == "Y":
            last = output_end
        waves[f"v({pin.lower()})"] = np.interp(time, [lead + 50e-9, ramp_end + 50e-9], [first, last])
    for port, amperes in (("vdd", 10e-9), ("vss", -10e-9), ("vbn", 0.0), ("vbp", 0.0)):
        waves[f"i(vsense_{port})"] = np.full_like(time, amperes)
        waves[f"i(vbench_{port})"] = np.full_like(time, -amperes)
    waves["v(vbn)"], waves["v(vbp)"] = np.full_like(time, 0.1235), np.full_like(time, 0.9383)
    return waves


def test_measure_edge_of_an_ideal_buffer(tmp_path):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 100e-9, 10e-15, tmp_path, "/nokit")
    low, high = buffer.logic["states"]
    result = ch.measure_edge(run, synthetic_waves(run, low, high), low, high, 0.5)
    rise, fall = result["arcs"]["Y", "A"], result["arcs"]["Y_N", "A"]
    assert result["crossing_share"] == pytest.approx({"Y": 0.5, "Y_N": 0.5})
    assert (rise["sense"], rise["edge"], fall["sense"], fall["edge"]) == ("positive_unate", "rise", "negative_unate", "fall")
    assert rise["delay"] == pytest.approx(50e-9, rel=1e-3)
    assert result["arcs"]["Y", "A_N"]["sense"] == "negative_unate"
    assert rise["transition"] == pytest.approx(100e-9, rel=1e-3)
    assert result["standing"]["VDD"]["cell"] == pytest.approx(10e-9)
    assert result["energy"]["Y"]["value"] == pytest.approx(-10e-15 * 1.2 ** 2 / 2, rel=1e-6)
    assert result["charge"]["A"] == pytest.approx(-0.154 * 3e-15, rel=1e-2)


def test_measure_edge_refuses_an_output_short_of_its_level(tmp_path):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 100e-9, 10e-15, tmp_path, "/nokit")
    low, high = buffer.logic["states"]
    lowest_one = 1.2 - 0.1 * 0.154
    ch.measure_edge(run, synthetic_waves(run, low, high, output_end=lowest_one + 1e-6), low, high, 0.5)
    with pytest.raises(MeasurementError, match="settles at"):
        ch.measure_edge(run, synthetic_waves(run, low, high, output_end=lowest_one - 1e-6), low, high, 0.5)


def test_measure_edge_refuses_a_truncated_run(tmp_path):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 100e-9, 10e-15, tmp_path, "/nokit")
    low, high = buffer.logic["states"]
    waves = {name: values[:-100] for name, values in synthetic_waves(run, low, high).items()}
    with pytest.raises(MeasurementError, match="ends at"):
        ch.measure_edge(run, waves, low, high, 0.5)


# Crossing of a differential pair

def skewed_pair(delay_share):
    """Y rising over 0..1 s from 1.0 to 1.2 V, and Y_N falling over the same ramp delayed by a share of it"""
    time = np.linspace(-1.0, 3.0, 4001)
    rising = np.interp(time, [0.0, 1.0], [1.0, 1.2])
    falling = np.interp(time, [delay_share, 1.0 + delay_share], [1.2, 1.0])
    return time, rising, falling


@pytest.mark.parametrize("delay_share, share", [(0.0, 0.5), (0.2, 0.6), (-0.2, 0.4)])
def test_pair_share_of_skewed_ramps(delay_share, share):
    print(f"pair share with the falling pin {delay_share} of a ramp late")
    time, rising, falling = skewed_pair(delay_share)
    assert ch.pair_share(time, rising, falling, 1.0, 1.2) == pytest.approx(share, abs=1e-6)
    assert ch.pair_share(time, falling, rising, 1.2, 1.0) == pytest.approx(share, abs=1e-6)


def test_pair_share_refuses_pins_that_never_cross_and_a_flat_swing():
    time, rising, _ = skewed_pair(0.0)
    with pytest.raises(MeasurementError, match="never rises"):
        ch.pair_share(time, rising, rising - 0.01, 1.0, 1.2)
    with pytest.raises(MeasurementError, match="no height"):
        ch.pair_share(time, rising, rising[::-1], 1.1, 1.1)
    with pytest.raises(MeasurementError, match="not a finite"):
        ch.pair_share(time, rising, np.full_like(time, np.nan), 1.0, 1.2)


def test_output_threshold_at_the_crossing_ends_each_arc_there(tmp_path):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 100e-9, 10e-15, tmp_path, "/nokit")
    low, high = buffer.logic["states"]
    waves = synthetic_waves(run, low, high)

    # Delay Y_N by a fifth of the ramp, so that the pair crosses at 60% of the swing
    lead, _ = run.window()
    time, ramp_end = waves["time"], lead + run.ramp()
    waves["v(y_n)"] = np.interp(time, [lead + 50e-9 + 0.2 * run.ramp(), ramp_end + 50e-9 + 0.2 * run.ramp()], [1.1995, 1.048])
    found = ch.measure_edge(run, waves, low, high, 0.6)
    print(f"crossing shares {found['crossing_share']}")
    assert found["crossing_share"] == pytest.approx({"Y": 0.6, "Y_N": 0.6}, abs=1e-4)
    crossed = ch.crossing(time, waves["v(y)"] - waves["v(y_n)"], 0.0, True, lead)
    started = ch.crossing(time, waves["v(a)"] - waves["v(a_n)"], 0.0, True, lead)
    for pin in ("Y", "Y_N"):
        assert found["arcs"][pin, "A"]["delay"] == pytest.approx(crossed - started, rel=1e-4)

    # Measure at the middle instead, which misses the crossing on both pins in opposite senses
    middle = ch.measure_edge(run, waves, low, high, 0.5)
    assert middle["arcs"]["Y", "A"]["delay"] < crossed - started < middle["arcs"]["Y_N", "A"]["delay"]


@pytest.mark.parametrize("share", [0, 1, 1.0001, -0.1, True, "0.5", None])
def test_output_threshold_outside_the_swing_is_refused(tmp_path, share):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 100e-9, 10e-15, tmp_path, "/nokit")
    low, high = buffer.logic["states"]
    with pytest.raises(MeasurementError, match="output threshold"):
        ch.measure_edge(run, synthetic_waves(run, low, high), low, high, share)


def crossing_result(*shares):
    """A measured run's crossing shares, two for each change"""
    return {"up": {"crossing_share": {"Y": shares[0], "Y_N": shares[1]}},
            "down": {"crossing_share": {"Y": shares[2], "Y_N": shares[3]}}}


def test_corner_share_is_the_mean_of_the_cells_at_the_middle(tmp_path):
    _, corners, (buffer, _) = load_cells()
    other = ch.Cell(**{**buffer.__dict__, "name": "scl_other"})
    slews, loads = {"tt": (10.0, 300.0, 4000.0)}, (1.0, 10.0, 100.0)
    runs, results = [], []
    for cell, middle in ((buffer, 0.54), (other, 0.58)):
        for slew in slews["tt"]:
            for load in loads:
                runs.append(ch.Run(cell, corners[0], slew * 1e-9, load * 1e-15, tmp_path, "/nokit"))
                share = middle if (slew, load) == (300.0, 10.0) else 0.9
                results.append(crossing_result(share - 0.01, share - 0.01, share + 0.01, share + 0.01))
    print("two cells crossing at 54% and 58% at the middle")
    assert ch.corner_shares(runs, results, slews, loads) == {"tt": pytest.approx(0.56)}
    assert ch.corner_shares(runs[::-1], results[::-1], slews, loads) == {"tt": pytest.approx(0.56)}

    # Round to the share step
    results = [crossing_result(0.54321, 0.54321, 0.54321, 0.54321) for _ in runs]
    assert ch.corner_shares(runs[:9], results[:9], slews, loads) == {"tt": 0.543}


def test_corner_share_without_a_middle_run_is_refused(tmp_path):
    _, corners, (buffer, _) = load_cells()
    runs = [ch.Run(buffer, corners[0], slew * 1e-9, 10e-15, tmp_path, "/nokit") for slew in (10.0, 4000.0)]
    with pytest.raises(CharacterisationError, match="no run at the middle"):
        ch.corner_shares(runs, [crossing_result(0.5, 0.5, 0.5, 0.5)] * 2, {"tt": (10.0, 300.0, 4000.0)}, (10.0,))
    with pytest.raises(MeasurementError, match="no differential output pair"):
        ch.pair_shares({"up": {"crossing_share": {}}, "down": {"crossing_share": {}}})


# Driver waveform

def test_straight_ramp_spans_the_slew_between_its_thresholds(tmp_path):
    _, corners, (buffer, _) = load_cells()
    run = ch.Run(buffer, corners[0], 300e-9, 10e-15, tmp_path, "/nokit")
    assert run.ramp() == pytest.approx(500e-9)
    assert run.scale() == pytest.approx(500e-9)


def test_shaped_waveform_keeps_the_slew_between_its_thresholds(tmp_path):
    _, corners, (buffer, _) = load_cells()
    waveform = ch.driver_waveform([[0, 0], [1, 0.2], [2, 0.8], [4, 1]])
    run = ch.Run(buffer, corners[0], 300e-9, 10e-15, tmp_path, "/nokit", waveform=waveform)
    print(f"waveform {waveform}: scale {run.scale():.4g} s, edge {run.ramp():.4g} s")
    assert run.scale() == pytest.approx(300e-9)
    assert run.ramp() == pytest.approx(1200e-9)
    low, high = buffer.logic["states"]
    points = [float(word) for word in run.sources(low, high)["A"].split()]
    lead, _ = run.window()
    pairs = list(zip(points[0::2], points[1::2]))
    assert pairs[2] == pytest.approx((lead + 300e-9, 1.046 + 0.2 * 0.154))
    assert pairs[3] == pytest.approx((lead + 600e-9, 1.046 + 0.8 * 0.154))
    assert ch.waveform_time(waveform, 0.5) == pytest.approx(1.5)


@pytest.mark.parametrize("points, message", [
    ([[0, 0]], "two or more"),
    ([[0, 0], ["x", 1]], "not a list"),
    ([[0, 0], [1, float("nan")]], "two or more finite"),
    ([[0, 0.1], [1, 1]], "start at"),
    ([[0, 0], [1, 0.9]], "end at share 1"),
    ([[0, 0], [1, 0.5], [1, 0.7], [2, 1]], "both rise"),
    ([[0, 0], [1, 0.5], [2, 0.4], [3, 1]], "both rise"),
    (None, "not a list"),
])
def test_garbled_driver_waveforms_are_refused(points, message):
    with pytest.raises(CharacterisationError, match=message):
        ch.driver_waveform(points)


def test_tables_refuse_a_missing_run():
    _, corners, (buffer, _) = load_cells()
    with pytest.raises(CharacterisationError, match="no run"):
        ch.tables(buffer, corners[0], [], [10.0], [1.0])


# Whole runs with ngspice

def kit_root():
    root = os.environ.get("PDK_ROOT", "")
    if not Path(root, ch.KIT).is_dir():
        pytest.fail(f"PDK_ROOT ({root}) must hold {ch.KIT} for the ngspice tests")
    return root


def test_ngspice_failure_raises(tmp_path):
    root = kit_root()
    with pytest.raises(CharacterisationError, match="ngspice failed"):
        ch.run_ngspice(tmp_path / "run", "broken deck\nx1 a b nokit_device\n.tran 1n 10n\n.end\n", ["up.txt"], root)
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_small_characterisation_writes_records(tmp_path, monkeypatch):
    root = kit_root()
    print("characterising scl_buf_1 at tt on a 2 by 2 grid")
    monkeypatch.chdir(ROOT)
    ch.characterise(CONFIG, CASES / "netlists", tmp_path, 2, root, slews=(10.0, 300.0), loads=(1.0, 10.0))
    record = json.loads((tmp_path / "tt" / "scl_buf_1.json").read_text())
    assert record["slew_index_ns"] == [10.0, 300.0] and record["load_index_ff"] == [1.0, 10.0]
    arcs = {(arc["related_pin"], arc["pin"]): arc for arc in record["arcs"]}
    assert arcs["A", "Y"]["timing_sense"] == "positive_unate" and arcs["A_N", "Y"]["timing_sense"] == "negative_unate"
    delays = np.array(arcs["A", "Y"]["cell_rise"])
    assert (delays[:, 1] > delays[:, 0]).all()
    assert 50 < delays[1, 1] < 300
    assert 1 < record["capacitance_ff"]["A"] < 10
    assert 10 < record["leakage_nw"]["A&!A_N"] < 14
    assert sorted(record["internal_energy_fj"]["Y"]) == ["fall", "rise"]
    assert (tmp_path / "tt" / "scl_buf_1" / "s1_l1" / ".spiceinit").is_file()
    tap = json.loads((tmp_path / "tt" / "scl_tap.json").read_text())
    assert "arcs" not in tap and tap["bias"] == {"VBN": "open", "VBP": "open"}
    check_crossing_by_hand(tmp_path / "tt" / "scl_buf_1" / "s1_l1", record)


def hand_table(path):
    """{column: values} of a wrdata file, read with NumPy alone"""
    names = path.read_text().splitlines()[0].split()
    values = np.loadtxt(path, skiprows=1)
    return {name.lower(): values[:, k] for k, name in enumerate(names)}


def hand_crossing(time, values, level):
    """First time at which values pass level, by linear reading between the two samples around it"""
    above = values >= level
    k = int(np.flatnonzero(above[1:] != above[:-1])[0])
    return time[k] + (level - values[k]) / (values[k + 1] - values[k]) * (time[k + 1] - time[k])


def check_crossing_by_hand(folder, record):
    """Read the middle run's waves again: where Y meets Y_N, and where each arc ends"""
    shares, threshold = [], record["thresholds"]["output"]
    for change, key in (("up", "cell_rise"), ("down", "cell_fall")):
        table = hand_table(folder / f"{change}.txt")
        time = table["time"]
        start = hand_crossing(time, table["v(a)"] - table["v(a_n)"], 0.0)
        meet = hand_crossing(time, table["v(y)"] - table["v(y_n)"], 0.0)
        for pin in ("y", "y_n"):
            first, last = table[f"v({pin})"][0], table[f"v({pin})"][-1]
            low, high = min(first, last), max(first, last)
            shares.append((np.interp(meet, time, table[f"v({pin})"]) - low) / (high - low))

        # End the arc to Y where Y passes the file's threshold, on its own edge
        y = table["v(y)"]
        low, high = min(y[0], y[-1]), max(y[0], y[-1])
        ends = hand_crossing(time, y, low + threshold * (high - low))
        arc = {(arc["related_pin"], arc["pin"]): arc for arc in record["arcs"]}["A", "Y"]
        print(f"{change}: inputs cross at {start * 1e9:.2f} ns, outputs at {meet * 1e9:.2f} ns, Y passes "
              f"{threshold:.1%} at {ends * 1e9:.2f} ns, and the table gives {arc[key][1][1]:.2f} ns")
        assert arc[key][1][1] == pytest.approx((ends - start) * 1e9, abs=0.01)
        assert abs(ends - meet) < 0.03 * (meet - start)
    print(f"crossing shares by hand {[round(share, 4) for share in shares]}, record {record['crossing_share']}")
    assert record["crossing_share"]["middle"] == pytest.approx(sum(shares) / 4, abs=5e-4)
    assert threshold == pytest.approx(round(sum(shares) / 4, 3), abs=1.5e-3)
    assert all(abs(share - threshold) < 0.02 for share in shares)


def test_command_fails_with_a_message_when_a_netlist_is_missing(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    code = ch.main(["--config", str(CONFIG), "--netlist-dir", str(tmp_path), "--out", str(tmp_path / "out"), "--jobs", "1"])
    assert code == 1
    assert "no netlist" in capsys.readouterr().err


RANGE_LIMITS = """kind = "cells"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
params = {vsw = 0.154, iref = 1e-8}

[[corner]]
name = "tt_1na"
process = "tt"
vdd = 1.2
temp = 25
params = {vsw = 0.154, iref = 1e-9}
"""


def range_config(tmp_path, limits):
    (tmp_path / "limits.toml").write_text(limits)
    text = (CASES / "config.toml").read_text().replace('include = "tests/cases/char/limits.toml"', 'include = "limits.toml"')
    path = tmp_path / "config.toml"
    path.write_text(text)
    return path


def ideal_waves(run):
    """The ideal buffer's synthetic waves in place of an ngspice run"""
    low, high = run.cell.logic["states"]
    return {"up": synthetic_waves(run, low, high), "down": synthetic_waves(run, high, low)}


def test_each_corner_is_characterised_on_its_own_slew_index(tmp_path, monkeypatch):
    root = kit_root()
    print("characterising the ideal buffer at 10 nA and 1 nA on a 2 by 2 grid")
    path = range_config(tmp_path, RANGE_LIMITS)
    monkeypatch.setattr(ch, "simulate", lambda run: run)
    monkeypatch.setattr(ch, "waves_of", ideal_waves)
    monkeypatch.chdir(tmp_path)
    ch.characterise(path, CASES / "netlists", tmp_path / "out", 1, root, slews=(10.0, 300.0), loads=(1.0, 10.0))
    for corner, index in (("tt", [10.0, 300.0]), ("tt_1na", [100.0, 3000.0])):
        record = json.loads((tmp_path / "out" / corner / "scl_buf_1.json").read_text())
        assert record["corner"]["name"] == corner and record["slew_index_ns"] == index
        arcs = {(arc["related_pin"], arc["pin"]): arc for arc in record["arcs"]}
        assert np.array(arcs["A", "Y"]["rise_transition"])[:, 0] == pytest.approx(index)
        assert np.array(arcs["A", "Y"]["cell_rise"]).shape == (2, 2)


def test_a_corner_without_iref_stops_the_characterisation(tmp_path, monkeypatch):
    root = kit_root()
    path = range_config(tmp_path, RANGE_LIMITS.replace("params = {vsw = 0.154, iref = 1e-9}", "params = {vsw = 0.154}"))
    monkeypatch.chdir(tmp_path)
    with pytest.raises(CharacterisationError, match="corner tt_1na has no positive params.iref"):
        ch.characterise(path, CASES / "netlists", tmp_path / "out", 1, root)
    assert not (tmp_path / "out" / "tt").exists()


# Tie cells and the follower buffer

TIE_CONFIG = CASES / "tie_config.toml"


def load_tie():
    config = ch.read_config(TIE_CONFIG, ROOT)
    return config, ch.corners(config), ch.cells(config, CASES / "tie_netlists")


def tie_waves(run, high=1.2, low=1.046, drift=0.0):
    """Waves of an ideal tie: HI and LO flat, with a drift that ends at the given levels"""
    stop = run.stop()
    time = np.linspace(0, stop, 401)
    waves = {"time": time, "v(hi)": np.full_like(time, high), "v(lo)": low + drift * (1 - time / stop)}
    for port, amperes in (("vdd", 10e-9), ("vss", -10e-9)):
        waves[f"i(vsense_{port})"] = np.full_like(time, amperes)
        waves[f"i(vbench_{port})"] = np.full_like(time, -3 * amperes)
    waves["v(vbn)"], waves["v(vbp)"] = np.full_like(time, 0.2095), np.full_like(time, 0.93)
    return waves


def test_follower_buffer_has_the_buffer_logic():
    assert ch.LOGIC["scl_sfbuf_1"] == ch.LOGIC["scl_buf_1"]
    for state in ch.LOGIC["scl_sfbuf_1"]["states"]:
        assert ch.logic_value("A ^ A_N", state) == 1
        assert ch.logic_value("A", state) != ch.logic_value("!A", state)


def test_tie_cell_reads_its_constants():
    _, _, (tie,) = load_tie()
    print(f"tie outputs {tie.outputs()}, inputs {tie.inputs()}")
    assert tie.constants == {"HI": 1, "LO": 0}
    assert tie.outputs() == ["HI", "LO"] and tie.inputs() == []


def test_tie_cell_without_levels_or_fixture_raises():
    for key, value, message in (("levels", {"HI": ["vdd - 0.9*vsw", "vdd - 0.1*vsw"]}, "no levels for LO"),
                                ("fixture", "", "no fixture")):
        config = ch.read_config(TIE_CONFIG, ROOT)
        config["cell"][0][key] = value
        with pytest.raises(CharacterisationError, match=message):
            ch.cells(config, CASES / "tie_netlists")


def test_tie_cell_with_another_signal_port_raises(tmp_path):
    text = (CASES / "tie_netlists" / "scl_tie.spice").read_text().replace("scl_tie HI LO", "scl_tie HI LOW")
    (tmp_path / "scl_tie.spice").write_text(text)
    config = ch.read_config(TIE_CONFIG, ROOT)
    config["cell"][0]["ports"] = "HI LOW VDD VSS VBN VBP"
    config["cell"][0]["levels"]["LOW"] = ["vdd - 0.9*vsw", "vdd - 0.1*vsw"]
    with pytest.raises(CharacterisationError, match="its constants are HI LO"):
        ch.cells(config, tmp_path)


def test_measure_constants_of_an_ideal_tie(tmp_path):
    _, corners, (tie,) = load_tie()
    run = ch.ConstantRun(tie, corners[0], tmp_path, "/nokit")
    found = ch.measure_constants(run, tie_waves(run))
    print(found)
    assert found["output_levels_v"] == {"HI": 1.2, "LO": 1.046}
    assert found["leakage_nw"] == pytest.approx(12.0)
    assert found["bench_power_nw"] == pytest.approx(36.0)
    assert found["bias_v"] == {"VBN": 0.2095, "VBP": 0.93}


@pytest.mark.parametrize("pin, inside, outside", [
    ("HI", dict(high=1.2 - 0.1 * 0.154 + 1e-6), dict(high=1.2 - 0.1 * 0.154 - 1e-6)),
    ("LO", dict(low=1.2 - 0.9 * 0.154 - 1e-6), dict(low=1.2 - 0.9 * 0.154 + 1e-6)),
])
def test_measure_constants_just_inside_and_just_past_a_level(tmp_path, pin, inside, outside):
    _, corners, (tie,) = load_tie()
    run = ch.ConstantRun(tie, corners[0], tmp_path, "/nokit")
    ch.measure_constants(run, tie_waves(run, **inside))
    with pytest.raises(MeasurementError, match=f"{pin} settles at"):
        ch.measure_constants(run, tie_waves(run, **outside))


def test_measure_constants_refuses_a_drifting_output(tmp_path):
    _, corners, (tie,) = load_tie()
    run = ch.ConstantRun(tie, corners[0], tmp_path, "/nokit")
    limit = ch.SETTLED_SHARE * 0.8 * 0.154

    # Drift over the last quarter by just under and just over the limit
    ch.measure_constants(run, tie_waves(run, drift=0.99 * limit / 0.25))
    with pytest.raises(MeasurementError, match="LO still moves"):
        ch.measure_constants(run, tie_waves(run, drift=1.01 * limit / 0.25))


def test_measure_constants_refuses_a_truncated_run(tmp_path):
    _, corners, (tie,) = load_tie()
    run = ch.ConstantRun(tie, corners[0], tmp_path, "/nokit")
    waves = {name: values[:-40] for name, values in tie_waves(run).items()}
    with pytest.raises(MeasurementError, match="ends at"):
        ch.measure_constants(run, waves)


def test_tie_characterisation_writes_its_record(tmp_path, monkeypatch):
    root = kit_root()
    print("characterising scl_tie at tt under the replica fixture")
    monkeypatch.chdir(ROOT)
    ch.characterise(TIE_CONFIG, CASES / "tie_netlists", tmp_path, 1, root)
    record = json.loads((tmp_path / "tt" / "scl_tie.json").read_text())
    print({key: record[key] for key in ("output_levels_v", "leakage_nw", "bias_v")})
    assert record["outputs"] == {"HI": "1", "LO": "0"} and "arcs" not in record
    assert record["output_levels_v"]["HI"] == pytest.approx(1.2, abs=1e-3)
    assert 1.2 - record["output_levels_v"]["LO"] == pytest.approx(0.154, rel=0.05)
    assert record["leakage_nw"] == pytest.approx(12.0, rel=0.05)
