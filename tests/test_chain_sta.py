# Chain against OpenSTA, post script
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "chain_sta"
SCRIPT = ROOT / "benches" / "chain_sta.py"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


chain_sta = load("chain_sta")
driver_waveform = load("driver_waveform")
ChainError = chain_sta.ChainError


def case(name):
    return (CASES / name).read_text()


# Synthetic chains: each stage's pair crosses a fixed delay after the last, with edges of a given slew

SWING = (1.046, 1.2)


def synthetic_chain(count, delay, rise_slew, fall_slew, rise_at=10e-6, fall_at=20e-6, skew=0.0):
    """{net: samples} of a chain of ideal stages; the falling pin of each pair starts skew seconds late"""
    time = np.linspace(0.0, 30e-6, 30001)
    waves = {"time": time}
    low, high = SWING
    for k, (true, complement) in enumerate(chain_sta.chain_nets(count)):
        for pin, sign in ((true, 1), (complement, -1)):
            values = np.full_like(time, high if sign < 0 else low)
            for start, rising in ((rise_at + k * delay, sign > 0), (fall_at + k * delay, sign < 0)):
                slew = rise_slew if rising else fall_slew
                ramp = slew / 0.6 if k else 50e-9
                begin = start - ramp / 2 + (0.0 if rising or not k else skew)
                end_value = high if rising else low
                moving = (time >= begin) & (time <= begin + ramp)
                values[moving] = (low if rising else high) + (end_value - (low if rising else high)) * (time[moving] - begin) / ramp
                values[time > begin + ramp] = end_value
            waves[pin] = values
    return waves


def setup(rise_at=10e-6, fall_at=20e-6):
    return {"edge_ns": 50.0, "cload_ff": 10.0, "rise_at_ns": rise_at * 1e9, "fall_at_ns": fall_at * 1e9}


def as_lists(waves):
    return {name: list(values) for name, values in waves.items()}


# Inputs

def test_stages_from_names_and_counts():
    assert chain_sta.parse_stages("scl_buf_1*5") == ["scl_buf_1"] * 5
    assert chain_sta.parse_stages("scl_buf_1,scl_sfbuf_1 * 2") == ["scl_buf_1", "scl_sfbuf_1", "scl_sfbuf_1"]


@pytest.mark.parametrize("text", ["", "scl_buf_1*0", "scl_buf_1*-1", "1cell", "scl_buf_1,,scl_tie", "scl buf"])
def test_garbled_stages_fail(text):
    with pytest.raises(ChainError):
        chain_sta.parse_stages(text)


def test_setup_reads_back():
    values = chain_sta.read_setup(case("setup_tt.txt"))
    print(f"setup {values}")
    assert values == {"edge_ns": 50.0, "cload_ff": 10.0, "rise_at_ns": 10000.0, "fall_at_ns": 20000.0}


@pytest.mark.parametrize("text", ["", "edge_ns = 50\ncload_ff = 10\nrise_at_ns = 1", "edge_ns = 5O\ncload_ff = 10\nrise_at_ns = 1\nfall_at_ns = 2",
                                  "edge_ns = 0\ncload_ff = 10\nrise_at_ns = 1\nfall_at_ns = 2",
                                  "edge_ns = 50\ncload_ff = 10\nrise_at_ns = 2\nfall_at_ns = 1",
                                  "edge_ns = nan\ncload_ff = 10\nrise_at_ns = 1\nfall_at_ns = 2"])
def test_garbled_setup_fails(text):
    with pytest.raises(ChainError):
        chain_sta.read_setup(text)


def waves_text(rows, names=("time", "v(A)", "v(A_N)")):
    return " ".join(names) + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n"


def test_waves_read_back():
    waves = chain_sta.read_waves(waves_text([(0, 1, 2), (1, 3, 4)]), ["A", "A_N"])
    assert waves == {"time": [0.0, 1.0], "A": [1.0, 3.0], "A_N": [2.0, 4.0]}


