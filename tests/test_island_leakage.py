# Island leakage bench tests
import importlib.util
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "island_leakage.py"
CASES = Path(__file__).parent / "cases" / "leakage"
CONFIG = ROOT / "signoff" / "sg13g2_scl.toml"
EDGES = ROOT / "benches" / "scl_buf_1_edges.sp"
TEST_CONFIG = CASES / "config.toml"

spec = importlib.util.spec_from_file_location("island_leakage", SCRIPT)
leakage = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leakage)

needs_ngspice = pytest.mark.skipif(not shutil.which("ngspice") or "PDK_ROOT" not in os.environ,
                                   reason="ngspice or the kit is not installed")


def models():
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"


CORNERS = {"tt": ("tt", 25, 1.2, 0.154), "ss": ("ss", 125, 1.08, 0.206)}


def signoff_folder(tmp_path, junction=None, mos=True, corner="tt", hold=5e-6):
    """A run folder with a header as signoff writes it, at 10 nA."""
    process, temp, vdd, vsw = CORNERS[corner]
    folder = tmp_path / "run"
    folder.mkdir()
    lines = [f"* {corner} test header"]
    if mos:
        lines.append(f".lib {models() / 'cornerMOSlv.lib'} mos_{process}")
    lines.append(f".include {junction}" if junction else f".lib {models() / 'cornerDIO.lib'} dio_{process}")
    lines += [f".temp {temp}", f".param vdd={vdd}", f".param vsw={vsw}", ".param iref=1e-08", f".param hold={hold}"]
    (folder / "header.spice").write_text("\n".join(lines) + "\n")
    shutil.copy(CASES / "scl_buf_1.spice", folder / "cells.spice")
    return folder


def stimulus_copy(folder):
    """The edges deck with the test netlist's fixture in place of the library's."""
    library = leakage.circuit_lines(leakage.fixture_text(CONFIG, "scl_buf_1"))
    own = leakage.circuit_lines(leakage.fixture_text(TEST_CONFIG, "scl_buf_1"))
    text = EDGES.read_text()
    assert "\n".join(library) in text, "the edges deck does not hold the library's fixture"
    path = folder.parent / "edges.sp"
    path.write_text(text.replace("\n".join(library), "\n".join(own)))
    return path


def bench(folder, islands, netlist=None, corner="tt"):
    """Run the bench as signoff does and return its exit status and output."""
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(netlist or folder / "cells.spice"), "SIGNOFF_CORNER": corner}
    env.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "scl_buf_1", "--config", str(TEST_CONFIG),
                           "--islands", str(islands), "--stimulus", str(stimulus_copy(folder))],
                          cwd=ROOT, env=env, capture_output=True, text=True)
    print(done.stderr.strip())
    return done.returncode, done.stdout, done.stderr


def printed(stdout):
    values = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        values[name.strip()] = float(value)
    return values


# Runs in ngspice

@needs_ngspice
def test_bench_reads_a_known_leakage_back(tmp_path):
    print("running the bench with a fixed-current junction on two unequal islands")
    status, stdout, _ = bench(signoff_folder(tmp_path, junction=CASES / "known_junction.lib"),
                              CASES / "unequal.islands.json")
    assert status == 0
    values = printed(stdout)
    assert values["leak_y_pa"] == pytest.approx(2 * 6.0 + 0.5 * 11.0, rel=1e-3)
    assert values["leak_y_n_pa"] == pytest.approx(2 * 2.0 + 0.5 * 6.0, rel=1e-3)
    assert values["leak_total_pa"] == pytest.approx(24.5, rel=1e-3)
    assert 5 < values["swing_ut"] < 7


def lone_junction_pa(folder, bias):
    """Leakage of one ddnwpsub of the first test island, alone at a reverse bias, at ss."""
    deck = folder / "lone.sp"
    deck.write_text("\n".join([
        "lone island junction", f".lib {models() / 'cornerDIO.lib'} dio_ss", ".temp 125",
        f".option gmin={leakage.GMIN}", f"Vbias nw 0 {bias}", "Xjunction nw 0 ddnwpsub w=4u l=1.5u",
        ".control", "op", 'echo "lone $&i(Vbias)"', ".endc", ".end"]) + "\n")
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env=os.environ | {"PDK": "ihp-sg13g2"})
    words = [line.split() for line in done.stdout.splitlines() if line.startswith("lone ")]
    assert done.returncode == 0 and len(words) == 1, done.stdout + done.stderr
    return -1e12 * float(words[0][1])


