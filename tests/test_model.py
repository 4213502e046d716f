# ==============================================================================
# test_model.py    Model fit against circuits with known values
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np
import pytest

from gomin import im3, model, modelbench
from gomin.model import (DRAIN, GATE, INNER, SOURCE, STACK, ModelError,
                         stage_response)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
OMEGA = 2 * math.pi * model.FREQUENCY
BOLTZMANN = 1.380649e-23

KNOWN = {"cex": 0.25e-12, "cg": 0.2e-12, "gp": 5e-5, "rg": 5.0, "cgs": 0.3e-12,
         "cgd": 0.16e-12, "csb": 0.16e-12, "gm": 0.047, "gmb": 5e-3, "gst": 1e-3,
         "cst": 0.2e-12, "gds": 3e-3, "gcasc": 0.031, "gds2": 2.6e-3,
         "cds2": 27e-15, "gt": 1.65e-3, "ctk": 0.81e-12}
CB, C_GIN, GAMMA, Q = 3e-12, 18e-15, 0.65, 15.0


# ==============================================================================
# Synthetic stage runs
# ==============================================================================

def _put(values, name, number):
    values[f"{name}_re"] = number.real
    values[f"{name}_im"] = number.imag


def stage_values(elements=KNOWN, gamma=GAMMA, temperature_c=27.0):
    values = {"gate_dc": 0.48, "drain_dc_ma": 3.2, "cex_copy_ff": elements["cex"] * 1e15}
    series = 1j * OMEGA * CB
    _put(values, "gin_gate", -series)
    _put(values, "gin_gin", series + 1j * OMEGA * C_GIN)

    runs = {"gate": ({GATE: 1.0, SOURCE: 0.0, DRAIN: 0.0}, {}),
            "src": ({GATE: 0.0, SOURCE: 1.0, DRAIN: 0.0}, {}),
            "stack": ({GATE: 0.0, SOURCE: 0.0, DRAIN: 0.0}, {STACK: 1.0}),
            "drn": ({GATE: 0.0, SOURCE: 0.0, DRAIN: 1.0}, {})}
    for run, (held, injected) in runs.items():
        voltages, currents = stage_response(elements, OMEGA, held, injected)
        gate = currents[GATE] + (series if run == "gate" else 0)
        _put(values, f"{run}_gate", gate)
        _put(values, f"{run}_src", currents[SOURCE])
        _put(values, f"{run}_drn", currents[DRAIN])
        _put(values, f"{run}_stack", voltages[STACK])

    # drain noise from the tank, R_G and the channel
    held = {GATE: 0.0, SOURCE: 0.0, DRAIN: 0.0}
    four_kt = 4 * BOLTZMANN * (temperature_c + 273.15)
    _, channel = stage_response(elements, OMEGA, held, {STACK: -1.0, SOURCE: 1.0})
    rg = elements["rg"]
    _, gate = stage_response(elements, OMEGA, held, {INNER: 1 / rg, GATE: -1 / rg})
    density = four_kt * (elements["gt"] + rg * abs(gate[DRAIN]) ** 2
                         + gamma * elements["gm"] * abs(channel[DRAIN]) ** 2)
    values["drain_noise"] = math.sqrt(density)
    values["coil_re"], values["coil_im"] = OMEGA * 1e-9 / Q, OMEGA * 1e-9
    return values


# ==============================================================================
# Known answers
# ==============================================================================

def test_stage_fit_returns_the_known_circuit():
    stage = model.fit_stage(stage_values(), 27.0)
    for name, value in KNOWN.items():
        assert getattr(stage, name) == pytest.approx(value, rel=2e-3), name
    assert stage.cb == pytest.approx(CB, rel=1e-9)
    assert stage.c_gin == pytest.approx(C_GIN, rel=1e-6)
    assert stage.gamma == pytest.approx(GAMMA, rel=2e-3)
    assert stage.coil_q == pytest.approx(Q, rel=1e-9)
    assert stage.misfit < 1e-4


def test_stage_fit_follows_a_doubled_gm():
    doubled = dict(KNOWN, gm=2 * KNOWN["gm"])
    stage = model.fit_stage(stage_values(doubled), 27.0)
    assert stage.gm == pytest.approx(2 * KNOWN["gm"], rel=2e-3)


