# ==============================================================================
# test_figures.py    Datasheet curves against hand-worked networks
# ==============================================================================

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from gomin import figures, twoport
from gomin.wrdata import PostError, read_wrdata
from post_io import bench_zparams, write_wrdata
from test_envelope import wake_record, wake_time

ROOT = Path(__file__).resolve().parents[1]
CUT_ZPARAMS = ROOT / "tests" / "cases" / "figures_zparams_cut.txt"
SOURCE_OHM = 50.0
LOAD_FARAD = 200e-15
FREQUENCY = 2.44e9
OMEGA_C = 2 * np.pi * FREQUENCY * LOAD_FARAD


def sp_folder(folder, frequency, macro_y, printed_gain_db):
    """zparams.txt as the sp bench writes it, with the terminations in place."""
    columns = bench_zparams(frequency, macro_y, SOURCE_OHM, LOAD_FARAD)
    folder.mkdir(parents=True, exist_ok=True)
    write_wrdata(folder / "zparams.txt", columns)
    (folder / "run.log").write_text(f"gain_db             =  {printed_gain_db:.6e}\n"
                                    f"s11_db              =  -9.0e+00 at=  2.4e+09\n")
    z = np.empty((len(columns["frequency"]), 2, 2), dtype=complex)
    for row in (1, 2):
        for column in (1, 2):
            z[:, row - 1, column - 1] = (columns[f"re_z{row}{column}"]
                                         + 1j * columns[f"im_z{row}{column}"])
    return folder, z


# ==============================================================================
# Hand-worked networks
# ==============================================================================

# Unilateral stage, 100 ohm across the input and a transconductance gm into
# the 200 fF load alone:
#   S11 = (100 - 50) / (100 + 50) = 1/3, so -9.542 dB at any load
#   V1 = (1 V / 50) / (1/50 + 1/100) = 2/3 V
#   |V2| = gm V1 / (omega C)
#   gain = |V2| / 0.5 V = (4/3) gm / (omega C), so gm = 7.5 omega C gives 10 (20 dB)
STAGE_Y = np.array([[1 / 100, 0], [-7.5 * OMEGA_C, 0]])


def test_unilateral_stage(tmp_path):
    frequency = np.linspace(2.0e9, 3.0e9, 11)
    models = [STAGE_Y * [[1, 1], [f / FREQUENCY, 1]] for f in frequency]
    folder, _ = sp_folder(tmp_path, frequency, models, 20.0)
    run = figures.sp_run(folder)
    np.testing.assert_allclose(run["s11_db"], 20 * math.log10(1 / 3), atol=1e-6)
    np.testing.assert_allclose(run["gain_db"], 20.0, atol=1e-6)
    assert run["gain_offset"] == pytest.approx(0, abs=1e-6)


def test_bilateral_network_matches_bench_readings(tmp_path):
    # The bench reads S11 as 2 v(rfin) - 1 and gain as v(rfout) / 0.5, with
    # 1 V behind 50 ohm, so both follow from the terminated Z by hand.
    generator = np.random.default_rng(3)
    frequency = np.linspace(2.0e9, 3.0e9, 6)
    models = (generator.uniform(0.002, 0.03, (6, 2, 2))
              + 1j * generator.uniform(-0.02, 0.02, (6, 2, 2)))
    models[:, 1, 0] -= 0.1
    folder, z = sp_folder(tmp_path, frequency, models, 0.0)
    curves = figures.sp_curves(read_wrdata(folder / "zparams.txt", twoport.COLUMNS))
    reflection = 2 * z[:, 0, 0] / SOURCE_OHM - 1
    gain = 2 * np.abs(z[:, 1, 0]) / SOURCE_OHM
    np.testing.assert_allclose(curves["s11_db"], 20 * np.log10(np.abs(reflection)),
                               atol=1e-6)
    np.testing.assert_allclose(curves["gain_db"], 20 * np.log10(gain), atol=1e-6)


def test_gain_against_bench_print(tmp_path):
    frequency = [2.0e9, 2.44e9, 3.0e9]
    models = [STAGE_Y] * 3
    folder, _ = sp_folder(tmp_path, frequency, models, 20.04)
    assert figures.sp_run(folder)["gain_at_carrier"] == pytest.approx(20.0, abs=1e-6)

    (folder / "run.log").write_text("gain_db             =  2.010000e+01\n")
    with pytest.raises(PostError, match="the bench printed 20.1000 dB"):
        figures.sp_run(folder)


def test_wake_entry_times(tmp_path):
    taus = [20e-9, 40e-9, 60e-9, 30e-9]
    wake_record(tmp_path / "wake.txt", taus)
    run = figures.wake_run(tmp_path, lambda message: None)
    assert run["tran_gain_db"] == pytest.approx(15.0, abs=0.01)
    entries = [interval["entry"] for interval in run["intervals"]]
    np.testing.assert_allclose(entries, [wake_time(tau) for tau in taus], rtol=0.02)
    assert [interval["sleep"] is None for interval in run["intervals"]] == [
        True, False, False, False]


# ==============================================================================
# Bad input
# ==============================================================================

def test_cut_zparams_fails(tmp_path):
    shutil.copy(CUT_ZPARAMS, tmp_path / "zparams.txt")
    (tmp_path / "run.log").write_text("gain_db = 2.0e+01\n")
    with pytest.raises(PostError, match="line 4 has 6 fields, the header has 9"):
        figures.sp_run(tmp_path)


def test_narrow_noise_sweep_fails(tmp_path):
    frequency = np.linspace(2.42e9, 2.46e9, 5)
    write_wrdata(tmp_path / "noise.txt", {"frequency": frequency,
                                          "inoise_spectrum": np.full(5, 1e-9)})
    (tmp_path / "post.log").write_text("nf_db = 0.5\n")
    with pytest.raises(PostError, match="short of 2 to 3 GHz"):
        figures.noise_run(tmp_path)


def test_missing_run_fails(tmp_path, capsys):
    code = figures.main(["--runs", str(tmp_path), "--out", str(tmp_path / "out")])
    assert code != 0
    assert "sp_tt/spec/sp/tt: no run folder" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
