# ==============================================================================
# test_model_large_signal.py    Follower, sink and cascode curves of the model
# ==============================================================================

import math
from pathlib import Path

import numpy as np
import pytest

from gomin import im3, model, modelbench, modelrecords
from gomin.model import ModelError
from post_io import write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

FOLLOWER = {"beta": 0.13, "threshold": 0.55, "slope": 0.055, "theta": 1.0}
FOLLOWER_BIAS = 0.63
SINK = {"saturation": 0.8e-3, "knee": 0.043, "rise": 3.0, "fall": 0.29}
SINK_BIAS = 0.57
CASCODE = {"saturation": 3.25e-3, "knee": 0.31, "slope": 0.031}
DRAIN_REFERENCE = 1.2


# ==============================================================================
# Synthetic sweeps
# ==============================================================================

def follower_sweep(**changes):
    parameters = dict(FOLLOWER, **changes)
    vgs = np.arange(-0.3, 1.5001, 0.01)
    return vgs, model.follower_current(vgs, **parameters)


def sink_sweep():
    vout = np.arange(0.0, 1.2001, 0.01)
    return vout, model.sink_current(vout, **SINK)


def cascode_sweep(offset):
    vdrn = np.arange(0.3, 2.0001, 0.01)
    return vdrn, model.stage_current(vdrn, offset=offset, reference=DRAIN_REFERENCE, **CASCODE)


def taylor(function, centre, span=0.02):
    offset = np.linspace(-span, span, 81)
    return np.polynomial.polynomial.polyfit(offset, function(centre + offset), 5)


# ==============================================================================
# Known answers
# ==============================================================================

def test_follower_fit_returns_its_curve():
    follower = model.fit_follower(*follower_sweep(), FOLLOWER_BIAS)
    for name, value in FOLLOWER.items():
        assert getattr(follower, name) == pytest.approx(value, rel=1e-3), name
    assert follower.bias_vgs == FOLLOWER_BIAS
    assert follower.misfit < 1e-4


def test_follower_fit_follows_a_doubled_beta():
    follower = model.fit_follower(*follower_sweep(beta=2 * FOLLOWER["beta"]), FOLLOWER_BIAS)
    assert follower.beta == pytest.approx(2 * FOLLOWER["beta"], rel=1e-3)


def test_follower_fit_keeps_the_third_derivative_at_the_bias():
    vgs, current = follower_sweep()
    follower = model.fit_follower(vgs, current, FOLLOWER_BIAS)

    def fitted(v):
        return model.follower_current(v, follower.beta, follower.threshold, follower.slope,
                                      follower.theta)

    def known(v):
        return model.follower_current(v, **FOLLOWER)

    assert taylor(fitted, FOLLOWER_BIAS)[3] == pytest.approx(taylor(known, FOLLOWER_BIAS)[3],
                                                             rel=1e-2)


def test_sink_fit_returns_its_knee_and_rise():
    sink = model.fit_sink(*sink_sweep(), SINK_BIAS)
    for name, value in SINK.items():
        assert getattr(sink, name) == pytest.approx(value, rel=1e-3), name


@pytest.mark.parametrize("offset", [-0.05, 0.08])
def test_cascode_fit_finds_an_offset_of_either_sign(offset):
    cascode = model.fit_cascode(*cascode_sweep(offset), DRAIN_REFERENCE)
    assert cascode.offset == pytest.approx(offset, abs=1e-4)
    assert cascode.knee == pytest.approx(CASCODE["knee"], rel=1e-3)
    assert cascode.saturation == pytest.approx(CASCODE["saturation"], rel=1e-3)


def test_buffer_currents_are_scaled_to_the_rf_transconductance():
    follower = model.fit_follower(*follower_sweep(), FOLLOWER_BIAS)
    sink = model.fit_sink(*sink_sweep(), SINK_BIAS)
    cascode = model.fit_cascode(*cascode_sweep(0.0), DRAIN_REFERENCE)
    gm = model.derivative(lambda v: model.follower_current(v, **FOLLOWER), FOLLOWER_BIAS)
    gs = model.derivative(lambda v: model.sink_current(v, **SINK), SINK_BIAS)

    # gf twice the DC slope, and a body share of 0.25
    gf = 2 * gm
    buffer = model.Buffer(gf=gf, go=1.25 * gf + 2 * gs, co=0.3e-12, sout=1e-22)
    curves = model.large_signal(follower, sink, cascode, buffer, 1.185)
    assert curves["bf"] == pytest.approx(2 * FOLLOWER["beta"], rel=2e-3)
    assert curves["iss"] == pytest.approx(2 * SINK["saturation"], rel=2e-3)
    assert curves["kbf"] == pytest.approx(0.25, abs=2e-3)
    assert curves["vgsf"] == FOLLOWER_BIAS and curves["vos"] == SINK_BIAS


