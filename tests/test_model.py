# ==============================================================================
# test_model.py    Model fit against circuits with known values
# ==============================================================================

import math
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
