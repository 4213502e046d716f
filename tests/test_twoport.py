# ==============================================================================
# test_twoport.py    Rollett K post script against hand-worked networks
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from gomin import twoport
from post_io import bench_zparams, printed_figures, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
RC_DECK = ROOT / "tests" / "cases" / "twoport_rc_pi.sp"
SOURCE_OHM = 50.0
LOAD_FARAD = 200e-15
COLUMNS = ["frequency", "re_z11", "im_z11", "re_z21", "im_z21",
           "re_z12", "im_z12", "re_z22", "im_z22"]


def bench_file(path, frequency, macro_y, order=COLUMNS):
    # The bench sees the macro with 50 ohm across port 1 and 200 fF on port 2.
    columns = bench_zparams(frequency, macro_y, SOURCE_OHM, LOAD_FARAD)
    write_wrdata(path, {name: columns[name] for name in order})
    return path


def run(capsys, path):
    code = twoport.main([str(path), "--source-ohm", str(SOURCE_OHM),
                         "--load-farad", str(LOAD_FARAD)])
    captured = capsys.readouterr()
    return code, printed_figures(captured.out), captured.err


# ==============================================================================
# Hand-worked networks
# ==============================================================================

# RC pi network at 1 GHz, admittances normalised to 50 ohm:
#   shunt C at port 1 with 1/(omega C) = 50 ohm, so y1 = j
#   series R of 50 ohm, so ys = 1
#   shunt R of 50 ohm at port 2, so y2 = 1
#   y = [[1 + j, -1], [-1, 2]]
#   I + y = [[2 + j, -1], [-1, 3]], det = 3 (2 + j) - 1 = 5 + 3j, |det|^2 = 34
#   S = (I - y)(I + y)^-1 = [[1 - 3j, 2], [2, -1 - j]] / (5 + 3j)
#   |S11|^2 = 10/34, |S22|^2 = 2/34, |S12 S21| = 4/34
#   Delta = ((1 - 3j)(-1 - j) - 4) / (5 + 3j)^2 = (-8 + 2j) / (5 + 3j)^2, |Delta|^2 = 68/34^2 = 2/34
#   K = (1 - 10/34 - 2/34 + 2/34) / (8/34) = 3
#   Delta conj(S11) = (-14 - 22j) / (34 (5 + 3j)), S22 = (-34 - 34j) / (34 (5 + 3j))
#   S22 - Delta conj(S11) = (-20 - 12j) / (34 (5 + 3j)) = -4/34
#   mu = (24/34) / (4/34 + 4/34) = 3
RC_FREQUENCY = 1e9
RC_CAPACITANCE = 1 / (2 * np.pi * RC_FREQUENCY * 50)
RC_Y = np.array([[1 + 1j, -1], [-1, 2]]) / 50

# Unilateral stage plus feedback, real and normalised to 50 ohm:
#   input 0.5, output 1, feedback 0.5 between the ports
#   transconductance 3.5, non-inverting, so the unilateral y21 is -3.5
#   y = [[1, -1/2], [-4, 3/2]]
#   I + y = [[2, -1/2], [-4, 5/2]], det = 5 - 2 = 3
#   S = (I - y)(I + y)^-1 = [[0, 1/2], [4, -1/2]] [[5/2, 1/2], [4, 2]] / 3
#     = [[2/3, 1/3], [8/3, 1/3]]
#   Delta = 2/9 - 8/9 = -2/3
#   K = (1 - 4/9 - 1/9 + 4/9) / (2 * 8/9) = 1/2
#   mu = (1 - 4/9) / (|1/3 + 4/9| + 8/9) = (5/9) / (15/9) = 1/3
FEEDBACK_Y = np.array([[1, -0.5], [-4, 1.5]]) / 50


def test_rc_pi_network(tmp_path, capsys):
    path = bench_file(tmp_path / "z.txt", [RC_FREQUENCY], [RC_Y])
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(3, rel=1e-5)
    assert figures["mu_min"] == pytest.approx(3, rel=1e-5)
    assert figures["k_min_ghz"] == pytest.approx(1.0)


def test_rc_pi_from_element_values(tmp_path, capsys):
    # Built from R and C, the same network reads K of 3 over the whole sweep.
    frequency = np.array([0.5e9, 1e9, 2e9])
    omega = 2 * np.pi * frequency
    y = np.zeros((3, 2, 2), dtype=complex)
    y[:, 0, 0] = 1j * omega * RC_CAPACITANCE + 1 / 50
    y[:, 0, 1] = y[:, 1, 0] = -1 / 50
    y[:, 1, 1] = 2 / 50
    path = bench_file(tmp_path / "z.txt", frequency, y)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(3, rel=1e-5)