@needs_ngspice
def test_bench_reads_the_kit_junction_between_its_bias_bounds(tmp_path):
    print("running the bench at ss with the kit's ddnwpsub")
    folder = signoff_folder(tmp_path, corner="ss")
    status, stdout, _ = bench(folder, CASES / "unequal.islands.json", corner="ss")
    assert status == 0
    low, high = lone_junction_pa(folder, 1.08 - 0.206 - 0.01), lone_junction_pa(folder, 1.08)
    print(f"lone junction: {low:.3f} pA at the low level, {high:.3f} pA at VDD")
    assert 10 < low < high
    assert low <= printed(stdout)["leak_y_pa"] <= high


@needs_ngspice
def test_bench_leaves_out_the_simulator_conductance(tmp_path):
    print("running the bench at tt, where the kit's junction leaks far under 0.1 pA")
    status, stdout, _ = bench(signoff_folder(tmp_path, hold=5e-5), CASES / "unequal.islands.json")
    assert status == 0
    assert abs(printed(stdout)["leak_total_pa"]) < 0.1


@needs_ngspice
def test_bench_takes_area_and_edge_of_a_notched_island(tmp_path):
    print("running the bench on an L-shaped island")
    status, stdout, _ = bench(signoff_folder(tmp_path, junction=CASES / "known_junction.lib"),
                              CASES / "l_shape.islands.json")
    assert status == 0
    assert printed(stdout)["leak_y_pa"] == pytest.approx(2 * 5.0 + 0.5 * 10.0, rel=1e-3)


@needs_ngspice
def test_bench_fails_on_a_failed_simulation(tmp_path):
    print("running the bench with a header that loads no MOS models")
    status, stdout, stderr = bench(signoff_folder(tmp_path, junction=CASES / "known_junction.lib", mos=False),
                                   CASES / "unequal.islands.json")
    assert status != 0
    assert stdout == ""
    assert "Error:" in stderr


def test_bench_fails_without_island_record(tmp_path):
    status, stdout, stderr = bench(signoff_folder(tmp_path), tmp_path / "absent.islands.json")
    assert status != 0 and stdout == ""
    assert "no island record" in stderr


def test_bench_fails_without_netlist(tmp_path):
    status, stdout, stderr = bench(signoff_folder(tmp_path), CASES / "unequal.islands.json",
                                   netlist=tmp_path / "absent.spice")
    assert status != 0 and stdout == ""
    assert "no netlist" in stderr


def test_bench_fails_on_a_net_missing_from_the_netlist(tmp_path):
    status, stdout, stderr = bench(signoff_folder(tmp_path), CASES / "foreign_net.islands.json")
    assert status != 0 and stdout == ""
    assert "Z_OUT is not in .subckt scl_buf_1" in stderr


def test_bench_fails_on_a_garbled_island_record(tmp_path):
    status, stdout, stderr = bench(signoff_folder(tmp_path), CASES / "garbled.islands.json")
    assert status != 0 and stdout == ""
    assert "is no JSON" in stderr


# The island record

def island_record(tmp_path, **changes):
    record = json.loads((CASES / "unequal.islands.json").read_text())
    record["islands"][0].update(changes)
    path = tmp_path / "changed.islands.json"
    path.write_text(json.dumps(record))
    return path


def test_rectangle_just_inside_the_tolerance_is_read(tmp_path):
    islands = leakage.read_islands(island_record(tmp_path, area_um2=6.0 * (1 + 0.9e-3)), "scl_buf_1")
    assert islands[0]["width_um"] == pytest.approx(4.0)
    assert islands[0]["length_um"] == pytest.approx(1.5)


@pytest.mark.parametrize("changes, message", [
    ({"area_um2": 6.0 * (1 + 1.1e-3)}, "outside its bounding box"),
    ({"area_um2": 6.0 * (1 - 1.1e-3)}, "is a rectangle of"),
    ({"perimeter_um": 11.0 * (1 - 1.1e-3)}, "less than its bounding box"),
    ({"perimeter_um": 11.0 * (1 + 1.1e-3)}, "is a rectangle of"),
    ({"corners": 5}, "not an even count"),
    ({"corners": True}, "not an even count"),
    ({"bbox_um": [5.0, 3.5, 1.0, 5.0]}, "empty bounding box"),
    ({"bbox_um": [1.0, 3.5, 5.0]}, "four numbers"),
    ({"area_um2": "6"}, "no finite number"),
    ({"net": ""}, "has no net"),
])
def test_island_record_refuses_a_garbled_island(tmp_path, changes, message):
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.read_islands(island_record(tmp_path, **changes), "scl_buf_1")


