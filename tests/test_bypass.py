# ==============================================================================
# test_bypass.py    Bypass table and curves from synthetic make bypass runs
# ==============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from gomin import bypass
from gomin.datasheet import CORNERS
from post_io import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
ROWS = CASES / "bypass_rows.toml"

# a value at each corner, all of them different, so a swapped column shows
VALUES = {
    "byp_gain": [-4.0072, -4.51, -3.72, -4.02, -3.85],
    "byp_s11": [-17.4, -13.6, -19.1, -16.2, -22.5],
    "byp_k": [66.5, 41.2, 88.0, 52.3, 71.9],
    "byp_nf": [14.2, 15.9, 13.1, 14.8, 13.6],
    "byp_comp": [0.12, 0.31, 0.22, 0.09, 0.17],
}
SINGLE = {"byp_iip3": ("im3", "tt", "bypass=1.0 pair_dbm=-20", 11.7),
          "byp_power": ("power", "tt", "bypass=1.0", 3.18),
          "pd_byp": ("pd", "ff_hot", "bypass=1.0", 0.652)}
FOLDERS = {"byp_gain": "sp", "byp_s11": "sp", "byp_k": "sp", "byp_nf": "noise",
           "byp_comp": "tone"}
SWITCH = [0.018, 0.044, 0.031, 0.012, 0.027]

# S11 nulls at 2.44 GHz (byp low) and 2.365 GHz (byp high), and gains
# whose difference at 2.44 GHz is 21.595 - (-4.0072) = 25.6022 dB
def amplifier_curves(ghz):
    return -25 + 40 * (ghz - 2.44) ** 2, 22 - 50 * (ghz - 2.35) ** 2


def bypass_curves(ghz):
    return -20 + 30 * (ghz - 2.365) ** 2, -4 - 2 * (ghz - 2.5) ** 2


def write_values(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    text = "row,where,value,unit,netlist\n" + "".join(
        f"{name},{where},{value},dB,schematic\n" for name, where, value in lines)
    (folder / "values.csv").write_text(text)


def write_sweep(folder, curves, frequency=None):
    frequency = np.linspace(2.0e9, 3.0e9, 201) if frequency is None else frequency
    s11, gain = curves(frequency / 1e9)
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "sweep.txt",
                 {"frequency": frequency, "s11_wide": s11, "gain_wide": gain})


def make_runs(root, values=VALUES, bypass_setting="bypass=1.0"):
    lines = {}
    for name, numbers in values.items():
        for corner, value in zip(CORNERS, numbers):
            setting = bypass_setting + (" strong_dbm=-5.0" if name == "byp_comp" else "")
            lines.setdefault(FOLDERS[name], []).append((name, f"{corner} {setting}", value))
    for name, (folder, corner, setting, value) in SINGLE.items():
        lines.setdefault(folder, []).append((name, f"{corner} {setting}", value))
    lines["byp_switch"] = [("byp_switch", corner, value) for corner, value in zip(CORNERS, SWITCH)]
    for folder, found in lines.items():
        write_values(root / folder / "spec", found)

    # sp at tt with byp low also runs the bypass rows, each with its own setting
    _, amplifier_gain = amplifier_curves(2.44)
    write_values(root / "amplifier" / "spec", [("byp_gain", "tt bypass=1", -3.9),
                                               ("gain", "tt", amplifier_gain)])
    write_sweep(root / "amplifier" / "spec" / "sp" / "tt_bypass_1", bypass_curves)
    write_sweep(root / "amplifier" / "spec" / "sp" / "tt", amplifier_curves)
    write_sweep(root / "sp" / "spec" / "sp" / "tt_bypass_1.0", bypass_curves)
    for corner in CORNERS[1:]:
        write_sweep(root / "sp" / "spec" / "sp" / f"{corner}_bypass_1.0", bypass_curves)
    return root


def arguments(tmp_path, runs=None):
    return ["--runs", str(runs or tmp_path / "runs"), "--config", str(ROWS),
            "--started", "2026-12-25 01:10", "--table", str(tmp_path / "bypass.rst"),
            "--record", str(tmp_path / "bypass.md"),
            "--figure", str(tmp_path / "figures" / "bypass_sweep.png")]


def table_row(table, name):
    lines = table.splitlines()
    start = lines.index(f"   * - {name}")
    return [line.strip().removeprefix("-").strip()
            for line in lines[start + 3:start + 3 + len(CORNERS)]]


# ==============================================================================
# Known answer
# ==============================================================================

