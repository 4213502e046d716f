# ==============================================================================
# test_noisefigure.py    Noise figure post script against known answers
# ==============================================================================

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gomin import noisefigure
from post_io import printed_figures, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
ATTENUATOR_DECK = ROOT / "tests" / "cases" / "attenuator_noise.sp"
BOLTZMANN = 1.380649e-23


def inoise_for(factor, source_ohm=50.0):
    return math.sqrt((factor - 1) * 4 * BOLTZMANN * 290 * source_ohm)


def run(capsys, *argv):
    code = noisefigure.main([str(arg) for arg in argv])
    captured = capsys.readouterr()
    return code, printed_figures(captured.out), captured.err


# ==============================================================================
# Known answers
# ==============================================================================

def test_factor_two_is_3_01_db(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    write_wrdata(path, {"frequency": [2.40e9, 2.44e9, 2.48e9],
                        "inoise_spectrum": [inoise_for(5), inoise_for(2), inoise_for(5)],
                        "onoise_spectrum": [1e-9, 1e-9, 1e-9]})
    code, figures, _ = run(capsys, path, "--source-ohm", 50, "--frequency", 2.44e9)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_source_resistance_scales_the_reference(tmp_path, capsys):
    # Same spectrum against 200 ohm: inoise^2 / (4 k 290 200) is a quarter, F = 1.25.
    path = tmp_path / "noise.txt"
    write_wrdata(path, {"frequency": [2.44e9], "inoise_spectrum": [inoise_for(2)]})
    code, figures, _ = run(capsys, path, "--source-ohm", 200, "--frequency", 2.44e9)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(1.25), abs=1e-4)


@pytest.mark.parametrize("frequencies, expected_factor", [
    ([2.43e9, 2.445e9], 3.0),
    ([2.435e9, 2.45e9], 2.0),
])
def test_nearest_point_in_both_orders(tmp_path, capsys, frequencies, expected_factor):
    path = tmp_path / "noise.txt"
    write_wrdata(path, {"frequency": frequencies,
                        "inoise_spectrum": [inoise_for(2), inoise_for(3)]})
    code, figures, _ = run(capsys, path, "--frequency", 2.44e9)
    assert code == 0
    assert figures["nf_db"] == pytest.approx(10 * math.log10(expected_factor), abs=1e-4)


def test_no_point_within_one_percent_fails(tmp_path, capsys):
    path = tmp_path / "noise.txt"
    write_wrdata(path, {"frequency": [2.0e9, 2.5e9], "inoise_spectrum": [1e-9, 1e-9]})
    code, figures, err = run(capsys, path, "--frequency", 2.44e9)
    assert code != 0 and not figures
    assert "within 1%" in err


# ==============================================================================
# Resistive attenuator in ngspice
# ==============================================================================

@pytest.mark.parametrize("celsius", [-40, 85])
def test_attenuator_matches_friis(tmp_path, celsius):
    # Matched T pad of voltage ratio 3, so L = 9 and F = 1 + 8 T / 290.
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on the PATH"
    deck = tmp_path / ATTENUATOR_DECK.name
    shutil.copy(ATTENUATOR_DECK, deck)
    simulation = subprocess.run([ngspice, "-b", "-D", f"celsius={celsius}", deck.name],
                                cwd=tmp_path, capture_output=True, text=True, timeout=60)
    assert simulation.returncode == 0, simulation.stdout + simulation.stderr
    assert f"TEMP = {celsius:.6f}" in simulation.stdout

    post = subprocess.run([sys.executable, "-m", "gomin.noisefigure", "attenuator_noise.txt",
                           "--source-ohm", "50", "--frequency", "2.44e9"],
                          cwd=ROOT, capture_output=True, text=True, timeout=60,
                          env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert post.returncode == 0, post.stderr
    name, value = post.stdout.strip().split(" = ")
    assert name == "nf_db"
    factor = 10 ** (float(value) / 10)
    assert factor == pytest.approx(1 + 8 * (celsius + 273.15) / 290, rel=0.01)


# ==============================================================================
# Bad input
# ==============================================================================

GOOD_HEADER = " frequency       inoise_spectrum onoise_spectrum\n"
GOOD_ROW = " 2.44000000e+09  2.26944294e-09  3.78240489e-10 \n"


@pytest.mark.parametrize("text, complaint", [
    (None, "cannot be read"),
    ("", "empty file"),
    (GOOD_HEADER, "no data"),
    (" frequency       onoise_spectrum\n 2.44000000e+09  3.78240489e-10 \n",
     "no column 'inoise_spectrum'"),
    (GOOD_HEADER + " 2.44000000e+09  2.2694x294e-09  3.78240489e-10 \n",
     "line 2, column 2 (inoise_spectrum): '2.2694x294e-09' is not a number"),
    (GOOD_HEADER + GOOD_ROW + " 2.46000000e+09  nan  3.78240489e-10 \n",
     "line 3, column 2 (inoise_spectrum): 'nan' is not finite"),
    (GOOD_HEADER + " 2.44000000e+09  2.26944294e-09 \n", "line 2 has 2 fields"),
    (GOOD_ROW, "not a header"),
    (" frequency       frequency       inoise_spectrum\n" + GOOD_ROW,
     "column 'frequency' appears twice"),
    (GOOD_HEADER + " 2.44000000e+09 -2.26944294e-09  3.78240489e-10 \n", "negative"),
])
def test_bad_input_fails(tmp_path, capsys, text, complaint):
    path = tmp_path / "noise.txt"
    if text is not None:
        path.write_text(text)
    code, figures, err = run(capsys, path)
    assert code != 0
    assert not figures
    assert str(path) in err
    assert complaint in err