def test_gamma_is_taken_at_the_run_temperature():
    hot = model.fit_stage(stage_values(temperature_c=85.0), 85.0)
    assert hot.gamma == pytest.approx(GAMMA, rel=2e-3)
    cold = model.fit_stage(stage_values(temperature_c=85.0), -40.0)
    assert cold.gamma > 1.3 * GAMMA


def test_cubic_fit_finds_known_coefficients_of_either_sign():
    gate = np.linspace(0.42, 0.54, 31)
    offset = gate - 0.48
    for cubic in (0.5, -0.5):
        current = 3.2e-3 + 0.044 * offset + 0.3 * offset ** 2 + cubic * offset ** 3
        linear, found = model.fit_cubic(gate, current, 0.48)
        assert linear == pytest.approx(0.044, rel=1e-9)
        assert found == pytest.approx(cubic, rel=1e-6)


def test_buffer_fit_returns_its_norton_source():
    gf, go, co, noise = 10.7e-3, 14.7e-3, 0.26e-12, 1.26e-9
    total = go + 1j * OMEGA * (co + model.LOAD_FARAD)
    gain = gf / total
    values = {"gain_re": gain.real, "gain_im": gain.imag, "out_noise": noise,
              "out_admittance_re": total.real, "out_admittance_im": total.imag}
    buffer = model.fit_buffer(values)
    assert buffer.gf == pytest.approx(gf, rel=1e-9)
    assert buffer.go == pytest.approx(go, rel=1e-9)
    assert buffer.co == pytest.approx(co, rel=1e-9)
    assert buffer.sout == pytest.approx(noise ** 2 * abs(total) ** 2, rel=1e-9)


def test_emf_gives_the_level_that_the_im3_reader_finds():
    assert model.emf_amplitude(-30.0) == pytest.approx(0.02, rel=1e-12)
    assert im3.available_dbm(model.emf_amplitude(-30.0)) == pytest.approx(-30.0, abs=1e-12)


# ==============================================================================
# Compression, levels in either order
# ==============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_compression_point_by_interpolation(order):
    levels = np.arange(-30.0, 1.0, 2.0)[::order]
    gains = np.where(levels < -10, 20.0, 20.0 - 0.1 * (levels + 10))
    assert model.compression_point(levels, gains) == pytest.approx(0.0, abs=1e-9)


# ==============================================================================
# Missing or garbled input
# ==============================================================================

def test_printed_value_that_is_garbled_fails():
    with pytest.raises(ModelError, match="not a number"):
        model.read_printed(CASES / "model_stage_garbled.log", ["gate_dc", "drain_dc_ma"])


def test_printed_value_that_is_missing_fails():
    with pytest.raises(ModelError, match="gate_gate_re"):
        model.read_printed(CASES / "model_stage_short.log", model.STAGE_NAMES)


def test_missing_log_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot be read"):
        model.read_printed(tmp_path / "stage.log", ["gate_dc"])


def test_macro_without_its_source_coil_fails():
    with pytest.raises(ModelError, match="ls"):
        model.read_macro(CASES / "model_macro_no_ls.spice")


def test_macro_of_the_project_reads_its_coils():
    macro = model.read_macro(ROOT / "spice" / "gomin_macro.spice")
    assert macro["lg"] == pytest.approx(5.4e-9)
    assert macro["ls"] == pytest.approx(1.45e-9)
    assert macro["c_rfin"] == pytest.approx(20e-15)


def test_stage_that_cannot_be_fitted_fails():
    values = stage_values()
    values["stack_stack_re"] *= -30
    with pytest.raises(ModelError):
        model.fit_stage(values, 27.0)


def test_drain_noise_below_the_tank_fails():
    values = stage_values()
    values["drain_noise"] = 1e-13
    with pytest.raises(ModelError, match="nothing for the channel"):
        model.fit_stage(values, 27.0)