@pytest.mark.parametrize("text", ["", waves_text([(0, 1, 2)]), waves_text([(0, 1, 2), (1, 3, "x")]),
                                  waves_text([(0, 1, 2), (1, 3)]), waves_text([(1, 1, 2), (0, 3, 4)]),
                                  waves_text([(0, 1, 2), (1, 3, 4)], ("time", "v(A)", "v(B)")),
                                  waves_text([(0, 1, 2), (1, 3, "nan")])])
def test_garbled_waves_fail(text):
    with pytest.raises(ChainError):
        chain_sta.read_waves(text, ["A", "A_N"])


# Measurement of the simulated chain

def test_crossings_and_slews_of_a_synthetic_chain():
    waves = synthetic_chain(3, 200e-9, 300e-9, 420e-9)
    found = chain_sta.measure_chain(as_lists(waves), setup(), 3, (0.2, 0.8))
    for edge in ("rise", "fall"):
        steps = np.diff(found[edge]["crossings"])
        print(f"{edge}: crossings {found[edge]['crossings'][0]:.2f} ns and steps {steps}")
        assert steps == pytest.approx([200.0] * 3, abs=0.05)
        assert found[edge]["slews"][2]["s2"] == pytest.approx(300.0 if edge == "rise" else 420.0, rel=1e-3)
        assert found[edge]["slews"][2]["s2_n"] == pytest.approx(420.0 if edge == "rise" else 300.0, rel=1e-3)
    assert found["rise"]["slews"][0]["A"] == pytest.approx(30.0, rel=1e-3)


def test_a_late_falling_pin_moves_the_crossing():
    plain = chain_sta.measure_chain(as_lists(synthetic_chain(2, 200e-9, 300e-9, 300e-9)), setup(), 2, (0.2, 0.8))
    late = chain_sta.measure_chain(as_lists(synthetic_chain(2, 200e-9, 300e-9, 300e-9, skew=100e-9)), setup(), 2, (0.2, 0.8))
    print(f"crossings {plain['rise']['crossings']} and {late['rise']['crossings']}")
    assert late["rise"]["crossings"][1] - plain["rise"]["crossings"][1] == pytest.approx(50.0, abs=0.05)


def test_a_chain_that_never_switches_fails():
    waves = synthetic_chain(2, 200e-9, 300e-9, 300e-9)
    waves["s1"] = np.full_like(waves["time"], SWING[0])
    with pytest.raises(ChainError):
        chain_sta.measure_chain(as_lists(waves), setup(), 2, (0.2, 0.8))


# The report of sta

def test_recorded_report_reads_all_four_paths():
    print("reading the recorded tt report")
    paths = chain_sta.read_report(case("report_tt.rpt"))
    assert paths["max", "rise"][-1][:3] == ("Y", "rise", pytest.approx(1108.611))
    assert paths["max", "fall"][-1][:3] == ("Y", "fall", pytest.approx(1092.971))
    assert paths["min", "rise"][-1][2] == pytest.approx(1069.966)
    assert paths["min", "fall"][-1][2] == pytest.approx(1059.064)
    assert paths["max", "rise"][1][0] == "x1/Y_N" and paths["max", "rise"][1][3] == pytest.approx(409.913)


@pytest.mark.parametrize("name", ["report_truncated.rpt", "report_garbled.rpt", "report_warning.rpt",
                                  "report_wrong_edge.rpt"])
def test_bad_report_fails(name):
    print(f"refusing {name}")
    with pytest.raises(ChainError):
        chain_sta.read_report(case(name))


def test_empty_report_fails():
    with pytest.raises(ChainError):
        chain_sta.read_report("")


# Comparison

def test_error_just_under_and_over_five_percent():
    chain = {"rise": 1000.0, "fall": 1000.0}
    assert chain_sta.error_pct(chain, {"rise": 1049.9, "fall": 1000.0}) == pytest.approx(4.99)
    assert chain_sta.error_pct(chain, {"rise": 1050.1, "fall": 1000.0}) == pytest.approx(5.01)
    assert chain_sta.error_pct(chain, {"rise": 1000.0, "fall": 950.1}) == pytest.approx(4.99)
    assert chain_sta.error_pct(chain, {"rise": 1000.0, "fall": 949.9}) == pytest.approx(5.01)