def test_island_record_refuses_another_cell():
    with pytest.raises(leakage.LeakageError, match="no island record of scl_tap"):
        leakage.read_islands(CASES / "unequal.islands.json", "scl_tap")


def test_island_record_refuses_a_cell_without_islands(tmp_path):
    path = tmp_path / "none.islands.json"
    path.write_text(json.dumps({"cell": "scl_buf_1", "islands": []}))
    with pytest.raises(leakage.LeakageError, match="names no island"):
        leakage.read_islands(path, "scl_buf_1")


# The netlist and the deck

def test_netlist_gets_one_junction_per_island():
    islands = leakage.read_islands(CASES / "unequal.islands.json", "scl_buf_1")
    text = leakage.netlist_with_islands((CASES / "scl_buf_1.spice").read_text(), "scl_buf_1", islands, "VSS")
    body = text.split(".subckt scl_buf_1", 1)[1].split(".ends", 1)[0]
    assert "Vleak_0 Y island_leak_0 0" in body
    assert "Xleak_0 island_leak_0 VSS ddnwpsub w=4u l=1.5u ab=6e-12 pb=1.1e-05" in body
    assert "Xleak_1 island_leak_1 VSS ddnwpsub w=2u l=1u ab=2e-12 pb=6e-06" in body


def test_netlist_refuses_a_missing_substrate():
    islands = leakage.read_islands(CASES / "unequal.islands.json", "scl_buf_1")
    with pytest.raises(leakage.LeakageError, match="substrate net SUB"):
        leakage.netlist_with_islands((CASES / "scl_buf_1.spice").read_text(), "scl_buf_1", islands, "SUB")


def test_netlist_refuses_a_missing_subcircuit():
    with pytest.raises(leakage.LeakageError, match="no .subckt scl_buf_2"):
        leakage.netlist_with_islands((CASES / "scl_buf_1.spice").read_text(), "scl_buf_2", [], "VSS")


def test_stimulus_drops_the_deck_copy_of_the_fixture():
    fixture = leakage.fixture_text(CONFIG, "scl_buf_1")
    lines = leakage.stimulus(EDGES.read_text(), fixture)
    assert not any(line.startswith("Vfx_dd") for line in lines)
    assert any(line.startswith("Xdut ") for line in lines)


def test_stimulus_refuses_a_deck_without_the_fixture():
    fixture = leakage.fixture_text(CONFIG, "scl_buf_1").replace("{4*iref}", "{5*iref}")
    with pytest.raises(leakage.LeakageError, match="does not hold the configuration's fixture"):
        leakage.stimulus(EDGES.read_text(), fixture)


def test_fixture_text_refuses_a_cell_without_fixture():
    with pytest.raises(leakage.LeakageError, match="gives scl_tap no fixture"):
        leakage.fixture_text(CONFIG, "scl_tap")


# Figures

RAW = {"y_low_start": 1.0, "y_high_early": 1.2, "y_high": 1.2, "y_low": 1.0, "u_t": 0.025,
       "idd_high": 10e-9, "idd_low": 10e-9, "vbn": 0.1, "drift_limit": 1e-3,
       "leak_0_high": 3e-12, "leak_0_low": 1e-12, "leak_1_high": 1e-12, "leak_1_low": 2e-12}
ISLANDS = [{"net": "Y"}, {"net": "Y_N"}]


def test_figures_take_the_greater_state():
    out = leakage.figures(RAW, ISLANDS)
    assert out["swing_ut"] == pytest.approx(8.0)
    assert out["leak_y_pa"] == pytest.approx(3.0)
    assert out["leak_y_n_pa"] == pytest.approx(2.0)
    assert out["leak_total_pa"] == pytest.approx(4.0)


def test_figures_take_the_greater_state_in_the_other_order():
    swapped = RAW | {"leak_0_high": 1e-12, "leak_0_low": 3e-12, "leak_1_high": 2e-12, "leak_1_low": 1e-12,
                     "idd_high": 9e-9, "idd_low": 11e-9}
    out = leakage.figures(swapped, ISLANDS)
    assert out["leak_y_pa"] == pytest.approx(3.0)
    assert out["leak_y_n_pa"] == pytest.approx(2.0)
    assert out["leak_total_pa"] == pytest.approx(4.0)
    assert out["idd_na"] == pytest.approx(11.0)
    assert leakage.figures(RAW | {"idd_high": 11e-9, "idd_low": 9e-9}, ISLANDS)["idd_na"] == pytest.approx(11.0)


def test_figures_accept_a_drift_just_inside_the_limit():
    out = leakage.figures(RAW | {"y_low": 1.0 + 0.99e-3}, ISLANDS)
    assert out["drift_mv"] == pytest.approx(0.99)


