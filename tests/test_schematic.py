# Schematic CDL tests

import importlib.util
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as db
import pytest

import sizing
from scl.cells import buf_1, tap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "cdl"
WRITER = ROOT / "schematic" / "write_cdl.py"
HDL21_PYTHON = ROOT / "build" / "venv-hdl21" / "bin" / "python"
VARIANT_SIGNOFF = ROOT / "signoff" / "sg13g2_scl_variants.toml"

CELLS = ("scl_buf_1", "scl_tap")
PORTS = {
    "scl_buf_1": ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"],
    "scl_tap": ["VDD", "VSS", "VBN", "VBP"],
}

# Devices as kind, nets (d g s b), W and L in um
DEVICES = {
    "scl_buf_1": {
        "MT1": ("sg13_lv_nmos", ("TAIL", "VBN", "TAIL1", "VSS"), 0.5, 5.335),
        "MT2": ("sg13_lv_nmos", ("TAIL1", "VBN", "TAIL2", "VSS"), 0.5, 5.335),
        "MT3": ("sg13_lv_nmos", ("TAIL2", "VBN", "VSS", "VSS"), 0.5, 5.335),
        "M1A": ("sg13_lv_nmos", ("Y_N", "A", "Y_N1", "VSS"), 0.5, 0.5),
        "M1B": ("sg13_lv_nmos", ("Y_N1", "A", "Y_N2", "VSS"), 0.5, 0.5),
        "M1C": ("sg13_lv_nmos", ("Y_N2", "A", "Y_N3", "VSS"), 0.5, 0.5),
        "M1D": ("sg13_lv_nmos", ("Y_N3", "A", "TAIL", "VSS"), 0.5, 0.5),
        "M2A": ("sg13_lv_nmos", ("Y", "A_N", "Y1", "VSS"), 0.5, 0.5),
        "M2B": ("sg13_lv_nmos", ("Y1", "A_N", "Y2", "VSS"), 0.5, 0.5),
        "M2C": ("sg13_lv_nmos", ("Y2", "A_N", "Y3", "VSS"), 0.5, 0.5),
        "M2D": ("sg13_lv_nmos", ("Y3", "A_N", "TAIL", "VSS"), 0.5, 0.5),
        "ML1": ("sg13_lv_pmos", ("Y", "VBP", "VDD", "Y"), 0.7, 1.4),
        "ML2": ("sg13_lv_pmos", ("Y_N", "VBP", "VDD", "Y_N"), 0.7, 1.4),
    },
    "scl_tap": {},
}
INNER_NETS = {"scl_buf_1": {"TAIL", "TAIL1", "TAIL2", "Y_N1", "Y_N2", "Y_N3", "Y1", "Y2", "Y3"}, "scl_tap": set()}
SIZE_TOLERANCE_UM = 1e-6

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([0-9]*\.?[0-9]+(?:e[+-]?[0-9]+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


def number(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"not a number: {text!r}")
    suffix = match.group(2)
    return float(match.group(1)) * (SCALE[suffix.lower()] if suffix else 1.0)


def mos(words, line_number):
    if len(words) < 6 or any("=" in word for word in words[1:6]):
        raise ValueError(f"line {line_number}: an M element needs four nets and a model")

    values = {}
    for word in words[6:]:
        key, separator, value = word.partition("=")
        if not separator or key.lower() in values:
            raise ValueError(f"line {line_number}: bad parameter {word!r}")
        values[key.lower()] = number(value)
    if "w" not in values or "l" not in values:
        raise ValueError(f"line {line_number}: {words[0]} has no w or l")
    return words[5], tuple(words[1:5]), values


# Accept subcircuits of M elements only, and refuse everything else
def parse_cdl(text):
    lines = []
    for line_number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"line {line_number}: continuation without a line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
        else:
            lines.append((line_number, line))

    cells = {}
    cell = None
    for line_number, line in lines:
        words = line.split()
        keyword = words[0].upper()
        if keyword == ".SUBCKT":
            if cell is not None:
                raise ValueError(f"line {line_number}: .SUBCKT inside {cell}")
            if len(words) < 3 or words[1] in cells or len(set(words[2:])) < len(words[2:]):
                raise ValueError(f"line {line_number}: bad subcircuit header")
            cell = words[1]
            cells[cell] = (words[2:], {})
        elif keyword == ".ENDS":
            if cell is None or words[1:] not in ([], [cell]):
                raise ValueError(f"line {line_number}: .ENDS without its .SUBCKT")
            cell = None
        elif keyword.startswith("M") and cell is not None:
            devices = cells[cell][1]
            if words[0] in devices:
                raise ValueError(f"line {line_number}: {words[0]} twice")
            devices[words[0]] = mos(words, line_number)
        else:
            raise ValueError(f"line {line_number}: unexpected {words[0]!r}")

    if cell is not None:
        raise ValueError(f"{cell}: no .ENDS")
    if not cells:
        raise ValueError("no subcircuit")
    return cells


def read_cell(path, cell):
    cells = parse_cdl(Path(path).read_text())
    if cell not in cells:
        raise ValueError(f"{path}: no subcircuit {cell}")
    return cells[cell]


def check_ports(cell, ports):
    assert ports == PORTS[cell], f"{cell}: ports {ports}, expected {PORTS[cell]}"


def check_devices(cell, devices):
    expected = DEVICES[cell]
    assert len(devices) == len(expected), f"{cell}: {len(devices)} devices, expected {len(expected)}"
    assert sorted(devices) == sorted(expected), f"{cell}: devices {sorted(devices)}"

    for name, (kind, nets, width, length) in expected.items():
        found_kind, found_nets, values = devices[name]
        assert found_kind == kind, f"{name}: {found_kind}, expected {kind}"
        assert found_nets == nets, f"{name}: nets {found_nets}, expected {nets}"
        assert abs(values["w"] * 1e6 - width) <= SIZE_TOLERANCE_UM, f"{name}: W {values['w']}"
        assert abs(values["l"] * 1e6 - length) <= SIZE_TOLERANCE_UM, f"{name}: L {values['l']}"
        assert values.get("m", 1.0) == 1.0, f"{name}: m {values['m']}"


def check_load_bulks(devices):
    loads = [name for name, (kind, _, _) in devices.items() if kind == "sg13_lv_pmos"]
    assert loads, "no load device"
    for name in loads:
        drain, _, _, bulk = devices[name][1]
        assert bulk == drain, f"{name}: bulk {bulk}, drain {drain}"


@pytest.mark.parametrize("cell", CELLS)
def test_header_names_generator(cell):
    head = (ROOT / "cdl" / f"{cell}.cdl").read_text().splitlines()[:4]
    assert head[0].startswith("*")
    assert any("Generated by schematic/write_cdl.py" in line for line in head)
    assert any(f"schematic/{cell}.py" in line for line in head)


@pytest.mark.parametrize("cell", CELLS)
def test_port_order(cell):
    ports, _ = read_cell(ROOT / "cdl" / f"{cell}.cdl", cell)
    check_ports(cell, ports)


@pytest.mark.parametrize("cell", CELLS)
def test_devices_and_sizes(cell):
    _, devices = read_cell(ROOT / "cdl" / f"{cell}.cdl", cell)
    check_devices(cell, devices)


@pytest.mark.parametrize("cell", CELLS)
def test_inner_nets(cell):
    ports, devices = read_cell(ROOT / "cdl" / f"{cell}.cdl", cell)
    nets = {net for _, device_nets, _ in devices.values() for net in device_nets}
    assert nets - set(ports) == INNER_NETS[cell]


# The schematic holds the layout's default sizes, the tail and each input device as their series segments
def test_sizes_match_the_layout_defaults():
    sizes = buf_1.DEFAULTS
    print(f"schematic against the PCell defaults {sizes}")
    expected = DEVICES["scl_buf_1"]
    segments = sorted(name for name in expected if name.startswith("MT"))
    assert len(segments) == sizes["tail_segments"]
    for name in segments:
        assert expected[name][2:] == (sizes["w_tail"], sizes["l_tail"]), name
    for device in ("M1", "M2"):
        segments = sorted(name for name in expected if name[:-1] == device)
        assert len(segments) == sizes["pair_segments"], device
        for name in segments:
            assert expected[name][2:] == (sizes["w_pair"], sizes["l_pair"]), name
    for name in ("ML1", "ML2"):
        assert expected[name][2:] == (sizes["w_load"], sizes["l_load"]), name


def test_load_bulk_equals_drain():
    _, devices = read_cell(ROOT / "cdl" / "scl_buf_1.cdl", "scl_buf_1")
    check_load_bulks(devices)


# Read with KLayout's SPICE reader as well, which names a device without its M
@pytest.mark.parametrize("cell", CELLS)
def test_klayout_reads_same(cell):
    netlist = db.Netlist()
    netlist.read(str(ROOT / "cdl" / f"{cell}.cdl"), db.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(cell)
    assert circuit is not None
    assert [pin.name() for pin in circuit.each_pin()] == PORTS[cell]
    assert not list(circuit.each_subcircuit())

    devices = {device.name: device for device in circuit.each_device()}
    assert sorted(devices) == sorted(name[1:] for name in DEVICES[cell])
    for name, (kind, nets, width, length) in DEVICES[cell].items():
        device = devices[name[1:]]
        device_class = device.device_class()
        assert device_class.name.lower() == kind
        terminals = tuple(device.net_for_terminal(device_class.terminal_id(t)).name for t in "DGSB")
        assert terminals == nets
        assert device.parameter("W") == pytest.approx(width, abs=SIZE_TOLERANCE_UM)
        assert device.parameter("L") == pytest.approx(length, abs=SIZE_TOLERANCE_UM)


@pytest.mark.parametrize(
    "case, message",
    [
        ("scl_buf_1_unclosed.cdl", "no .ENDS"),
        ("scl_buf_1_three_nets.cdl", "four nets and a model"),
        ("scl_buf_1_bad_number.cdl", "not a number"),
        ("scl_buf_1_subckt_call.cdl", "unexpected 'xMT1'"),
    ],
)
def test_garbled_cdl_refused(case, message):
    with pytest.raises(ValueError, match=re.escape(message)):
        read_cell(CASES / case, "scl_buf_1")


def test_empty_cdl_refused(tmp_path):
    path = tmp_path / "empty.cdl"
    path.write_text("* nothing\n")
    with pytest.raises(ValueError, match="no subcircuit"):
        read_cell(path, "scl_buf_1")


def test_missing_cdl_refused(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_cell(tmp_path / "scl_buf_1.cdl", "scl_buf_1")


def test_other_cell_refused():
    with pytest.raises(ValueError, match="no subcircuit scl_buf_1"):
        read_cell(ROOT / "cdl" / "scl_tap.cdl", "scl_buf_1")


def test_swapped_bias_ports_fail():
    ports, _ = read_cell(CASES / "scl_buf_1_bias_swapped.cdl", "scl_buf_1")
    with pytest.raises(AssertionError, match="ports"):
        check_ports("scl_buf_1", ports)


@pytest.mark.parametrize(
    "case, cell, message",
    [
        ("scl_buf_1_extra_device.cdl", "scl_buf_1", "14 devices, expected 13"),
        ("scl_buf_1_load_wide.cdl", "scl_buf_1", "ML2: W"),
        ("scl_buf_1_tail_shorted.cdl", "scl_buf_1", "MT2: nets"),
        ("scl_buf_1_pair_shorted.cdl", "scl_buf_1", "M1C: nets"),
        ("scl_buf_1_load_bulk_vdd.cdl", "scl_buf_1", "ML1: nets"),
        ("scl_tap_device.cdl", "scl_tap", "1 devices, expected 0"),
    ],
)
def test_wrong_devices_fail(case, cell, message):
    _, devices = read_cell(CASES / case, cell)
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_devices(cell, devices)


def test_load_bulk_on_vdd_fails():
    _, devices = read_cell(CASES / "scl_buf_1_load_bulk_vdd.cdl", "scl_buf_1")
    with pytest.raises(AssertionError, match="ML1: bulk VDD, drain Y"):
        check_load_bulks(devices)


def writer():
    spec = importlib.util.spec_from_file_location("write_cdl", WRITER)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_writer_rewrites_subckt_call():
    line = "xMT TAIL VBN VSS VSS sg13_lv_nmos w='1u' l='2u' ng='1' m='1'"
    assert writer().mos_element(line) == "MT TAIL VBN VSS VSS sg13_lv_nmos w=1u l=2u ng=1 m=1"


@pytest.mark.parametrize(
    "line, message",
    [
        ("xMT TAIL VBN VSS VSS sg13_lv_nmos w='2*lmin' l='2u' ng='1' m='1'", "not a plain size"),
        ("xMT TAIL VBN VSS VSS sg13_lv_nmos w='1u l='2u' ng='1' m='1'", "not a plain size"),
        ("xMT TAIL VBN VSS VSS sg13_lv_nmos w='1' l='2u' ng='1' m='1'", "w=1 has no unit prefix"),
        ("xMT TAIL VBN VSS VSS sg13_lv_nmos w='1u' l='2e-6' ng='1' m='1'", "l=2e-6 has no unit prefix"),
        ("xMT TAIL VBN VSS VSS sg13_lv_nmos w='1u' l='2u' ng='1' mult='1'", "not a plain size"),
        ("xMT TAIL VBN VSS VSS nmos w='1u' l='2u' ng='1' m='1'", "nmos is not one of"),
        ("xMT TAIL VBN VSS sg13_lv_nmos w='1u' l='2u' ng='1' m='1'", "not a four-terminal"),
        ("MT TAIL VBN VSS VSS sg13_lv_nmos w='1u' l='2u' ng='1' m='1'", "not a four-terminal"),
        ("xT TAIL VBN VSS VSS sg13_lv_nmos w='1u' l='2u' ng='1' m='1'", "must begin with M"),
    ],
)
def test_writer_refuses_unexpected_hdl21_output(line, message):
    with pytest.raises(ValueError, match=message):
        writer().mos_element(line)


def test_writer_deterministic(tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")

    # Write twice into separate folders
    for run in ("first", "second"):
        subprocess.run([str(HDL21_PYTHON), str(WRITER), "--out", str(tmp_path / run)], check=True, cwd=ROOT)

    for cell in CELLS:
        first = (tmp_path / "first" / f"{cell}.cdl").read_text()
        assert first == (tmp_path / "second" / f"{cell}.cdl").read_text(), f"{cell}: runs differ"
        assert first == (ROOT / "cdl" / f"{cell}.cdl").read_text(), f"{cell}: committed CDL is stale"


# Sizing variants

FINGER_LIMITS = {"nmos": sizing.NMOS_FINGER_UM, "pmos": sizing.PMOS_FINGER_UM}


@pytest.mark.parametrize(
    "width, kind, count, finger",
    [
        (1.0, "nmos", 1, 1.0),
        (1.005, "nmos", 2, 0.505),
        (0.8, "pmos", 1, 0.8),
        (0.805, "pmos", 2, 0.405),
        (2.5, "nmos", 3, 0.835),
        (4.0, "nmos", 4, 1.0),
        (2.4, "pmos", 3, 0.8),
        (4.0, "pmos", 5, 0.8),
    ],
)
def test_finger_rule(width, kind, count, finger):
    found = sizing.fingers(width, FINGER_LIMITS[kind])
    print(f"{kind} of {width} um: {found[0]} fingers of {found[1]} um")
    assert found == (count, finger)
    assert found[1] <= FINGER_LIMITS[kind]


def test_schematic_defaults_match_the_layout():
    assert sizing.DEFAULTS["scl_buf_1"] == buf_1.DEFAULTS
    assert sizing.DEFAULTS["scl_tap"] == tap.DEFAULTS


def write_table(folder, text):
    path = folder / "variants.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize(
    "entry, message",
    [
        ('cell = "scl_buf_1"\nw_tial = 1.0', "scl_buf_1 has no parameter 'w_tial'"),
        ('cell = "scl_tap"\nw_tail = 1.0', "scl_tap has no parameter 'w_tail'"),
        ('cell = "scl_inv_1"', "names the unknown cell 'scl_inv_1'"),
        ("w_tail = 1.0", "names the unknown cell None"),
        ('cell = "scl_buf_1"\ntail_segments = 2.5', "tail_segments = 2.5 is not a whole number"),
        ('cell = "scl_buf_1"\npair_segments = true', "pair_segments = True is not a number"),
        ('cell = "scl_buf_1"\nl_load = "1.4u"', "l_load = '1.4u' is not a number"),
        ('cell = "scl_buf_1"\nw_pair = -0.5', "w_pair = -0.5 is not positive"),
    ],
)
def test_bad_variant_refused(tmp_path, entry, message):
    table = write_table(tmp_path, f"[scl_buf_1_bad]\n{entry}\n")
    with pytest.raises(ValueError, match="variant scl_buf_1_bad.*" + re.escape(message)):
        writer().read_variants(table)


def test_variant_named_after_a_cell_refused(tmp_path):
    table = write_table(tmp_path, '[scl_tap]\ncell = "scl_tap"\nsites = 4\n')
    with pytest.raises(ValueError, match="scl_tap cannot name a variant subcircuit"):
        writer().read_variants(table)


# Run the writer in this venv, which has no hdl21: the table must be refused before anything is written
def test_writer_refuses_a_bad_table_first(tmp_path):
    table = write_table(tmp_path, '[scl_buf_1_bad]\ncell = "scl_buf_1"\nw_tial = 1.0\n')
    command = [sys.executable, str(WRITER), "--out", str(tmp_path / "cells"), "--variants", str(tmp_path / "variants"),
               "--table", str(table)]
    result = subprocess.run(command, capture_output=True, text=True, cwd=ROOT)
    print(result.stderr.strip())
    assert result.returncode == 2
    assert "scl_buf_1 has no parameter 'w_tial'" in result.stderr
    assert not (tmp_path / "cells").exists() and not (tmp_path / "variants").exists()


def test_library_variants_read():
    variants = writer().read_variants()
    print(f"variants: {', '.join(variants)}")
    assert variants
    for name, (cell, params) in variants.items():
        assert cell in sizing.DEFAULTS, name
        assert set(params) <= set(sizing.DEFAULTS[cell]), name


# The variants' signoff configuration lists every variant, with the tap that DRC places beside them
def test_variant_signoff_lists_every_variant():
    variants = writer().read_variants()
    config = tomllib.loads(VARIANT_SIGNOFF.read_text())
    library = config["library"]
    assert sorted(library["cells"]) == sorted([*variants, library["tap"]])

    ports = {entry["name"]: entry["ports"].split() for entry in config["cell"]}
    for name, (cell, _) in variants.items():
        assert ports.get(name) == PORTS[cell], name
    assert ports.get(library["tap"]) == PORTS["scl_tap"]


def write_variants(folder, table):
    command = [str(HDL21_PYTHON), str(WRITER), "--out", str(folder / "cells"), "--variants", str(folder / "variants")]
    if table is not None:
        command += ["--table", str(table)]
    subprocess.run(command, check=True, cwd=ROOT)
    return folder / "variants"


def netlist_lines(path):
    return [line for line in Path(path).read_text().splitlines() if line and not line.startswith("*")]


def test_default_variant_keeps_the_netlist(tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")

    # Give every default by name
    sizes = "".join(f"{key} = {value}\n" for key, value in sizing.DEFAULTS["scl_buf_1"].items())
    table = write_table(tmp_path, f'[scl_buf_1_same]\ncell = "scl_buf_1"\n{sizes}\n[scl_tap_same]\ncell = "scl_tap"\nsites = 2\n')
    folder = write_variants(tmp_path, table)

    for cell in CELLS:
        committed = netlist_lines(ROOT / "cdl" / f"{cell}.cdl")
        found = netlist_lines(folder / f"{cell}_same.cdl")
        print(f"{cell}_same: {len(found) - 2} devices")
        assert found[0] == committed[0].replace(f".SUBCKT {cell} ", f".SUBCKT {cell}_same ", 1)
        assert found[1:] == committed[1:], f"{cell}_same: devices differ from cdl/{cell}.cdl"


def check_chains(devices, top, bottom, gate, count, segments, width, length, name):
    inner = set()
    for chain in range(1, count + 1):
        node = top
        for segment in range(1, segments + 1):
            device = name(chain, segment)
            kind, (drain, found_gate, source, bulk), values = devices[device]
            assert kind == "sg13_lv_nmos", device
            assert (drain, found_gate, bulk) == (node, gate, "VSS"), f"{device}: nets {drain} {found_gate} {source} {bulk}"
            assert abs(values["w"] * 1e6 - width) <= SIZE_TOLERANCE_UM, f"{device}: W {values['w']}"
            assert abs(values["l"] * 1e6 - length) <= SIZE_TOLERANCE_UM, f"{device}: L {values['l']}"
            inner.add(source)
            node = source
        assert node == bottom, f"chain {chain} ends on {node}"

    # Keep each chain's inner nets its own
    inner.discard(bottom)
    assert len(inner) == count * (segments - 1), f"inner nets {sorted(inner)}"


def total_width(devices, pattern):
    return sum(values["w"] * 1e6 for name, (_, _, values) in devices.items() if re.fullmatch(pattern, name))


def test_folded_variant(tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")

    # Fold the tail into 3 chains of 0.835 um, each input into 2 of 0.75 um, each load into 2 of 0.6 um
    table = write_table(tmp_path, "[scl_buf_1_folded]\ncell = \"scl_buf_1\"\nw_tail = 2.5\ntail_segments = 2\n"
                                  "w_pair = 1.5\npair_segments = 3\nw_load = 1.2\n")
    folder = write_variants(tmp_path, table)
    ports, devices = read_cell(folder / "scl_buf_1_folded.cdl", "scl_buf_1_folded")
    print(f"scl_buf_1_folded: {len(devices)} devices")
    assert ports == PORTS["scl_buf_1"]
    assert len(devices) == 3 * 2 + 2 * 2 * 3 + 2 * 2

    check_chains(devices, "TAIL", "VSS", "VBN", 3, 2, 0.835, 5.335, lambda chain, segment: f"MT{chain}_{segment}")
    for number, gate, output in ((1, "A", "Y_N"), (2, "A_N", "Y")):
        check_chains(devices, output, "TAIL", gate, 2, 3, 0.75, 0.5,
                     lambda chain, segment: f"M{number}_{chain}{'ABC'[segment - 1]}")
    for number, output in ((1, "Y"), (2, "Y_N")):
        for finger in (1, 2):
            assert devices[f"ML{number}_{finger}"][:2] == ("sg13_lv_pmos", (output, "VBP", "VDD", output))
    check_load_bulks(devices)

    # Sum each series level's width over its parallel chains; 2.5 um lands on 2.505 um
    assert total_width(devices, r"MT\d_1") == pytest.approx(2.505)
    assert total_width(devices, r"MT\d_2") == pytest.approx(2.505)
    for segment in "ABC":
        assert total_width(devices, rf"M1_\d{segment}") == pytest.approx(1.5)
        assert total_width(devices, rf"M2_\d{segment}") == pytest.approx(1.5)
    assert total_width(devices, r"ML1_\d") == pytest.approx(1.2)
    assert total_width(devices, r"ML2_\d") == pytest.approx(1.2)


def test_library_variants_written(tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")

    folder = write_variants(tmp_path, None)
    for name, (cell, _) in writer().read_variants().items():
        ports, devices = read_cell(folder / f"{name}.cdl", name)
        print(f"{name}: {len(devices)} devices")
        assert ports == PORTS[cell], name
        assert f"schematic/{cell}.py" in (folder / f"{name}.cdl").read_text().splitlines()[1]
        if cell == "scl_buf_1":
            check_load_bulks(devices)


# The follower buffer and the tie, read from a fresh CDL until cdl/ holds them

NEW_CELLS = ("scl_sfbuf_1", "scl_tie")
PORTS |= {"scl_sfbuf_1": ["A", "A_N", "Y", "Y_N", "VDD", "VSS", "VBN", "VBP"],
          "scl_tie": ["HI", "LO", "VDD", "VSS", "VBN", "VBP"]}


def core_devices(gates, outputs):
    """scl_buf_1's core at its default sizes: M1 on gates[0] into outputs[1], M2 on gates[1] into outputs[0]"""
    found = {name: value for name, value in DEVICES["scl_buf_1"].items() if name.startswith("MT")}
    for number, (gate, drain) in ((1, (gates[0], outputs[1])), (2, (gates[1], outputs[0]))):
        nodes = [drain, f"{drain}1", f"{drain}2", f"{drain}3", "TAIL"]
        for k, letter in enumerate("ABCD"):
            found[f"M{number}{letter}"] = ("sg13_lv_nmos", (nodes[k], gate, nodes[k + 1], "VSS"), 0.5, 0.5)
    for number, drain in ((1, outputs[0]), (2, outputs[1])):
        found[f"ML{number}"] = ("sg13_lv_pmos", (drain, "VBP", "VDD", drain), 0.7, 1.4)
    return found


DEVICES["scl_sfbuf_1"] = core_devices(("A", "A_N"), ("YC", "YC_N")) | {
    "MF1": ("sg13_lv_nmos", ("VDD", "YC", "Y", "VSS"), 0.5, 0.5),
    "MF2": ("sg13_lv_nmos", ("VDD", "YC_N", "Y_N", "VSS"), 0.5, 0.5),
    "MS1A": ("sg13_lv_nmos", ("Y", "VBN", "Y1", "VSS"), 0.5, 5.335),
    "MS1B": ("sg13_lv_nmos", ("Y1", "VBN", "Y2", "VSS"), 0.5, 5.335),
    "MS1C": ("sg13_lv_nmos", ("Y2", "VBN", "VSS", "VSS"), 0.5, 5.335),
    "MS2A": ("sg13_lv_nmos", ("Y_N", "VBN", "Y_N1", "VSS"), 0.5, 5.335),
    "MS2B": ("sg13_lv_nmos", ("Y_N1", "VBN", "Y_N2", "VSS"), 0.5, 5.335),
    "MS2C": ("sg13_lv_nmos", ("Y_N2", "VBN", "VSS", "VSS"), 0.5, 5.335),
}
DEVICES["scl_tie"] = core_devices(("TAIL", "HI"), ("LO", "HI"))
INNER_NETS |= {
    "scl_sfbuf_1": {"TAIL", "TAIL1", "TAIL2", "YC", "YC_N", "YC1", "YC2", "YC3", "YC_N1", "YC_N2", "YC_N3",
                    "Y1", "Y2", "Y_N1", "Y_N2"},
    "scl_tie": {"TAIL", "TAIL1", "TAIL2", "HI1", "HI2", "HI3", "LO1", "LO2", "LO3"},
}


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    """The writer's CDL of every cell, in a folder of the test's own"""
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")
    folder = tmp_path_factory.mktemp("cdl")
    print(f"writing the schematics into {folder}")
    subprocess.run([str(HDL21_PYTHON), str(WRITER), "--out", str(folder)], check=True, cwd=ROOT)
    return folder


@pytest.mark.parametrize("cell", NEW_CELLS)
def test_new_cell_ports_devices_and_inner_nets(fresh, cell):
    ports, devices = read_cell(fresh / f"{cell}.cdl", cell)
    print(f"{cell}: {len(devices)} devices")
    check_ports(cell, ports)
    check_devices(cell, devices)
    check_load_bulks(devices)
    nets = {net for _, device_nets, _ in devices.values() for net in device_nets}
    assert nets - set(ports) == INNER_NETS[cell]
    assert f"schematic/{cell}.py" in (fresh / f"{cell}.cdl").read_text().splitlines()[1]


def test_tie_has_no_gate_on_a_rail(fresh):
    _, devices = read_cell(fresh / "scl_tie.cdl", "scl_tie")
    gates = {name: nets[1] for name, (_, nets, _) in devices.items()}
    print(f"scl_tie gates: {sorted(set(gates.values()))}")
    assert not {"VDD", "VSS"} & set(gates.values())

    # Hold the A device off with its gate on its own source
    assert devices["M1D"][1][1] == devices["M1D"][1][2] == "TAIL"


def test_follower_outputs_are_sources_of_bulk_grounded_followers(fresh):
    _, devices = read_cell(fresh / "scl_sfbuf_1.cdl", "scl_sfbuf_1")
    for name, output in (("MF1", "Y"), ("MF2", "Y_N")):
        drain, _, source, bulk = devices[name][1]
        assert (drain, source, bulk) == ("VDD", output, "VSS"), name


def test_new_cells_from_the_writer_match_the_committed_cell(fresh):
    for cell in CELLS:
        assert (fresh / f"{cell}.cdl").read_text() == (ROOT / "cdl" / f"{cell}.cdl").read_text(), cell


@pytest.mark.parametrize("case, cell, message", [
    ("scl_sfbuf_1_follower_bulk_on_source.cdl", "scl_sfbuf_1", "MF1: nets"),
    ("scl_sfbuf_1_sink_short.cdl", "scl_sfbuf_1", "MS2B: L"),
    ("scl_tie_gate_on_vdd.cdl", "scl_tie", "M1A: nets"),
])
def test_new_cells_with_wrong_devices_fail(tmp_path, fresh, case, cell, message):
    _, devices = read_cell(CASES / case, cell)
    with pytest.raises(AssertionError, match=re.escape(message)):
        check_devices(cell, devices)


def test_sink_chains_fold_with_the_ratio(tmp_path):
    if not HDL21_PYTHON.exists():
        pytest.skip("build/venv-hdl21 is absent; make creates it from requirements-hdl21.txt")
    table = write_table(tmp_path, '[scl_sfbuf_1_wide]\ncell = "scl_sfbuf_1"\nsink_ratio = 3\nw_follow = 1.0\nl_follow = 4.0\n')
    folder = write_variants(tmp_path, table)
    _, devices = read_cell(folder / "scl_sfbuf_1_wide.cdl", "scl_sfbuf_1_wide")
    print(f"scl_sfbuf_1_wide: {len(devices)} devices")
    for number, output in ((1, "Y"), (2, "Y_N")):
        check_chains(devices, output, "VSS", "VBN", 3, 3, 0.5, 5.335,
                     lambda chain, segment: f"MS{number}_{chain}{'ABC'[segment - 1]}")
    assert devices["MF1"][2]["w"] * 1e6 == pytest.approx(1.0) and devices["MF1"][2]["l"] * 1e6 == pytest.approx(4.0)


@pytest.mark.parametrize("entry, message", [
    ("sink_ratio = 5", "sink_ratio = 5 is outside its range, 1 to 4"),
    ("sink_ratio = 0", "sink_ratio = 0 is not positive"),
    ("sink_ratio = 1.5", "sink_ratio = 1.5 is not a whole number"),
    ("w_follow = 1.005", "w_follow = 1.005 is outside its range, 0.3 to 1"),
    ("w_follow = 0.295", "w_follow = 0.295 is outside its range, 0.3 to 1"),
    ("l_follow = 4.005", "l_follow = 4.005 is outside its range, 0.13 to 4"),
    ("l_follow = 0.125", "l_follow = 0.125 is outside its range, 0.13 to 4"),
    ('l_follow = "0.5u"', "l_follow = '0.5u' is not a number"),
    ("w_tail = 1.0", "scl_sfbuf_1 has no parameter 'w_tail'"),
])
def test_bad_follower_parameter_refused(tmp_path, entry, message):
    table = write_table(tmp_path, f'[scl_sfbuf_1_bad]\ncell = "scl_sfbuf_1"\n{entry}\n')
    with pytest.raises(ValueError, match=re.escape(message)):
        writer().read_variants(table)


def test_follower_range_ends_accepted():
    for params in ({"sink_ratio": 1, "w_follow": 0.30, "l_follow": 0.13}, {"sink_ratio": 4, "w_follow": 1.00, "l_follow": 4.00}):
        assert sizing.sizes("scl_sfbuf_1", params) == params


def test_tie_takes_no_parameter():
    assert sizing.sizes("scl_tie", {}) == {}
    with pytest.raises(ValueError, match="scl_tie has no parameter 'sites'"):
        sizing.sizes("scl_tie", {"sites": 2})