def test_table_record_and_figure(tmp_path, capsys):
    make_runs(tmp_path / "runs")
    assert bypass.main(arguments(tmp_path)) == 0

    table = (tmp_path / "bypass.rst").read_text()
    assert "make bypass, started 2026-12-25 at 01:10 UTC" in table
    assert table_row(table, "byp_gain") == ["-4.007", "-4.51", "-3.72", "-4.02", "-3.85"]
    assert table_row(table, "byp_power") == ["3.18", "", "", "", ""]
    assert table_row(table, "pd_byp") == ["", "", "", "0.652", ""]
    assert "at least -6 and at most -2 dB" in table
    assert "     - im3 bypass=1 pair_dbm=-20" in table

    record = (tmp_path / "bypass.md").read_text()
    assert "| Frequency of S11's null (GHz) | 2.440 | 2.365 |" in record
    assert "| Gain at 2.44 GHz (dB) | 21.59 | -4.01 |" in record
    assert "The gain step at 2.44 GHz is 25.60 dB." in record
    assert (tmp_path / "figures" / "bypass_sweep.png").stat().st_size > 10_000

    printed = capsys.readouterr().out
    assert "gain_db_bypass = -4.0072" in printed
    assert "s11_band_db_bypass = -19.603" in printed


# ==============================================================================
# Ordering and mode
# ==============================================================================

def test_shuffled_values_land_in_their_corners(tmp_path):
    runs = make_runs(tmp_path / "runs")
    path = runs / "noise" / "spec" / "values.csv"
    header, *lines = path.read_text().splitlines()
    path.write_text("\n".join([header] + lines[::-1][2:] + lines[::-1][:2]) + "\n")
    assert bypass.main(arguments(tmp_path)) == 0
    table = (tmp_path / "bypass.rst").read_text()
    assert table_row(table, "byp_nf") == ["14.2", "15.9", "13.1", "14.8", "13.6"]


def test_row_run_with_byp_low(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    write_values(runs / "noise" / "spec",
                 [("byp_nf", f"{corner} bypass=0.0", 3.0) for corner in CORNERS])
    assert bypass.main(arguments(tmp_path)) == 1
    assert "row byp_nf at 'tt bypass=0.0' was not run with bypass=1" in capsys.readouterr().err


def test_modes_swapped(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    amplifier = runs / "amplifier" / "spec" / "sp"
    shutil.rmtree(amplifier / "tt_bypass_1")
    shutil.move(amplifier / "tt", amplifier / "tt_bypass_1.0")
    assert bypass.main(arguments(tmp_path)) == 1
    assert "expected one sp run at tt with byp low, found 0" in capsys.readouterr().err


def test_descending_sweep(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    write_sweep(runs / "amplifier" / "spec" / "sp" / "tt", amplifier_curves,
                np.linspace(3.0e9, 2.0e9, 201))
    assert bypass.main(arguments(tmp_path)) == 1
    assert "frequency does not rise" in capsys.readouterr().err


# ==============================================================================
# Garbled and short records
# ==============================================================================

def test_garbled_value(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    shutil.copy(CASES / "bypass_values_garbled.csv", runs / "noise" / "spec" / "values.csv")
    assert bypass.main(arguments(tmp_path)) == 1
    assert "line 4: '1 4.2' is not a number" in capsys.readouterr().err
    assert not (tmp_path / "bypass.rst").exists()


def test_short_sweep(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    shutil.copy(CASES / "bypass_sweep_short.txt",
                runs / "sp" / "spec" / "sp" / "tt_bypass_1.0" / "sweep.txt")
    assert bypass.main(arguments(tmp_path)) == 1
    assert "short of 2 to 3 GHz" in capsys.readouterr().err


def test_corner_left_out(tmp_path, capsys):
    values = dict(VALUES, byp_comp=VALUES["byp_comp"][:2])
    make_runs(tmp_path / "runs", values=values)
    assert bypass.main(arguments(tmp_path)) == 1
    assert "row byp_comp has no value at ss_cold" in capsys.readouterr().err


def test_run_missing(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    shutil.rmtree(runs / "byp_switch")
    assert bypass.main(arguments(tmp_path)) == 1
    assert "byp_switch/spec/values.csv: cannot be read" in capsys.readouterr().err


def test_gain_sweep_against_row(tmp_path, capsys):
    runs = make_runs(tmp_path / "runs")
    write_values(runs / "amplifier" / "spec", [("gain", "tt bypass=1.0", -3.9),
                                               ("gain", "tt", 2 * 21.595)])
    assert bypass.main(arguments(tmp_path)) == 1
    assert "the bench's gain_db 43.1900 dB" in capsys.readouterr().err


def test_bad_start_time(tmp_path):
    make_runs(tmp_path / "runs")
    with pytest.raises(SystemExit):
        bypass.main(arguments(tmp_path)[:5] + ["01:10 on the 25th"] + arguments(tmp_path)[6:])