def test_cascode_current_and_slope_at_the_drain_bias():
    follower = model.fit_follower(*follower_sweep(), FOLLOWER_BIAS)
    sink = model.fit_sink(*sink_sweep(), SINK_BIAS)
    cascode = model.fit_cascode(*cascode_sweep(0.0), DRAIN_REFERENCE)
    buffer = model.Buffer(gf=0.02, go=0.026, co=0.3e-12, sout=1e-22)
    curves = model.large_signal(follower, sink, cascode, buffer, 0.6)

    # at 0.6 V the knee is tanh(0.6 / 0.31), below its saturation
    knee = math.tanh(0.6 / CASCODE["knee"])
    current = CASCODE["saturation"] * knee * (1 + CASCODE["slope"] * (0.6 - DRAIN_REFERENCE))
    assert curves["idc"] == pytest.approx(current, rel=2e-3)
    slope = ((1 - knee ** 2) / CASCODE["knee"] / knee
             + CASCODE["slope"] / (1 + CASCODE["slope"] * (0.6 - DRAIN_REFERENCE)))
    assert curves["sdc"] == pytest.approx(slope, rel=2e-3)


def cubic_record(path, first_dbm, second_dbm=None, iip3_dbm=-10.0, gain=8.0):
    """Memoryless cubic of the incident wave, with its intercept at iip3_dbm."""
    time = np.arange(49e-9, 150e-9 + 1e-15, 2e-12)
    source = modelbench.model.emf_amplitude(first_dbm) * np.sin(2 * np.pi * im3.TONES[0] * time)
    if second_dbm is not None:
        source = source + model.emf_amplitude(second_dbm) * np.sin(2 * np.pi * im3.TONES[1] * time)
    incident = source / 2
    amplitude = math.sqrt(2 * model.SOURCE_OHM * 1e-3 * 10 ** (iip3_dbm / 10))
    cubic = -4 / 3 * gain / amplitude ** 2
    write_wrdata(path, {"time": time, "v(src)": source,
                        "v(rfout)": gain * incident + cubic * incident ** 3})
    return im3.read_record(path)


@pytest.mark.parametrize("swapped", [False, True])
def test_linearity_of_a_known_cubic(tmp_path, swapped):
    weak = cubic_record(tmp_path / "weak.txt", -40.0)
    strong = cubic_record(tmp_path / "strong.txt", -20.0)
    pair = cubic_record(tmp_path / "pair.txt", -35.0, -35.0)
    second = cubic_record(tmp_path / "second.txt", -40.0, -40.0)
    if swapped:
        pair, second = second, pair
    figures = modelbench.linearity(weak, strong, pair, second)
    assert figures["iip3_dbm"] == pytest.approx(-10.0, abs=0.1)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.05)
    assert figures["small_gain_db"] == pytest.approx(20 * math.log10(8.0), abs=0.01)


def test_one_tone_deck_keeps_the_first_run_at_its_level():
    text = (ROOT / "benches" / "im3.sp").read_text()
    deck = modelrecords.one_tone_deck(text, -15.0)
    assert ".param weak_dbm=-15 strong_dbm=-20" in deck
    assert deck.count("tran ") == 1
    assert "wrdata tone40.txt" in deck and "tone20.txt" not in deck
    assert deck.rstrip().endswith(".endc\n.end")


def test_one_tone_deck_without_its_level_fails():
    with pytest.raises(ModelError, match="weak_dbm"):
        modelrecords.one_tone_deck("* im3\n.control\n.endc\n.end\n", -15.0)


# ==============================================================================
# Worst error, at either end of a sweep
# ==============================================================================

@pytest.mark.parametrize("index", [0, -1])
def test_sink_with_one_bad_point_fails_wherever_it_is(index):
    vout, current = sink_sweep()
    current[index] += 0.2 * current.max()
    with pytest.raises(ModelError, match="does not fit"):
        model.fit_sink(vout, current, SINK_BIAS)


@pytest.mark.parametrize("bias", [-0.4, 1.6])
def test_follower_bias_outside_its_sweep_fails_on_either_side(bias):
    with pytest.raises(ModelError, match="does not span the bias"):
        model.fit_follower(*follower_sweep(), bias)


# ==============================================================================
# Missing, short or garbled input
# ==============================================================================

def test_short_follower_sweep_fails_naming_its_file():
    path = CASES / "model_follower_short.txt"
    with pytest.raises(ModelError, match=r"model_follower_short\.txt: follower sweep: need"):
        modelbench.fit_curve(path, ["follower_vgs", "follower_current"], model.fit_follower, 0.6)