def test_rc_pi_network_in_ngspice(tmp_path):
    # The deck drives the same pi network with the sp bench's current sources.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    shutil.copy(RC_DECK, tmp_path / RC_DECK.name)
    simulation = subprocess.run([ngspice, "-b", RC_DECK.name], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    result = subprocess.run([sys.executable, "-m", "gomin.twoport",
                             str(tmp_path / "twoport_rc_pi.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["k_min"]) == pytest.approx(3, rel=1e-4)
    assert float(figures["mu_min"]) == pytest.approx(3, rel=1e-4)


def test_feedback_model_below_one(tmp_path, capsys):
    path = bench_file(tmp_path / "z.txt", [2.44e9], [FEEDBACK_Y])
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(0.5, rel=1e-5)
    assert figures["mu_min"] == pytest.approx(1 / 3, rel=1e-5)
    assert figures["k_min_ghz"] == pytest.approx(2.44)


@pytest.mark.parametrize("models, least_ghz", [
    ([FEEDBACK_Y, RC_Y], 1.0),
    ([RC_Y, FEEDBACK_Y], 2.0),
])
def test_least_k_in_both_orders(tmp_path, capsys, models, least_ghz):
    path = bench_file(tmp_path / "z.txt", [1e9, 2e9], models)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(0.5, rel=1e-5)
    assert figures["mu_min"] == pytest.approx(1 / 3, rel=1e-5)
    assert figures["k_min_ghz"] == pytest.approx(least_ghz)


def test_columns_found_by_name(tmp_path, capsys):
    shuffled = [COLUMNS[0]] + COLUMNS[:0:-1]
    path = bench_file(tmp_path / "z.txt", [2.44e9], [FEEDBACK_Y], order=shuffled)
    code, figures, _ = run(capsys, path)
    assert code == 0
    assert figures["k_min"] == pytest.approx(0.5, rel=1e-5)


def test_terminations_are_taken_out(tmp_path, capsys):
    # Leaving the bench terminations in reads K of the loaded network (2), not 1/2.
    path = bench_file(tmp_path / "z.txt", [2.44e9], [FEEDBACK_Y])
    code = twoport.main([str(path), "--source-ohm", "1e12", "--load-farad", "0"])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert code == 0
    assert float(figures["k_min"]) != pytest.approx(0.5, rel=0.1)


def test_skrf_stability_is_rollett_k():
    generator = np.random.default_rng(7)
    s = generator.normal(size=(50, 2, 2)) + 1j * generator.normal(size=(50, 2, 2))
    s *= 0.6
    network = skrf.Network(frequency=skrf.Frequency(1, 50, 50, unit="GHz"), s=s, z0=50)
    np.testing.assert_allclose(network.stability, twoport.rollett_k(s), rtol=1e-12)


def test_command_line_reads_signoff_dir(tmp_path):
    bench_file(tmp_path / "sp_z.txt", [2.44e9], [FEEDBACK_Y])
    result = subprocess.run([sys.executable, "-m", "gomin.twoport", "sp_z.txt",
                             "--source-ohm", "50", "--load-farad", "200e-15"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == ["k_min", "mu_min", "k_min_ghz"]
    assert float(lines[0].split(" = ")[1]) == pytest.approx(0.5, rel=1e-5)


# ==============================================================================
# Bad input
# ==============================================================================

def test_singular_matrix_fails(tmp_path, capsys):
    path = tmp_path / "z.txt"
    columns = {name: [0.0] if name.startswith("im") else [50.0] for name in COLUMNS}
    columns["frequency"] = [2.44e9]
    write_wrdata(path, columns)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert "singular at 2.44e+09 Hz" in err


def test_unilateral_network_fails(tmp_path, capsys):
    # S12 = 0 makes K infinite, which is not a figure.
    unilateral = np.array([[1, 0], [-4, 1.5]]) / 50
    path = bench_file(tmp_path / "z.txt", [2.44e9], [unilateral])
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert "K is not finite" in err


def bad_file(path, case):
    header = "".join(f" {name:<15}" for name in COLUMNS)
    fields = ["2.44000000e+09"] + ["1.00000000e+01", "-2.00000000e+00"] * 4
    if case == "no column":
        header = header.replace("im_z12", "im_zz2")
    elif case == "text":
        fields[2] = "abc"
    elif case == "nan":
        fields[8] = "nan"
    elif case == "short row":
        fields.pop()
    row = "".join(f" {field}" for field in fields)
    if case == "empty":
        path.write_text("")
    elif case != "missing":
        path.write_text(header + "\n" + row + " \n")


@pytest.mark.parametrize("case, complaint", [
    ("missing", "cannot be read"),
    ("empty", "empty file"),
    ("no column", "no column 'im_z12'"),
    ("text", "line 2, column 3 (im_z11): 'abc' is not a number"),
    ("nan", "line 2, column 9 (im_z22): 'nan' is not finite"),
    ("short row", "line 2 has 8 fields"),
])
def test_bad_input_fails(tmp_path, capsys, case, complaint):
    path = tmp_path / "z.txt"
    bad_file(path, case)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert str(path) in err
    assert complaint in err
