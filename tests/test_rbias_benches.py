# Replica bias power-up and unit-load bench tests
import re
from pathlib import Path

import pytest

from test_benches import CDL, ROOT, circuit_lines, figures, fixture_text, ngspice_cell, run_deck

STARTUP = ROOT / "benches" / "scl_rbias_startup.sp"
UNIT_LOAD = ROOT / "benches" / "unit_load.sp"
RBIAS_CDL = ROOT / "cdl" / "scl_rbias.cdl"
STARTUP_FIGURES = ["startup_current_err_pct", "startup_swing_ut", "startup_settle_share"]
IAMP_LINE = "Iamp VDD IAMP PWL(0 0 {delay} 0 {delay + ramp} {iamp_ratio*iref})"


def both_cells(folder):
    """scl_rbias and scl_buf_1 in one CDL, which run_deck turns into ngspice's form"""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.cdl"
    path.write_text(RBIAS_CDL.read_text() + CDL.read_text())
    return path


def test_ngspice_cell_calls_thick_devices_as_subcircuits():
    print("converting scl_rbias's CDL for ngspice")
    text = ngspice_cell(RBIAS_CDL.read_text(), "scl_rbias")
    assert "\nXMCX CB IREF CB VSS sg13_hv_nmos" in text
    assert "\nXMNA DA IREF SN VSS sg13_hv_nmos" in text
    assert not [line for line in text.splitlines() if line.startswith("M")]


def deck_copy(folder, deck, old, new):
    """A copy of a deck with one line replaced, for a case that the committed deck never carries"""
    text = deck.read_text()
    if text.count(old) != 1:
        raise AssertionError(f"{deck.name} holds {old!r} {text.count(old)} times, not once")
    folder.mkdir(parents=True, exist_ok=True)
    copy = folder / deck.name
    copy.write_text(text.replace(old, new))
    return copy


# The unit load

def test_unit_load_deck_carries_the_configured_fixture():
    print(f"comparing the fixture of {UNIT_LOAD.name}")
    fixture = circuit_lines(fixture_text())
    lines = circuit_lines(UNIT_LOAD.read_text())
    assert fixture and fixture[0] in lines
    start = lines.index(fixture[0])
    assert lines[start:start + len(fixture)] == fixture


def test_unit_load_reads_back_known_capacitors(tmp_path):
    print("unit load at tt, then with 100 fF more on VBN and 50 fF more on VBP")
    names = ["c_vbn_ff", "c_vbp_ff"]
    plain = figures(run_deck(UNIT_LOAD, "tt", tmp_path / "plain"), names)
    marker = "Xload_p A A_N Y_2 Y_N_2 VDD VSS VBN VBP_P scl_buf_1"
    added = deck_copy(tmp_path / "copy", UNIT_LOAD, marker, marker + "\nCknown_n VBN_N VSS 100f\nCknown_p VBP_P VSS 50f")
    loaded = figures(run_deck(added, "tt", tmp_path / "loaded"), names)
    print(f"plain {plain}, loaded {loaded}")
    assert 20 < plain["c_vbn_ff"] < 60 and 10 < plain["c_vbp_ff"] < 40
    assert loaded["c_vbn_ff"] - plain["c_vbn_ff"] == pytest.approx(100, rel=0.01)
    assert loaded["c_vbp_ff"] - plain["c_vbp_ff"] == pytest.approx(50, rel=0.01)


# Power-up

@pytest.mark.parametrize("order", [1, 2])
def test_startup_deck_powers_up_in_each_order(tmp_path, order):
    print(f"power-up at tt and 100 nA in order {order}, on the schematics")
    cells = both_cells(tmp_path / "cells")
    log = run_deck(STARTUP, "tt", tmp_path / "run", cells, "scl_rbias", iref=1e-7, order=order)
    got = figures(log, STARTUP_FIGURES)
    print(got)
    assert abs(got["startup_current_err_pct"]) < 5
    assert 5.5 < got["startup_swing_ut"] < 6.5
    assert 0 <= got["startup_settle_share"] < 0.25


def test_startup_deck_reads_a_dead_bias_as_a_current_miss(tmp_path):
    print("power-up at tt and 100 nA with IAMP left open, on the schematics")
    cells = both_cells(tmp_path / "cells")
    dead = deck_copy(tmp_path / "copy", STARTUP, IAMP_LINE, "Iamp VDD IAMP 0")
    got = figures(run_deck(dead, "tt", tmp_path / "run", cells, "scl_rbias", iref=1e-7), STARTUP_FIGURES)
    print(got)
    assert got["startup_current_err_pct"] < -90


def test_startup_deck_feeds_iamp_from_the_iref_generator():
    print("reading the current sources of the power-up deck")
    text = STARTUP.read_text()
    sources = {line.split()[0]: line for line in text.splitlines() if re.match(r"I(ref|amp)\s", line)}
    assert sources["Iamp"] == IAMP_LINE
    assert sources["Iref"] == "Iref VDD IREF PWL(0 0 {delay} 0 {delay + ramp} {iref})"


@pytest.mark.parametrize("vbn_share, vbp_share", [(0.3, 0.1), (0.1, 0.3)])
def test_startup_deck_times_the_later_rail(tmp_path, vbn_share, vbp_share):
    print(f"ideal rails that settle at {vbn_share} (VBN) and {vbp_share} (VBP) of the hold")
    rails = (f"Vbn_step VBN VSS PWL(0 0.19 {{ramp + {vbn_share}*hold}} 0.19 {{ramp + {vbn_share}*hold + 1n}} 0.2095)\n"
             f"Vbp_step VBP VSS PWL(0 0.90 {{ramp + {vbp_share}*hold}} 0.90 {{ramp + {vbp_share}*hold + 1n}} 0.9414)")
    copy = deck_copy(tmp_path / "copy", STARTUP, "Xbias IREF IAMP VREF VBN VBP VDD VSS scl_rbias", rails)
    got = figures(run_deck(copy, "tt", tmp_path / "run", CDL, "scl_buf_1", iref=1e-7), STARTUP_FIGURES)
    print(got)
    assert got["startup_settle_share"] == pytest.approx(max(vbn_share, vbp_share), abs=2e-3)