def test_error_takes_the_larger_edge_in_both_orders():
    assert chain_sta.error_pct({"rise": 800.0, "fall": 1000.0}, {"rise": 840.0, "fall": 1020.0}) == pytest.approx(5.0)
    assert chain_sta.error_pct({"rise": 1000.0, "fall": 800.0}, {"rise": 1020.0, "fall": 840.0}) == pytest.approx(5.0)


def test_error_is_relative_to_the_chain():
    assert chain_sta.error_pct({"rise": 800.0, "fall": 800.0}, {"rise": 1000.0, "fall": 800.0}) == pytest.approx(25.0)


def test_bracket_inside_and_just_outside_on_either_side():
    chain = {"rise": 1000.0, "fall": 1000.0}
    assert chain_sta.bracket_pct(chain, {"rise": 980.0, "fall": 990.0}, {"rise": 1030.0, "fall": 1005.0}) == pytest.approx(0.5)
    assert chain_sta.bracket_pct(chain, {"rise": 1000.1, "fall": 990.0}, {"rise": 1030.0, "fall": 1010.0}) == pytest.approx(-0.01)
    assert chain_sta.bracket_pct(chain, {"rise": 990.0, "fall": 990.0}, {"rise": 1030.0, "fall": 999.9}) == pytest.approx(-0.01)
    assert chain_sta.bracket_pct(chain, {"rise": 990.0, "fall": 990.0}, {"rise": 999.9, "fall": 1030.0}) == pytest.approx(-0.01)


def path(*points):
    return [("A", "rise", 0.0, 30.0)] + list(points)


def test_stage_error_takes_the_worst_stage_arc_in_both_orders():
    measured = {edge: {"crossings": [0.0, 200.0, 400.0]} for edge in ("rise", "fall")}
    good = {(bound, edge): path(("Y", edge, 200.0 + (4.0 if bound == "max" else -2.0), 1.0))
            for bound in ("max", "min") for edge in ("rise", "fall")}
    bad = dict(good)
    bad["min", "fall"] = path(("Y", "fall", 189.0, 1.0))
    print("stages 2% and 5.5% off")
    assert chain_sta.stage_error_pct(measured, [good, bad]) == pytest.approx(5.5)
    assert chain_sta.stage_error_pct(measured, [bad, good]) == pytest.approx(5.5)
    assert chain_sta.stage_error_pct(measured, [good, good]) == pytest.approx(2.0)


def test_slew_error_compares_each_stage_output_with_its_own_pin():
    measured = {edge: {"slews": [{"A": 30.0, "A_N": 30.0}, {"Y": 300.0, "Y_N": 400.0}]} for edge in ("rise", "fall")}
    paths = {("max", "rise"): path(("x1/Y_N", "fall", 200.0, 420.0), ("Y", "fall", 200.0, 420.0)),
             ("max", "fall"): path(("x1/Y", "rise", 200.0, 297.0), ("Y", "rise", 200.0, 297.0))}
    assert chain_sta.slew_error_pct(measured, paths) == pytest.approx(5.0)
    paths["max", "rise"] = path(("x1/Y", "fall", 200.0, 420.0))
    assert chain_sta.slew_error_pct(measured, paths) == pytest.approx(40.0)


# Liberty and configuration

THRESHOLDS = ("slew_lower_threshold_pct_rise : {0}; slew_lower_threshold_pct_fall : {1};"
              " slew_upper_threshold_pct_rise : {2}; slew_upper_threshold_pct_fall : {3};")


def test_slew_shares_of_the_committed_liberty():
    assert chain_sta.slew_shares([(ROOT / "lib" / "sg13g2_scl_tt.lib").read_text()]) == (0.2, 0.8)


