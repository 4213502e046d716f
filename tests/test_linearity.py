# ==============================================================================
# test_linearity.py    Linearity table from synthetic im3 and sp runs
# ==============================================================================

import math

import pytest

from gomin import linearity
from gomin.datasheet import CORNERS, number
from test_im3 import GAIN, cubic_iip3_dbm, record

# a cubic of known intercept at each corner, weaker at the cold corners
CUBICS = {"tt": -1500.0, "ss_hot": -2500.0, "ss_cold": -750.0, "ff_hot": -2000.0,
          "ff_cold": -1000.0}
SP_GAIN_DB = 20 * math.log10(GAIN) + 0.02


def corner_runs(root, corners=CORNERS, pair_dbm=-35.0, bench_gain=SP_GAIN_DB):
    for corner in corners:
        im3_folder = root / "spec" / "im3" / corner
        im3_folder.mkdir(parents=True)
        cubic = CUBICS[corner]
        record(im3_folder / "tone40.txt", -40, cubic=cubic)
        record(im3_folder / "tone20.txt", -20, cubic=cubic)
        record(im3_folder / "twotone.txt", pair_dbm, pair_dbm, cubic=cubic)
        sp_folder = root / "spec" / "sp" / corner
        sp_folder.mkdir(parents=True)
        (sp_folder / "run.log").write_text(f"gain_db             =  {bench_gain:.6e}\n"
                                           f"s11_db              =  -2.0e+01 at=  2.4e+09\n")


def model_run(root, iip3="-7.25"):
    folder = root / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(f"gain_db = 20.1\niip3_dbm = {iip3}\n")


def arguments(tmp_path):
    return ["--runs", str(tmp_path / "corners"), "--second", str(tmp_path / "second"),
            "--model", str(tmp_path / "model"), "--run", "the runs of a test",
            "--table", str(tmp_path / "linearity.rst"),
            "--record", str(tmp_path / "linearity.md")]


def test_table(tmp_path):
    corner_runs(tmp_path / "corners")
    corner_runs(tmp_path / "second", corners=["tt"], pair_dbm=-40.0)
    model_run(tmp_path / "model")
    assert linearity.main(arguments(tmp_path)) == 0

    figures, _ = linearity.corner_figures(tmp_path / "corners", "ss_hot")
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(CUBICS["ss_hot"]), abs=0.2)
    assert figures["gain_difference_db"] == pytest.approx(
        figures["small_gain_db"] - SP_GAIN_DB, abs=1e-5)

    table = (tmp_path / "linearity.rst").read_text()
    assert "-7.25" in table
    cold, _ = linearity.corner_figures(tmp_path / "corners", "ss_cold")
    assert f"     - {number(cold['iip3_dbm'])}" in table
    text = (tmp_path / "linearity.md").read_text()
    assert "| ff_cold |" in text and "3.0" in text


def test_missing_corner(tmp_path, capsys):
    corner_runs(tmp_path / "corners", corners=["tt", "ss_hot", "ss_cold", "ff_hot"])
    corner_runs(tmp_path / "second", corners=["tt"], pair_dbm=-40.0)
    model_run(tmp_path / "model")
    assert linearity.main(arguments(tmp_path)) == 1
    assert "no run of im3 at ff_cold" in capsys.readouterr().err


def test_garbled_model_log(tmp_path, capsys):
    corner_runs(tmp_path / "corners")
    corner_runs(tmp_path / "second", corners=["tt"], pair_dbm=-40.0)
    model_run(tmp_path / "model", iip3="nan-ish")
    assert linearity.main(arguments(tmp_path)) == 1
    assert "command.log" in capsys.readouterr().err


def test_second_level_too_close(tmp_path, capsys):
    corner_runs(tmp_path / "corners")
    corner_runs(tmp_path / "second", corners=["tt"], pair_dbm=-35.0)
    model_run(tmp_path / "model")
    assert linearity.main(arguments(tmp_path)) == 1
    assert "too close" in capsys.readouterr().err


def second_run(root, name, pair_dbm, cubic):
    folder = root / "spec" / "im3" / name
    folder.mkdir(parents=True)
    record(folder / "twotone.txt", pair_dbm, pair_dbm, cubic=cubic)


def test_second_level_leaves_the_bypass_run_out(tmp_path):
    corner_runs(tmp_path / "corners")
    second_run(tmp_path / "second", "tt_bypass_1_pair_dbm_-40.0", -30.0, -10.0)
    second_run(tmp_path / "second", "tt_pair_dbm_-40.0", -40.0, CUBICS["tt"])
    _, first_pair = linearity.corner_figures(tmp_path / "corners", "tt")
    level, iip3, slope = linearity.second_level(tmp_path / "second", first_pair)
    assert level == pytest.approx(-40.0, abs=0.05)
    assert iip3 == pytest.approx(cubic_iip3_dbm(CUBICS["tt"]), abs=0.2)
    assert slope == pytest.approx(3.0, abs=0.1)


def test_two_amplifier_runs_at_the_second_level_fail(tmp_path):
    second_run(tmp_path / "second", "tt_pair_dbm_-40.0", -40.0, CUBICS["tt"])
    second_run(tmp_path / "second", "tt_pair_dbm_-45.0", -45.0, CUBICS["tt"])
    with pytest.raises(linearity.TableError, match="expected one run at tt, found 2"):
        linearity.second_level(tmp_path / "second", None)