def test_figures_refuse_a_drift_just_past_the_limit():
    with pytest.raises(leakage.LeakageError, match="has not settled"):
        leakage.figures(RAW | {"y_low": 1.0 + 1.01e-3}, ISLANDS)


def test_figure_names_stay_apart_for_two_islands_on_one_net():
    out = leakage.figures(RAW, [{"net": "Y"}, {"net": "Y"}])
    assert {"leak_y_pa", "leak_y_2_pa"} <= set(out)


def test_results_read_a_clean_log():
    log = "y_low               =  8.798780e-01\nisland_leakage_y_low = 8.7987802310e-01\n"
    assert leakage.results(log, ["y_low"]) == {"y_low": 0.87987802310}


@pytest.mark.parametrize("log, message", [
    ("island_leakage_y_low = 0.9\nError: unknown subckt\n", "ngspice: Error"),
    ("island_leakage_y_low = 0.9\nisland_leakage_y_low = 0.9\n", "printed twice"),
    ("island_leakage_y_low = abc\n", "no number"),
    ("island_leakage_y_low = nan\n", "no finite number"),
    ("y_low = 0.9\n", "gave no y_low"),
])
def test_results_refuse_a_bad_log(log, message):
    with pytest.raises(leakage.LeakageError, match=message):
        leakage.results(log, ["y_low"])


# The follower buffer, whose islands sit on its inner nets YC and YC_N

LIBRARY_SCL = ROOT / "signoff" / "sg13g2_scl.cells.toml"


def follower_bench(folder, islands):
    """Run the bench on scl_sfbuf_1 with its own edges deck, whose fixture is the library's."""
    shutil.copy(CASES / "scl_sfbuf_1.spice", folder / "cells.spice")
    config = folder.parent / "sfbuf.toml"
    fixture = leakage.fixture_text(LIBRARY_SCL, "scl_buf_1")
    config.write_text(f'[[cell]]\nname = "scl_sfbuf_1"\nfixture = """{fixture}"""\n')
    env = os.environ | {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
                        "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt"}
    env.pop("SPICE_USERINIT_DIR", None)
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "scl_sfbuf_1", "--config", str(config),
                           "--islands", str(islands)], cwd=ROOT, env=env, capture_output=True, text=True)
    print(done.stderr.strip())
    return done.returncode, done.stdout, done.stderr


@needs_ngspice
def test_bench_reads_a_known_leakage_on_inner_nets(tmp_path):
    print("running the bench on scl_sfbuf_1 with a fixed-current junction on YC and YC_N")
    folder = signoff_folder(tmp_path, junction=CASES / "known_junction.lib")
    status, stdout, _ = follower_bench(folder, CASES / "sfbuf_inner.islands.json")
    assert status == 0
    values = printed(stdout)
    print(values)
    assert values["leak_yc_pa"] == pytest.approx(2 * 6.0 + 0.5 * 11.0, rel=1e-3)
    assert values["leak_yc_n_pa"] == pytest.approx(2 * 2.0 + 0.5 * 6.0, rel=1e-3)
    assert 4 < values["swing_ut"] < 6
    assert 25 < values["idd_na"] < 35
    assert "Xleak_0 island_leak_0 VSS ddnwpsub" in (folder / "islands.spice").read_text()


def test_inner_net_missing_from_the_netlist_fails():
    islands = leakage.read_islands(CASES / "sfbuf_inner.islands.json", "scl_sfbuf_1")
    text = (CASES / "scl_sfbuf_1.spice").read_text().replace("YC_N", "YB_N")
    with pytest.raises(leakage.LeakageError, match="the island net YC_N is not in .subckt scl_sfbuf_1"):
        leakage.netlist_with_islands(text, "scl_sfbuf_1", islands, "VSS")


def test_default_stimulus_follows_the_cell(tmp_path):
    env = os.environ | {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(CASES / "known_junction.lib"),
                        "SIGNOFF_NETLIST": str(CASES / "scl_sfbuf_1.spice")}
    done = subprocess.run([sys.executable, str(SCRIPT), "--cell", "scl_nokit", "--config", str(TEST_CONFIG),
                           "--islands", str(CASES / "sfbuf_inner.islands.json")], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    print(done.stderr.strip())
    assert done.returncode == 1 and "no island record of scl_nokit" in done.stderr
    assert leakage.main.__defaults__ == (None,)
    parser_default = "benches/{cell}_edges.sp"
    assert parser_default in SCRIPT.read_text()
