# ==============================================================================
# test_datasheet.py    Electrical table from a run's values
# ==============================================================================

from pathlib import Path

import pytest

from gomin import datasheet
from gomin.datasheet import TableError

CASES = Path(__file__).resolve().parent / "cases"


def table():
    rows = datasheet.read_rows([CASES / "datasheet_rows.toml"])
    return datasheet.table_rows(rows, datasheet.read_values(CASES / "datasheet_values.csv"))


def test_least_and_greatest_whatever_the_order():
    gain = table()[0]
    assert gain[1] == "at least 12 dB"
    assert gain[2:7] == ["21.05", "19.65", "20.9", "20.67", "21.15"]
    assert gain[7:9] == ["19.65", "21.15"]
    assert gain[9] == "extracted blocks"


def test_mismatch_row_spans_its_samples():
    mismatch = table()[1]
    assert mismatch[2] == "2 samples"
    assert mismatch[7:9] == ["20.9", "21.3"]


def test_model_row_names_the_model():
    iip3 = table()[2]
    assert iip3[1] == "at least -10 dBm (stretch)"
    assert iip3[9].startswith("model")
    assert iip3[3:7] == ["", "", "", ""]


def test_garbled_value_fails():
    with pytest.raises(TableError, match="not a number"):
        datasheet.read_values(CASES / "datasheet_garbled.csv")


def test_row_without_a_value_fails():
    rows = datasheet.read_rows([CASES / "datasheet_rows.toml"])
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    del values["iip3"]
    with pytest.raises(TableError, match="iip3"):
        datasheet.table_rows(rows, values)


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        datasheet.read_values(tmp_path / "values.csv")
    assert datasheet.main([str(tmp_path / "values.csv"), "--rows",
                           str(CASES / "datasheet_rows.toml"), "--run", "x",
                           "--out", str(tmp_path / "out.rst")]) == 1


def write_model_runs(folder, drop=None):
    for corner in datasheet.CORNERS:
        (folder / corner).mkdir(parents=True)
        lines = [f"{name} = {index + 0.5}" for index, (name, _, _)
                 in enumerate(datasheet.MODEL_FIGURES) if name != drop]
        (folder / corner / "command.log").write_text("\n".join(lines) + "\n")


def test_model_table_lists_every_parameter(tmp_path):
    write_model_runs(tmp_path)
    text = datasheet.model_table(tmp_path, "a run")
    assert text.count("   * - ") == len(datasheet.MODEL_FIGURES) + 1
    assert "     - 0.5\n" in text


def test_model_table_without_a_parameter_fails(tmp_path):
    write_model_runs(tmp_path, drop="gamma")
    with pytest.raises(TableError, match="gamma"):
        datasheet.model_table(tmp_path, "a run")


def test_row_at_set_conditions_lands_in_its_corners(tmp_path):
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "byp_gain"\nfigure = "sp.gain_db"\nat = {bypass = 1}\n'
                    'min = -6\nmax = -2\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "byp_gain,ss_hot bypass=1,-3.76,dB,schematic\n"
                      "byp_gain,tt bypass=1,-3.78,dB,schematic\n")
    line = datasheet.table_rows(datasheet.read_rows([rows]), datasheet.read_values(values))[0]
    assert line[2:7] == ["-3.78", "-3.76", "", "", ""]
    assert line[7:9] == ["-3.78", "-3.76"]
    assert line[9] == "schematics"


def test_mixed_netlists_fail(tmp_path):
    rows = tmp_path / "rows.toml"
    rows.write_text('[[spec]]\nname = "gain"\nfigure = "sp.gain_db"\nmin = 12\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\n"
                      "gain,tt,21.3,dB,configured\n"
                      "gain,ss_hot,19.6,dB,schematic\n")
    with pytest.raises(TableError, match="mixed"):
        datasheet.table_rows(datasheet.read_rows([rows]), datasheet.read_values(values))
