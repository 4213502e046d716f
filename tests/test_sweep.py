# ==============================================================================
# test_sweep.py    Device table reading and the IC of least F
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gomin import icsweep, sweep

CASES = Path(__file__).parent / "cases"
CURRENT = 3e-3
RS = 50.0
FREQUENCY = 2.44e9


# ------------------------------------------------------------------------------
# Known minimum
# ------------------------------------------------------------------------------

# Both files hold one unit with id, gm, cgs and rg fixed, so K is 30 on every
# row, and gamma = 1 + 0.5 ln(IC / 3.7)^2 over twelve IC points from 0.1 to 50.
# F of eq. 32 is then linear in gamma, so it is a parabola in log IC with its
# vertex at IC 3.7, which lies between rows.

@pytest.mark.parametrize("name", ["sweep_parabola_ascending.csv",
                                  "sweep_parabola_descending.csv"])
def test_known_minimum_in_either_order(name):
    table = sweep.read_table(CASES / name)
    result = sweep.best_ic(table, CURRENT, RS, FREQUENCY)
    assert result.refined
    assert result.ic == pytest.approx(3.7, rel=1e-9)
    assert result.fingers == pytest.approx(30.0, rel=1e-12)
    assert result.fingers_integer == 30

    # F at the vertex is that of gamma = 1
    expected = 1 + 2.0 / RS + 1.0 / (60e-3 * RS) + 60e-3 * RS * (1 + 2.0 / RS) ** 2 \
        * (2 * math.pi * FREQUENCY * 600e-15 / 60e-3) ** 2
    assert result.noise_factor == pytest.approx(expected, rel=1e-9)
    nearest = np.argmin(np.abs(np.log(table["ic"] / 3.7)))
    assert result.index == nearest


def test_order_does_not_change_any_row():
    ascending = sweep.read_table(CASES / "sweep_parabola_ascending.csv")
    descending = sweep.read_table(CASES / "sweep_parabola_descending.csv")
    first = sweep.best_ic(ascending, CURRENT, RS, FREQUENCY)
    second = sweep.best_ic(descending, CURRENT, RS, FREQUENCY)
    assert np.allclose(first.noise_factors, second.noise_factors[::-1], rtol=1e-12)
    assert first.index == 11 - second.index


def test_minimum_at_table_edge_is_the_lowest_row():
    table = sweep.read_table(CASES / "sweep_parabola_ascending.csv")
    upper = {name: values[:4] for name, values in table.items()}
    result = sweep.best_ic(upper, CURRENT, RS, FREQUENCY)
    assert not result.refined
    assert result.index == 3
    assert result.ic == pytest.approx(table["ic"][3], rel=1e-12)


# ------------------------------------------------------------------------------
# gamma from the column or from alpha
# ------------------------------------------------------------------------------

def test_gamma_column_and_alpha_agree():
    table = sweep.read_table(CASES / "sweep_gamma_column.csv")
    from_column = sweep.best_ic(table, CURRENT, RS, FREQUENCY)
    from_alpha = sweep.best_ic(table, CURRENT, RS, FREQUENCY, alpha=0.2)
    assert np.allclose(from_column.noise_factors, from_alpha.noise_factors, rtol=1e-6)
    assert from_column.ic == pytest.approx(from_alpha.ic, rel=1e-6)
    assert from_column.fingers_integer == from_alpha.fingers_integer

    # F falls in weak inversion and rises in strong inversion
    assert 0.1 < from_alpha.ic < 50.0
    assert from_alpha.refined


def test_alpha_changes_the_answer():
    table = sweep.read_table(CASES / "sweep_gamma_column.csv")
    weak = sweep.best_ic(table, CURRENT, RS, FREQUENCY, alpha=0.2)
    strong = sweep.best_ic(table, CURRENT, RS, FREQUENCY, alpha=0.4)
    assert strong.ic < weak.ic


def test_no_gamma_and_no_alpha_is_an_error():
    table = sweep.read_table(CASES / "sweep_gamma_column.csv")
    del table["gamma"]
    with pytest.raises(ValueError, match="gamma"):
        sweep.best_ic(table, CURRENT, RS, FREQUENCY)


# ------------------------------------------------------------------------------
# Garbled tables
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, row, column", [
    ("sweep_missing_column.csv", "0 (header)", "cgs"),
    ("sweep_text_in_number.csv", "2", "gm"),
    ("sweep_empty.csv", "0 (header)", "ic"),
    ("sweep_header_only.csv", "1", "ic"),
    ("sweep_nan.csv", "3", "rg"),
    ("sweep_infinity.csv", "2", "cgs"),
    ("sweep_negative.csv", "2", "id"),
])
def test_garbled_table_names_file_row_and_column(name, row, column):
    with pytest.raises(sweep.TableError) as caught:
        sweep.read_table(CASES / name)
    message = str(caught.value)
    assert name in message
    assert f"row {row}," in message
    assert f"column {column}:" in message


def test_missing_file_is_an_error():
    with pytest.raises(sweep.TableError, match="sweep_absent.csv"):
        sweep.read_table(CASES / "sweep_absent.csv")


def test_written_table_reads_back(tmp_path):
    columns = {"ic": np.array([0.5, 1.0]), "id": np.array([1e-5, 2e-5]),
               "gm": np.array([3e-4, 5e-4]), "cgs": np.array([4e-15, 5e-15]),
               "rg": np.array([80.0, 81.0]), "gamma": np.array([0.8, 0.9]),
               "vgs": np.array([0.40, 0.45])}
    path = tmp_path / "device_table.csv"
    sweep.write_table(path, columns)
    table = sweep.read_table(path)
    assert set(table) == {"ic", "id", "gm", "cgs", "rg", "gamma"}
    for name in table:
        assert np.allclose(table[name], columns[name], rtol=1e-6)


# ------------------------------------------------------------------------------
# ngspice output and the IC fit
# ------------------------------------------------------------------------------

def test_ngspice_log_is_parsed():
    data, voltages = icsweep.parse_log(CASES / "sweep_ngspice_log.txt",
                                       ("OP", "LF", "HF", "ND", "NG"))
    assert list(voltages) == [0.40, 0.42, 0.44]
    assert data["OP"][1, 0] == pytest.approx(2.09318e-05)
    assert data["LF"][2, 1] == pytest.approx(1.0208e-14)
    assert data["HF"][0, 0] == pytest.approx(84.7988)
    assert data["ND"].shape == (3, 4)


def test_garbled_ngspice_log_names_line_and_column():
    with pytest.raises(icsweep.SweepError) as caught:
        icsweep.parse_log(CASES / "sweep_ngspice_garbled.txt",
                          ("OP", "LF", "HF", "ND", "NG"))
    message = str(caught.value)
    assert "sweep_ngspice_garbled.txt" in message
    assert "line 19, column 3" in message


def test_specific_current_fit_recovers_ekv_device():
    # gm n UT / ID = 2 / (1 + sqrt(1 + 4 IC)) with n 1.3 and Ispec 20 uA
    ic = np.logspace(-3, 2, 41)
    drain_current = 20e-6 * ic
    gm = drain_current / (1.3 * icsweep.THERMAL_VOLTAGE) * 2 / (1 + np.sqrt(1 + 4 * ic))
    slope_factor, specific_current = icsweep.fit_specific_current(drain_current, gm)
    assert slope_factor == pytest.approx(1.3, rel=2e-3)
    assert specific_current == pytest.approx(20e-6, rel=1e-2)