@pytest.mark.parametrize("texts", [[THRESHOLDS.format(20, 30, 80, 80)], [THRESHOLDS.format(20, 20, 80, 70)],
                                   ["slew_lower_threshold_pct_rise : 20;"], [],
                                   [THRESHOLDS.format(20, 20, 80, 80), THRESHOLDS.format(10, 10, 90, 90)],
                                   [THRESHOLDS.format(80, 80, 20, 20)]])
def test_unequal_missing_or_reversed_slew_thresholds_fail(texts):
    with pytest.raises(ChainError):
        chain_sta.slew_shares(texts)


def test_pin_capacitances_of_the_committed_liberty():
    found = chain_sta.pin_capacitances([(ROOT / "lib" / "sg13g2_scl_tt.lib").read_text()], {"scl_buf_1", "scl_sfbuf_1"})
    print(f"pin capacitances {found}")
    assert 1 < found["scl_buf_1", "A"] < 10 and 1 < found["scl_sfbuf_1", "A_N"] < 10


def test_a_missing_pin_capacitance_fails():
    text = "library (x) {\n  cell (scl_buf_1) {\n    pin (A) {\n      capacitance : 4.4;\n    }\n  }\n}\n"
    with pytest.raises(ChainError, match="A_N"):
        chain_sta.pin_capacitances([text], {"scl_buf_1"})


def test_stage_setups_take_the_chain_slews_and_next_pins():
    measured = chain_sta.measure_chain(as_lists(synthetic_chain(2, 400e-9, 300e-9, 420e-9)), setup(), 2, (0.2, 0.8))
    capacitances = {("scl_buf_1", "A"): 4.4, ("scl_buf_1", "A_N"): 4.2}
    (first_slews, first_loads), (second_slews, second_loads) = chain_sta.stage_setups(
        ["scl_buf_1", "scl_buf_1"], measured, capacitances, 10.0)
    assert first_loads == {"Y": 4.4, "Y_N": 4.2} and second_loads == {"Y": 10.0, "Y_N": 10.0}
    assert second_slews["A"] == pytest.approx((300.0, 420.0), rel=1e-3)
    assert second_slews["A_N"] == pytest.approx((300.0, 420.0), rel=1e-3)


def test_corner_and_its_liberty_come_from_the_configuration():
    entry = chain_sta.corner_entry("signoff/sg13g2_scl.toml", "ss")
    assert [path.name for path in chain_sta.corner_liberties(entry)] == ["sg13g2_scl_ss.lib"]
    for corner in ("nokit", ""):
        with pytest.raises(ChainError):
            chain_sta.corner_entry("signoff/sg13g2_scl.toml", corner)
    with pytest.raises(ChainError):
        chain_sta.corner_entry("signoff/nokit.toml", "tt")
    with pytest.raises(ChainError):
        chain_sta.corner_liberties({"name": "tt", "lib": ["lib/nokit_*.lib"]})


def test_netlist_chains_the_stages():
    text = chain_sta.verilog_netlist(["scl_buf_1", "scl_sfbuf_1", "scl_buf_1"])
    assert "scl_buf_1 x1 (.A(A), .A_N(A_N), .Y(s1), .Y_N(s1_n));" in text
    assert "scl_sfbuf_1 x2 (.A(s1), .A_N(s1_n), .Y(s2), .Y_N(s2_n));" in text
    assert "scl_buf_1 x3 (.A(s2), .A_N(s2_n), .Y(Y), .Y_N(Y_N));" in text
    assert "wire" not in chain_sta.verilog_netlist(["scl_buf_1"])


# The whole post script, with sta

def write_run(folder, waves, setup_text):
    nets = [net for pair in chain_sta.chain_nets(3) for net in pair]
    rows = zip(waves["time"], *(waves[net] for net in nets))
    (folder / chain_sta.WAVES_FILE).write_text(waves_text(list(rows), ["time"] + [f"v({net})" for net in nets]))
    (folder / chain_sta.SETUP_FILE).write_text(setup_text)