def test_bench_without_its_signoff_variables_fails(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert modelbench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_deck_without_the_macro_include_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    corner = modelbench.Corner(tmp_path, tmp_path / "header.spice", netlist, 27.0)
    with pytest.raises(ModelError, match="include"):
        modelbench.transistor_deck(corner, "tests/cases/attenuator_noise.sp")


# ==============================================================================
# Bypass block and the stage off
# ==============================================================================

BAND = np.linspace(1e9, 4e9, 151)
CLOSED = {"r": 148.0, "c": 2.5e-12, "g_gin": 5e-5, "c_gin": 20e-15, "g_drn": 6.8e-3,
          "c_drn": 65e-15}
OPEN = {"r": 0.0, "c": 0.05e-15, "g_gin": 1e-7, "c_gin": 7.3e-15, "g_drn": 5e-5,
        "c_drn": 36e-15}


def pi_table(elements, frequency=BAND, series_henry=0.0):
    """byp.sp columns of a pi written out by hand, with an optional coil in the path."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    if elements["r"] > 0 or series_henry > 0:
        path = 1 / (elements["r"] + 1j * omega * series_henry
                    + 1 / (1j * omega * elements["c"]))
    else:
        path = 1j * omega * elements["c"]
    gin = elements["g_gin"] + 1j * omega * elements["c_gin"]
    drn = elements["g_drn"] + 1j * omega * elements["c_drn"]
    table = {"frequency": np.asarray(frequency, dtype=float)}
    for name, value in (("y11", gin + path), ("y21", -path), ("y12", -path),
                        ("y22", drn + path)):
        table[f"{name}_re"], table[f"{name}_im"] = value.real, value.imag
    return table


# gate, source and drain branches of a stage that is off, and its Cb to gin
OFF_G = {"gate": 4.5e-4, "src": 2.8e-5, "drn": 1.6e-3, "gs": 4e-6, "gd": -1.8e-6,
         "sd": -1.2e-6}
OFF_C = {"gate": 0.24e-12, "src": 0.15e-12, "drn": 0.85e-12, "gs": 0.43e-12,
         "gd": 8e-15, "sd": 4.7e-15}


def off_values(gm=0.0):
    """Stage-off prints of the stage bench, from a network of the branches above.

    gm, drain current per gate volt, breaks the reciprocity of a stage left on.
    """
    ports = ("gate", "src", "drn")
    pairs = {("gate", "src"): "gs", ("gate", "drn"): "gd", ("src", "drn"): "sd"}
    matrix = np.zeros((3, 3), dtype=complex)
    for index, port in enumerate(ports):
        matrix[index, index] += OFF_G[port] + 1j * OMEGA * OFF_C[port]
    for (a, b), name in pairs.items():
        branch = OFF_G[name] + 1j * OMEGA * OFF_C[name]
        i, j = ports.index(a), ports.index(b)
        matrix[i, i] += branch
        matrix[j, j] += branch
        matrix[i, j] -= branch
        matrix[j, i] -= branch
    matrix[2, 0] += gm
    series = 1j * OMEGA * CB
    matrix[0, 0] += series
    values = {}
    _put(values, "gin_gate", -series)
    for column, driven in enumerate(ports):
        for row, port in enumerate(ports):
            _put(values, f"off_{driven}_{port}", matrix[row, column])
    return values


# Known answers

def test_bypass_fit_returns_the_known_pi_of_each_state():
    bypass = model.fit_bypass(pi_table(CLOSED), pi_table(OPEN))
    for name, value in CLOSED.items():
        assert getattr(bypass.closed, name) == pytest.approx(value, rel=1e-9), name
    for name, value in OPEN.items():
        assert getattr(bypass.open, name) == pytest.approx(value, rel=1e-9, abs=1e-30), name
    assert bypass.misfit < 1e-9


def test_bypass_fit_is_taken_at_2_44_ghz_and_held_over_the_band():
    # a 0.2 nH coil in the path is a small reactance against 148 ohm, so the
    # pi still fits, and at 2.44 GHz the series capacitance takes the coil in
    table = pi_table(CLOSED, series_henry=0.2e-9)
    bypass = model.fit_bypass(table, pi_table(OPEN))
    reactance = 1 / (OMEGA * CLOSED["c"]) - OMEGA * 0.2e-9
    assert bypass.closed.c == pytest.approx(1 / (OMEGA * reactance), rel=1e-9)
    assert bypass.closed.r == pytest.approx(CLOSED["r"], rel=1e-9)
    assert 1e-4 < bypass.misfit < model.BYPASS_MISFIT


def test_bypass_parameters_are_those_of_the_verilog_a():
    bypass = model.fit_bypass(pi_table(CLOSED), pi_table(OPEN))
    values = model.bypass_parameters(bypass, model.fit_off_stage(off_values()))
    source = (ROOT / "model" / "gomin.va").read_text()
    for name in values:
        assert re.search(rf"parameter\s+real\s+{name}\b", source), name
    assert values["rbp"] == pytest.approx(CLOSED["r"])
    assert values["cbdo"] == pytest.approx(OPEN["c_drn"])


def test_off_stage_fit_returns_its_branches():
    off = model.fit_off_stage(off_values())
    for name in OFF_G:
        assert off.g[name] == pytest.approx(OFF_G[name], rel=1e-9), name
        assert off.c[name] == pytest.approx(OFF_C[name], rel=1e-9), name
    assert off.asymmetry < 1e-12


def test_model_card_writes_the_mode_as_an_integer():
    card = model.model_card("gomin_fit_byp", {"rbp": 148.0, "byp": 1})
    assert card == ".model gomin_fit_byp gomin rbp=1.48000000e+02 byp=1\n"


def test_bypass_deck_is_the_gain_run_of_the_sp_bench_in_bypass():
    deck = modelbench.bypass_deck((ROOT / "benches" / "sp.sp").read_text())
    assert re.search(r"^\.param bypass=1$", deck, re.MULTILINE)
    assert "bypass=0" not in deck
    assert "meas ac gain_db" in deck and "meas ac s11_db" in deck
    assert "wrdata zparams.txt" not in deck and "iport1[acmag] = 1" not in deck
    assert deck.rstrip().endswith(".endc\n.end")


# Limits of the fit

def test_bypass_path_that_is_inductive_fails():
    with pytest.raises(ModelError, match="closed: path impedance .* not a resistance"):
        model.fit_bypass(pi_table(CLOSED, series_henry=3e-9), pi_table(OPEN))


def test_bypass_path_that_leaves_its_pi_over_the_band_fails():
    # 4 nH beside 1 pF still leaves the path capacitive at 2.44 GHz, but not
    # from 2 to 3 GHz
    closed = pi_table(dict(CLOSED, c=1e-12), series_henry=4e-9)
    with pytest.raises(ModelError, match="does not fit its pi over the band"):
        model.fit_bypass(closed, pi_table(OPEN))


def test_bypass_table_without_the_model_band_fails():
    low = np.append(np.linspace(1e9, 1.9e9, 31), 2.44e9)
    with pytest.raises(ModelError, match="fewer than 3 points"):
        model.fit_bypass(pi_table(CLOSED, frequency=low), pi_table(OPEN, frequency=low))


def test_bypass_shunt_with_negative_capacitance_fails():
    with pytest.raises(ModelError, match="open: admittance .* at drn"):
        model.fit_bypass(pi_table(CLOSED), pi_table(dict(OPEN, c_drn=-36e-15)))


def test_bypass_table_without_2_44_ghz_fails():
    with pytest.raises(ModelError, match="open: no point at 2.44e\\+09 Hz"):
        model.fit_bypass(pi_table(CLOSED), pi_table(OPEN, np.linspace(1e9, 4e9, 150)))


def test_stage_left_on_in_bypass_fails():
    with pytest.raises(ModelError, match="not reciprocal"):
        model.fit_off_stage(off_values(gm=0.04))


# Missing or garbled input

def test_garbled_bypass_table_fails_naming_its_line():
    with pytest.raises(ModelError, match=r"model_byp_garbled\.txt: line 5, column 7 "
                                         r"\(y21_im\).*not a number"):
        modelbench.read_table(CASES / "model_byp_garbled.txt", model.BYPASS_COLUMNS)


def test_missing_bypass_table_fails(tmp_path):
    with pytest.raises(ModelError, match=r"byp_on\.txt: cannot be read"):
        modelbench.read_table(tmp_path / "byp_on.txt", model.BYPASS_COLUMNS)


def test_stage_log_without_its_off_runs_fails():
    with pytest.raises(ModelError, match="off_gate_gate_re"):
        model.read_printed(CASES / "model_stage_short.log", model.OFF_STAGE_NAMES)


def test_sp_bench_without_its_bypass_parameter_fails():
    with pytest.raises(ModelError, match="expected one '.param bypass=0', found 0"):
        modelbench.bypass_deck("* sp\n.control\n* Z matrix with\n.endc\n.end\n")


def test_sp_bench_without_its_z_matrix_section_fails():
    with pytest.raises(ModelError, match="Z matrix with"):
        modelbench.bypass_deck("* sp\n.param bypass=0\n.control\n.endc\n.end\n")
