# Chain against OpenSTA, post script
import importlib.util
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "chain_sta"
SCRIPT = ROOT / "benches" / "chain_sta.py"

# Load the post script as a module
spec = importlib.util.spec_from_file_location("chain_sta", SCRIPT)
chain_sta = importlib.util.module_from_spec(spec)
spec.loader.exec_module(chain_sta)


def case(name):
    return (CASES / name).read_text()


def test_recorded_report_reads_both_edges():
    print("reading the recorded tt report")
    rise, fall = chain_sta.read_report(case("report_tt.rpt"))
    assert rise == pytest.approx(843.7883)
    assert fall == pytest.approx(893.0099)


@pytest.mark.parametrize("name", ["report_truncated.rpt", "report_garbled.rpt", "report_warning.rpt",
                                  "report_wrong_edge.rpt"])
def test_bad_report_fails(name):
    print(f"refusing {name}")
    with pytest.raises(chain_sta.ChainError):
        chain_sta.read_report(case(name))


def test_empty_report_fails():
    with pytest.raises(chain_sta.ChainError):
        chain_sta.read_report("")


def test_error_just_under_and_over_five_percent():
    print("checking the error around 5%")
    assert chain_sta.error_pct(1000.0, 1000.0, 1049.9, 1000.0) == pytest.approx(4.99)
    assert chain_sta.error_pct(1000.0, 1000.0, 1050.1, 1000.0) == pytest.approx(5.01)
    assert chain_sta.error_pct(1000.0, 1000.0, 950.1, 1000.0) == pytest.approx(4.99)
    assert chain_sta.error_pct(1000.0, 1000.0, 949.9, 1000.0) == pytest.approx(5.01)


def test_error_takes_the_larger_edge_in_both_orders():
    print("checking that the larger edge wins")
    assert chain_sta.error_pct(800.0, 1000.0, 840.0, 1020.0) == pytest.approx(5.0)
    assert chain_sta.error_pct(1000.0, 800.0, 1020.0, 840.0) == pytest.approx(5.0)


def test_error_is_relative_to_the_chain():
    # Divide by the simulated delay, not by the STA delay
    assert chain_sta.error_pct(800.0, 800.0, 1000.0, 800.0) == pytest.approx(25.0)


def test_delays_read_back():
    figures = chain_sta.read_delays(case("delays_tt.txt"))
    assert figures["chain_rise_ns"] == pytest.approx(736.967)
    assert figures["chain_fall_ns"] == pytest.approx(815.214)
    assert figures["edge_ns"] == 10 and figures["cload_ff"] == 10


@pytest.mark.parametrize("name", ["delays_empty.txt", "delays_missing.txt", "delays_garbled.txt"])
def test_bad_delays_fail(name):
    print(f"refusing {name}")
    with pytest.raises(chain_sta.ChainError):
        chain_sta.read_delays(case(name))


def test_input_slew_of_a_straight_ramp():
    assert chain_sta.input_slew(10.0, 20.0, 80.0) == pytest.approx(6.0)
    assert chain_sta.input_slew(10.0, 10.0, 90.0) == pytest.approx(8.0)


def test_slew_thresholds_of_the_liberty():
    text = (ROOT / "lib" / "sg13g2_scl_tt.lib").read_text()
    assert chain_sta.slew_thresholds(text) == (20.0, 80.0)


def test_unequal_slew_thresholds_fail():
    text = ("slew_lower_threshold_pct_rise : 20; slew_lower_threshold_pct_fall : 30;"
            " slew_upper_threshold_pct_rise : 80; slew_upper_threshold_pct_fall : 80;")
    with pytest.raises(chain_sta.ChainError):
        chain_sta.slew_thresholds(text)


def test_missing_slew_threshold_fails():
    with pytest.raises(chain_sta.ChainError):
        chain_sta.slew_thresholds("slew_lower_threshold_pct_rise : 20;")


def test_other_corner_is_refused():
    assert chain_sta.liberty_for("tt").name == "sg13g2_scl_tt.lib"
    assert chain_sta.liberty_for("ss").name == "sg13g2_scl_ss.lib"
    with pytest.raises(chain_sta.ChainError):
        chain_sta.liberty_for("ff")


def test_netlist_chains_the_four_stages():
    text = chain_sta.verilog_netlist()
    assert "scl_buf_1 x1 (.A(A), .A_N(A_N), .Y(s1), .Y_N(s1_n));" in text
    assert "scl_sfbuf_1 x2 (.A(s1), .A_N(s1_n), .Y(s2), .Y_N(s2_n));" in text
    assert "scl_buf_1 x3 (.A(s2), .A_N(s2_n), .Y(s3), .Y_N(s3_n));" in text
    assert "scl_sfbuf_1 x4 (.A(s3), .A_N(s3_n), .Y(Y), .Y_N(Y_N));" in text


def run_script(tmp_path, corner, iref="1e-08", delays="delays_tt.txt"):
    if delays:
        shutil.copy(CASES / delays, tmp_path / chain_sta.DELAYS_FILE)
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_CORNER=corner, SIGNOFF_IREF=iref)
    return subprocess.run([sys.executable, str(SCRIPT)], cwd=ROOT, env=env, capture_output=True, text=True,
                          timeout=600)


@pytest.mark.skipif(shutil.which("sta") is None, reason="sta is not on PATH")
def test_script_runs_sta_on_the_tt_liberty(tmp_path):
    print("running the post script with sta at tt")
    result = run_script(tmp_path, "tt")
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(figures) == {"sta_rise_ns", "sta_fall_ns", "sta_error_pct"}
    rise, fall = float(figures["sta_rise_ns"]), float(figures["sta_fall_ns"])
    expected = chain_sta.error_pct(736.967, 815.214, rise, fall)
    assert float(figures["sta_error_pct"]) == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("corner, iref, delays", [("ff", "1e-08", "delays_tt.txt"),
                                                  ("tt", "1e-09", "delays_tt.txt"),
                                                  ("tt", "1e-08", None),
                                                  ("tt", "1e-08", "delays_garbled.txt")])
def test_script_refuses_bad_inputs(tmp_path, corner, iref, delays):
    print(f"refusing corner {corner}, IREF {iref}, delays {delays}")
    result = run_script(tmp_path, corner, iref, delays)
    assert result.returncode != 0
    assert result.stdout.startswith("Error:")
    assert "sta_error_pct" not in result.stdout