def run_script(folder, corner="tt", iref="1e-08", stages="scl_buf_1*3"):
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_CORNER=corner, SIGNOFF_IREF=iref)
    return subprocess.run([sys.executable, str(SCRIPT), "--stages", stages], cwd=ROOT, env=env, capture_output=True,
                          text=True, timeout=600)


@pytest.mark.skipif(shutil.which("sta") is None, reason="sta is not on PATH")
def test_script_runs_sta_on_the_tt_liberty(tmp_path):
    print("running the post script with sta at tt on a synthetic chain of three")
    write_run(tmp_path, synthetic_chain(3, 200e-9, 300e-9, 420e-9), case("setup_tt.txt"))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    figures = {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}
    print(figures)
    assert figures["chain_rise_ns"] == pytest.approx(600.0, abs=0.1)
    chain = {edge: figures[f"chain_{edge}_ns"] for edge in ("rise", "fall")}
    longest = {edge: figures[f"sta_{edge}_ns"] for edge in ("rise", "fall")}
    shortest = {edge: figures[f"sta_min_{edge}_ns"] for edge in ("rise", "fall")}
    assert figures["sta_error_pct"] == pytest.approx(chain_sta.error_pct(chain, longest), abs=2e-3)
    assert figures["sta_bracket_pct"] == pytest.approx(chain_sta.bracket_pct(chain, shortest, longest), abs=2e-3)
    assert {"slew_error_pct", "stage_error_pct"} <= set(figures)
    assert (tmp_path / "chain_sta_stage3.rpt").is_file()


@pytest.mark.parametrize("corner, iref, setup_name", [("nokit", "1e-08", "setup_tt.txt"), ("tt", "1e-09", "setup_tt.txt"),
                                                      ("tt", "1e-08", None)])
def test_script_refuses_bad_inputs(tmp_path, corner, iref, setup_name):
    print(f"refusing corner {corner}, IREF {iref}, setup {setup_name}")
    write_run(tmp_path, synthetic_chain(3, 200e-9, 300e-9, 420e-9), case("setup_tt.txt"))
    if setup_name is None:
        (tmp_path / chain_sta.SETUP_FILE).unlink()
    result = run_script(tmp_path, corner, iref)
    assert result.returncode != 0
    assert result.stdout.startswith("Error:")
    assert "sta_error_pct" not in result.stdout


# Driver waveform

def test_driver_waveform_of_straight_edges_is_straight():
    waves = synthetic_chain(3, 200e-9, 300e-9, 300e-9)
    points = driver_waveform.waveform(as_lists(waves), setup(), 3, 2)
    print(f"waveform {points}")
    assert points[0] == [0.0, 0.0] and points[-1][1] == 1.0
    for time, share in points[1:-1]:
        assert time == pytest.approx((share - driver_waveform.ENDS[0]) / 0.6, abs=2e-3)


def test_driver_waveform_is_the_mean_of_both_pins():
    waves = synthetic_chain(3, 200e-9, 300e-9, 300e-9, skew=100e-9)
    points = dict((share, time) for time, share in driver_waveform.waveform(as_lists(waves), setup(), 3, 2))
    print(f"with the falling pin 100 ns late: {points}")
    assert points[0.8] - points[0.2] == pytest.approx(1.0, abs=1e-3)
    assert points[0.5] - points[0.2] == pytest.approx(0.5, abs=1e-3)


@pytest.mark.parametrize("stage", [0, 4])
def test_driver_waveform_of_a_stage_outside_the_chain_fails(stage):
    with pytest.raises(driver_waveform.ChainError):
        driver_waveform.waveform(as_lists(synthetic_chain(3, 200e-9, 300e-9, 300e-9)), setup(), 3, stage)


def test_driver_waveform_of_a_pin_that_never_moves_fails():
    waves = synthetic_chain(3, 200e-9, 300e-9, 300e-9)
    waves["s2_n"] = np.full_like(waves["time"], SWING[1])
    with pytest.raises(driver_waveform.ChainError):
        driver_waveform.waveform(as_lists(waves), setup(), 3, 2)
