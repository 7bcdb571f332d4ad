# Datasheet table
import json

import pytest

from scl import datasheet

HEADER = "row,where,value,unit,netlist\n"


def write_run(tmp_path, rows, not_run=()):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(HEADER + "".join(rows))
    (tmp_path / "report.json").write_text(json.dumps({"version": "1.6c", "verdict": "OPEN",
                                                      "not_run": list(not_run)}))
    return tmp_path


def full_rows():
    rows = []
    for row, _, _, _, at in datasheet.ROWS:
        for corner, value in (("tt", 1.5), ("ss", 2.5)):
            rows.append(f"{row},{corner}{at},{value},U,layout\n")
    return rows


def test_table_puts_each_corner_in_its_column(tmp_path):
    print("datasheet: tt and ss values land in their own columns")
    run = write_run(tmp_path, full_rows())
    values = datasheet.read_values(run / "spec" / "values.csv")
    text = datasheet.table(values, "1.6c", "OPEN", [], "test run")
    first = [line for line in text.splitlines() if "swing at Y" in line][0]
    assert "| 1.50 | 2.50 |" in first
    assert "test run" in text and "verdict OPEN" in text


def test_missing_corner_fails(tmp_path):
    run = write_run(tmp_path, full_rows()[:-1])
    values = datasheet.read_values(run / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="no value at ss"):
        datasheet.table(values, "1.6c", "OPEN", [], "test run")


def test_row_at_100ff_takes_its_own_value(tmp_path):
    print("datasheet: a row at 100 fF reads its own values, not the corner's plain one")
    rows = full_rows() + ["sfbuf_delay_100ff,tt,9.5,ns,layout\n"]
    run = write_run(tmp_path, rows)
    values = datasheet.read_values(run / "spec" / "values.csv")
    text = datasheet.table(values, "1.6c", "OPEN", [], "test run")
    line = [line for line in text.splitlines() if "scl_sfbuf_1 | delay at 100 fF" in line][0]
    assert "| 1.5 | 2.5 |" in line


def test_row_at_100ff_without_its_value_fails(tmp_path):
    rows = [row for row in full_rows() if not row.startswith("buf_delay_100ff,ss")]
    rows.append("buf_delay_100ff,ss,2.5,ns,layout\n")
    run = write_run(tmp_path, rows)
    values = datasheet.read_values(run / "spec" / "values.csv")
    with pytest.raises(datasheet.DatasheetError, match="buf_delay_100ff has no value at ss cload"):
        datasheet.table(values, "1.6c", "OPEN", [], "test run")


def test_partial_run_fails(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="whole run"):
        datasheet.table({}, "1.6c", "PARTIAL", ["drc"], "test run")


def test_garbled_value_fails(tmp_path):
    run = write_run(tmp_path, ["buf_swing,tt,five,U_T,layout\n"])
    with pytest.raises(datasheet.DatasheetError, match="no number"):
        datasheet.read_values(run / "spec" / "values.csv")


def test_missing_columns_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,value\nbuf_swing,5\n")
    with pytest.raises(datasheet.DatasheetError, match="columns"):
        datasheet.read_values(path)


def test_missing_files_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_values(tmp_path / "none.csv")
    with pytest.raises(datasheet.DatasheetError, match="missing"):
        datasheet.read_run(tmp_path / "none.json")


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text('{"version": ')
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_run(path)


def test_splice_replaces_only_the_table():
    readme = f"top\n{datasheet.BEGIN}\nold\n{datasheet.END}\nbottom\n"
    out = datasheet.splice(readme, "new")
    assert out == f"top\n{datasheet.BEGIN}\nnew\n{datasheet.END}\nbottom\n"
    assert datasheet.section(out) == "new"


def test_missing_markers_fail():
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.splice("no markers", "new")
    with pytest.raises(datasheet.DatasheetError, match="markers"):
        datasheet.section(f"{datasheet.END}\n{datasheet.BEGIN}\n{datasheet.BEGIN}")