def test_garbled_sink_sweep_fails_naming_its_file():
    path = CASES / "model_sink_garbled.txt"
    with pytest.raises(ModelError, match=r"model_sink_garbled\.txt: line 15.*not a number"):
        modelbench.fit_curve(path, ["v(out)", "sink_current"], model.fit_sink, 0.57)


def test_drain_sweep_without_its_current_fails_naming_it():
    path = CASES / "model_drain_no_current.txt"
    with pytest.raises(ModelError, match=r"model_drain_no_current\.txt: no column 'stage_current'"):
        modelbench.fit_curve(path, ["v(drn)", "stage_current"], model.fit_cascode, 1.2)


def test_missing_follower_sweep_fails_naming_its_file(tmp_path):
    path = tmp_path / "buf_follower.txt"
    with pytest.raises(ModelError, match=r"buf_follower\.txt: cannot be read"):
        modelbench.fit_curve(path, ["follower_vgs", "follower_current"], model.fit_follower, 0.6)


def test_descending_sweep_fails():
    vout, current = sink_sweep()
    with pytest.raises(ModelError, match="monotonically"):
        model.fit_sink(vout[::-1], current[::-1], SINK_BIAS)


def test_missing_two_tone_record_of_the_transistors_fails(tmp_path, monkeypatch):
    corner = modelbench.Corner(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice",
                               27.0, "tt")
    monkeypatch.setattr(modelbench, "transistor_deck",
                        lambda corner, bench: "* one weak tone\n* two equal tones\n")
    monkeypatch.setattr(modelbench, "run", lambda corner, name, text: None)
    cubic_record(tmp_path / "tone40.txt", -40.0)
    cubic_record(tmp_path / "tone20.txt", -20.0)
    with pytest.raises(ModelError, match=r"twotone\.txt: cannot be read"):
        modelbench.transistor_linearity(corner)


def test_bench_without_its_corner_name_fails(monkeypatch, capsys, tmp_path):
    for name, value in (("SIGNOFF_DIR", str(tmp_path)), ("SIGNOFF_HEADER", "h.spice"),
                        ("SIGNOFF_NETLIST", "n.spice"), ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert modelbench.main([]) == 1
    assert "SIGNOFF_CORNER" in capsys.readouterr().err


# ==============================================================================
# Records
# ==============================================================================

def test_linearity_record_names_its_compression_points(tmp_path):
    levels = np.array(modelrecords.SINGLE_LEVELS_DBM)
    transistors = list(22.0 - np.maximum(0.0, 0.2 * (levels + 20)))
    result = {"corner": "tt", "single_gain_db": [22.5] * levels.size,
              "pair_iip3_dbm": [-6.0] * len(modelrecords.PAIR_LEVELS_DBM),
              "pair_slopes": [3.0] * (len(modelrecords.PAIR_LEVELS_DBM) - 1),
              "printed": {"im3_gain_db": 22.5, "comp_db": 0.3, "iip3_dbm": -6.2,
                          "im3_slope": 3.1}}
    printed = {"transistor_iip3_dbm": -6.1, "iip3_error_db": 0.1}
    path = tmp_path / "linearity.md"
    modelrecords.write_linearity(path, [result], transistors, printed, "2026-12-24 21:40")
    text = path.read_text()
    assert "started 2026-12-24 21:40 UTC" in text
    assert "-15.0 dBm for the transistors" in text
    assert "above 0 dBm for the model" in text
    assert "| tt | transistors | 22.00 | 0.00 | -6.1 | - |" in text


def test_model_runs_take_the_schedule_of_the_im3_bench():
    schedule = modelbench.im3_schedule()
    text = (ROOT / "benches" / "im3.sp").read_text()
    stop, start = text.split("* two equal tones")[1].split("tran ")[1].split()[1:3]
    assert schedule[-1] == (model.spice_number(stop), model.spice_number(start))
    assert len(schedule) == 3


def test_im3_bench_without_its_three_runs_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(modelbench, "ROOT", str(tmp_path))
    (tmp_path / "im3.sp").write_text("* im3\n.control\ntran 1p 60n 30n 5p\n.endc\n.end\n")
    with pytest.raises(ModelError, match=r"im3\.sp: expected 3 tran lines, found 1"):
        modelbench.im3_schedule("im3.sp")


def test_pair_deck_keeps_the_two_tone_run():
    cut = modelbench.pair_deck((ROOT / "benches" / "im3.sp").read_text())
    assert cut.count("\ntran ") == 1
    assert "wrdata twotone.txt" in cut and "tone40.txt" not in cut and "tone20.txt" not in cut


def test_pair_deck_without_its_sections_fails():
    with pytest.raises(ModelError, match="one weak tone"):
        modelbench.pair_deck("* two equal tones\ntran 1p 150n 40n 4p\n")
