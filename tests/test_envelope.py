# ==============================================================================
# test_envelope.py    Wake envelope post script on synthetic records
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gomin import envelope
from post_io import printed_figures, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
CARRIER = 2.44e9
INCIDENT = 3.162e-3
GAIN_DB = 15.0
SETTLED = INCIDENT * 10 ** (GAIN_DB / 20)
EN_HIGH = 1.2
EDGE = 100e-12
DC_OFF = 0.45
DC_ON = 0.50
DC_TAU = 20e-9
SETTLE = 250e-9
HALF_WINDOW = 2 / CARRIER
RECORD_END = 2.5e-6

# Bench pattern with sleeps of 3, 20 and 200 ns, the last interval running to the end
RISES = [200e-9, 603e-9, 923e-9, 1423e-9]
FALLS = [600e-9, 903e-9, 1223e-9, None]


# ==============================================================================
# Synthetic wake record
# ==============================================================================

def ramp(time, centre):
    return np.clip((time - centre) / EDGE + 0.5, 0, 1)


def wake_record(path, taus, rises=RISES, falls=FALLS, end=RECORD_END,
                scale=1.0, invert=False):
    """Tone whose envelope settles as 1 - exp(-t / tau) from each rise of en."""
    generator = np.random.default_rng(11)
    period = 1 / CARRIER
    steps = generator.uniform(period / 30, period / 15, int(end / (period / 30)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end - period / 30], end)

    amplitude = np.zeros_like(time)
    offset = np.full_like(time, DC_OFF)
    enable = np.zeros_like(time)
    for rise, fall, tau in zip(rises, falls, taus):
        stop = end if fall is None else fall
        inside = (time >= rise) & (time < stop)
        since = time[inside] - rise
        amplitude[inside] = scale * SETTLED * (1 - np.exp(-since / tau))
        offset[inside] += (DC_ON - DC_OFF) * (1 - np.exp(-since / DC_TAU))
        enable += EN_HIGH * ramp(time, rise)
        if fall is not None:
            enable -= EN_HIGH * ramp(time, fall)
    if invert:
        enable = EN_HIGH - enable

    output = offset + amplitude * np.cos(2 * np.pi * CARRIER * time + 0.7)
    write_wrdata(path, {"time": time, "v(rfout)": output, "v(en)": enable})
    return path


def error_at_settle(tau, settle=SETTLE):
    return -20 * math.log10(1 - math.exp(-settle / tau))


def wake_time(tau, length=math.inf):
    # 1 dB low is reached when exp(-t / tau) = 1 - 10^(-1/20)
    crossing = -tau * math.log(1 - 10 ** (-1 / 20))
    return min(crossing, length - HALF_WINDOW)


def run(capsys, path, *options):
    argv = [str(path), "--carrier", str(CARRIER), "--incident", str(INCIDENT)]
    code = envelope.main(argv + [str(option) for option in options])
    captured = capsys.readouterr()
    return code, printed_figures(captured.out), captured.err


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("taus", [
    [80e-9, 30e-9, 30e-9, 30e-9],
    [30e-9, 30e-9, 30e-9, 80e-9],
], ids=["slow first", "slow last"])
def test_slowest_interval_sets_the_figures(tmp_path, capsys, taus):
    # tau 80 ns is 0.390 dB low at 250 ns and 1 dB low at 177.5 ns
    code, figures, _ = run(capsys, wake_record(tmp_path / "wake.txt", taus))
    assert code == 0
    assert figures["interval_count"] == 4
    assert figures["tran_gain_db"] == pytest.approx(GAIN_DB, abs=0.005)
    assert figures["wake_err_db"] == pytest.approx(error_at_settle(80e-9), abs=0.005)
    assert figures["wake_ns"] == pytest.approx(wake_time(80e-9) * 1e9, abs=0.1)


@pytest.mark.parametrize("taus, length", [
    ([150e-9, 30e-9, 30e-9, 30e-9], 400e-9),
    ([30e-9, 150e-9, 30e-9, 30e-9], 300e-9),
], ids=["first of 400 ns", "second of 300 ns"])
def test_creeping_interval_is_held_to_the_settled_envelope(tmp_path, capsys, taus, length):
    # tau 150 ns is 1.82 dB low at 250 ns against the settled envelope, but only 1.19 dB
    # below the end of a 400 ns interval and 0.55 dB below the end of a 300 ns one.
    code, figures, _ = run(capsys, wake_record(tmp_path / "wake.txt", taus))
    assert code == 0
    assert figures["wake_err_db"] == pytest.approx(error_at_settle(150e-9), abs=0.005)
    assert figures["wake_ns"] == pytest.approx(wake_time(150e-9, length) * 1e9, abs=0.1)


def test_settle_option_moves_the_check(tmp_path, capsys):
    # tau 80 ns at 100 ns is 2.93 dB low
    path = wake_record(tmp_path / "wake.txt", [80e-9, 30e-9, 30e-9, 30e-9])
    code, figures, _ = run(capsys, path, "--settle", 100e-9)
    assert code == 0
    assert figures["wake_err_db"] == pytest.approx(error_at_settle(80e-9, 100e-9), abs=0.005)


def test_doubled_amplitude_adds_6_db(tmp_path, capsys):
    taus = [80e-9, 30e-9, 30e-9, 30e-9]
    _, single, _ = run(capsys, wake_record(tmp_path / "single.txt", taus))
    _, double, _ = run(capsys, wake_record(tmp_path / "double.txt", taus, scale=2.0))
    assert double["tran_gain_db"] - single["tran_gain_db"] == pytest.approx(
        20 * math.log10(2), abs=1e-3)
    assert double["wake_err_db"] == pytest.approx(single["wake_err_db"], abs=1e-3)
    assert double["wake_ns"] == pytest.approx(single["wake_ns"], abs=0.05)


def test_inverted_enable_fails(tmp_path, capsys):
    # Inverted, the intervals are the sleeps, and the last of them lasts 200 ns.
    path = wake_record(tmp_path / "wake.txt", [80e-9, 30e-9, 30e-9, 30e-9], invert=True)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert "last enabled interval lasts 200.0 ns" in err


def test_short_interval_counted_but_skipped(tmp_path, capsys):
    # The 150 ns interval with tau 300 ns is far from settled, yet cannot reach wake_err_db.
    rises = [200e-9, 353e-9, 1000e-9]
    falls = [350e-9, 800e-9, None]
    taus = [300e-9, 80e-9, 30e-9]
    path = wake_record(tmp_path / "wake.txt", taus, rises=rises, falls=falls)
    code, figures, err = run(capsys, path)
    assert code == 0
    assert figures["interval_count"] == 3
    assert figures["wake_err_db"] == pytest.approx(error_at_settle(80e-9), abs=0.005)
    assert figures["wake_ns"] == pytest.approx(wake_time(80e-9) * 1e9, abs=0.1)
    skipped = [line for line in err.splitlines() if "skipped for wake_err_db" in line]
    assert len(skipped) == 1 and "interval 1 " in skipped[0]


def test_last_interval_under_1_us_fails(tmp_path, capsys):
    path = wake_record(tmp_path / "wake.txt", [30e-9, 30e-9], rises=[200e-9, 1000e-9],
                       falls=[800e-9, None], end=1.9e-6)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert "shorter than 1 us" in err


@pytest.mark.parametrize("level", [0.0, EN_HIGH])
def test_no_rising_edge_fails(tmp_path, capsys, level):
    time = np.linspace(0, 2e-6, 40000)
    output = 0.5 + SETTLED * np.cos(2 * np.pi * CARRIER * time)
    path = tmp_path / "wake.txt"
    write_wrdata(path, {"time": time, "v(rfout)": output, "v(en)": np.full_like(time, level)})
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert "no rising edge" in err


def test_coarse_time_step_fails(tmp_path, capsys):
    # 100 ps is a quarter of a carrier period, too coarse to resample the tone.
    time = np.arange(0, 2e-6, 100e-12)
    output = 0.5 + SETTLED * np.cos(2 * np.pi * CARRIER * time)
    enable = EN_HIGH * ramp(time, 200e-9)
    path = tmp_path / "wake.txt"
    write_wrdata(path, {"time": time, "v(rfout)": output, "v(en)": enable})
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert "too coarse" in err


def test_tail_longer_than_last_interval_fails(tmp_path, capsys):
    path = wake_record(tmp_path / "wake.txt", [80e-9, 30e-9, 30e-9, 30e-9])
    code, figures, err = run(capsys, path, "--tail", 2e-6)
    assert code != 0 and not figures
    assert "tail is longer" in err


def test_command_line_reads_signoff_dir(tmp_path):
    wake_record(tmp_path / "wake_out.txt", [80e-9, 30e-9, 30e-9, 30e-9])
    result = subprocess.run([sys.executable, "-m", "gomin.envelope", "wake_out.txt",
                             "--carrier", "2.44e9", "--incident", "3.162e-3",
                             "--settle", "250e-9", "--tail", "100e-9"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["wake_err_db", "tran_gain_db", "wake_ns", "interval_count"]


# ==============================================================================
# Bad input
# ==============================================================================

HEADER = " time            v(rfout)        v(en)          \n"


def small_rows(count=50):
    return "".join(f" {index * 1e-11: .8e}  5.00000000e-01  0.00000000e+00 \n"
                   for index in range(count))


@pytest.mark.parametrize("text, complaint", [
    (None, "cannot be read"),
    ("", "empty file"),
    (HEADER, "no data"),
    (" time            v(rfout)       \n 0.00000000e+00  5.00000000e-01 \n",
     "no column 'v(en)'"),
    (HEADER + small_rows(3) + " 3.00000000e-11  5.0000O000e-01  0.00000000e+00 \n",
     "line 5, column 2 (v(rfout)): '5.0000O000e-01' is not a number"),
    (HEADER + small_rows(3) + " 3.00000000e-11  5.00000000e-01  nan \n",
     "line 5, column 3 (v(en)): 'nan' is not finite"),
    (HEADER + small_rows(3) + " 1.00000000e-11  5.00000000e-01  0.00000000e+00 \n",
     "time decreases at data line 5"),
])
def test_bad_input_fails(tmp_path, capsys, text, complaint):
    path = tmp_path / "wake.txt"
    if text is not None:
        path.write_text(text)
    code, figures, err = run(capsys, path)
    assert code != 0 and not figures
    assert str(path) in err
    assert complaint in err


# ==============================================================================
# Bypass switching
# ==============================================================================

BYPASS_DB = -4.0
BYPASS_SETTLED = INCIDENT * 10 ** (BYPASS_DB / 20)
TARGETS = {"amplifier": SETTLED, "bypass": BYPASS_SETTLED, "sleep": 0.0}

# The bench's sequence: bypass from 40 to 350 ns, a 15 ns step at 660 ns, byp high
# 5 ns before en falls at 980 ns and low again during the 20 ns sleep.
BENCH_EDGES = [(40e-9, "byp", 1), (350e-9, "byp", 0), (660e-9, "byp", 1),
               (675e-9, "byp", 0), (975e-9, "byp", 1), (980e-9, "en", 0),
               (990e-9, "byp", 0), (1000e-9, "en", 1)]
BENCH_END = 1.3e-6

# step first, then the long bypass stretch
STEP_FIRST_EDGES = [(40e-9, "byp", 1), (55e-9, "byp", 0), (355e-9, "byp", 1),
                    (665e-9, "byp", 0), (975e-9, "byp", 1), (980e-9, "en", 0),
                    (990e-9, "byp", 0), (1000e-9, "en", 1)]


def stretch_list(edges, end):
    """Mode stretches (start, end, mode, cause) of an edge list from the amplifier."""
    levels = {"en": 1, "byp": 0}
    stretches, start, cause = [], 0.0, "start"
    for moment, name, level in edges:
        mode = "sleep" if not levels["en"] else "bypass" if levels["byp"] else "amplifier"
        stretches.append((start, moment, mode, cause))
        levels[name] = level
        start, cause = moment, f"{name} {'rise' if level else 'fall'}"
    mode = "sleep" if not levels["en"] else "bypass" if levels["byp"] else "amplifier"
    stretches.append((start, end, mode, cause))
    return stretches


def envelope_track(stretches, taus, offsets_db):
    """Envelope of each stretch: from where the last one ended towards the mode's target.

    taus and offsets_db give the time constant and the target's offset of a stretch by
    its cause ("byp rise", "byp fall", "en rise", "step"); a byp fall after a bypass
    stretch shorter than the settle time is a "step".
    """
    pieces, amplitude, previous = [], SETTLED, None
    for start, end, mode, cause in stretches:
        kind = cause
        if (cause == "byp fall" and previous[2] == "bypass"
                and previous[1] - previous[0] < SETTLE):
            kind = "step"
        previous = (start, end, mode)
        target = TARGETS[mode] * 10 ** (offsets_db.get(kind, 0.0) / 20)
        tau = taus.get(kind, 1e-12) if mode != "sleep" else 1e-9
        pieces.append((start, end, amplitude, target, tau, kind))
        amplitude = target + (amplitude - target) * math.exp(-max(end - start, 0) / tau)
    return pieces


def piece_value(piece, moment):
    start, _, initial, target, tau, _ = piece
    return target + (initial - target) * math.exp(-(moment - start) / tau)


def bypass_record(path, edges=BENCH_EDGES, end=BENCH_END, taus=None, offsets_db=None):
    taus = {"byp rise": 50e-9, "byp fall": 80e-9, "step": 60e-9, "en rise": 40e-9,
            **(taus or {})}
    pieces = envelope_track(stretch_list(edges, end), taus, offsets_db or {})

    generator = np.random.default_rng(17)
    period = 1 / CARRIER
    steps = generator.uniform(period / 30, period / 15, int(end / (period / 30)) + 2)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = np.append(time[time < end - period / 30], end)

    amplitude = np.zeros_like(time)
    for start, stop, initial, target, tau, _ in pieces:
        inside = (time >= start) & (time <= stop)
        amplitude[inside] = target + (initial - target) * np.exp(-(time[inside] - start) / tau)
    enable, select = np.full_like(time, EN_HIGH), np.zeros_like(time)
    for moment, name, level in edges:
        change = EN_HIGH * ramp(time, moment) * (1 if level else -1)
        if name == "en":
            enable += change
        else:
            select += change

    output = DC_ON + amplitude * np.cos(2 * np.pi * CARRIER * time + 0.7)
    write_wrdata(path, {"time": time, "v(rfout)": output, "v(en)": enable,
                        "v(byp)": select})
    return path, pieces


def settled_record(path, end=40e-9, scale=1.0, select_level=EN_HIGH):
    # a ring of 2 ns at the start, which the lead leaves out
    time = np.arange(0, end + 1e-13, 1 / CARRIER / 24)
    amplitude = scale * BYPASS_SETTLED * (1 - 0.5 * np.exp(-time / 2e-9))
    output = DC_ON + amplitude * np.cos(2 * np.pi * CARRIER * time + 0.3)
    write_wrdata(path, {"time": time, "v(rfout)": output,
                        "v(en)": np.full_like(time, EN_HIGH),
                        "v(byp)": np.full_like(time, select_level)})
    return path


def worst_after_settle(pieces, kinds, mode_target):
    # monotonic envelopes, so the worst of each stretch is at its first judged point
    errors = [abs(20 * math.log10(piece_value(piece, piece[0] + SETTLE) / mode_target))
              for piece in pieces if piece[5] in kinds and piece[1] - piece[0] > SETTLE]
    return max(errors)


def mean_gain(piece):
    start, stop, initial, target, tau, _ = piece
    first, last = start + SETTLE, stop - HALF_WINDOW
    mean = target + (initial - target) * tau * (
        math.exp(-(first - start) / tau) - math.exp(-(last - start) / tau)) / (last - first)
    return 20 * math.log10(mean / INCIDENT)


def run_bypass(capsys, path, settled, *options):
    return run(capsys, path, "--bypass", settled, *options)


def test_bypass_known_answer(tmp_path, capsys):
    # tau 50 ns into bypass from 19 dB above is 0.45 dB high at 250 ns, tau 80 ns back
    # is 0.35 dB low; the step settles 0.3 dB low and the wake 0.2 dB high.
    offsets = {"step": -0.3, "en rise": 0.2}
    path, pieces = bypass_record(tmp_path / "switch.txt", offsets_db=offsets)
    settled = settled_record(tmp_path / "settled.txt")
    code, figures, err = run_bypass(capsys, path, settled)
    assert code == 0, err

    to_bypass = worst_after_settle(pieces, ("byp rise",), BYPASS_SETTLED)
    to_amp = worst_after_settle(pieces, ("byp fall", "step"), SETTLED)
    assert to_bypass == pytest.approx(0.452, abs=0.005)
    assert figures["to_bypass_err_db"] == pytest.approx(to_bypass, abs=0.005)
    assert figures["to_amp_err_db"] == pytest.approx(to_amp, abs=0.005)
    assert figures["switch_err_db"] == pytest.approx(max(to_bypass, to_amp), abs=0.005)
    assert figures["amp_gain_db"] == pytest.approx(GAIN_DB, abs=0.005)
    assert figures["byp_gain_db"] == pytest.approx(BYPASS_DB, abs=0.005)

    step = next(piece for piece in pieces if piece[5] == "step")
    sleep = next(piece for piece in pieces if piece[5] == "en rise")
    assert figures["step_gain_db"] == pytest.approx(mean_gain(step), abs=0.005)
    assert figures["step_err_db"] == pytest.approx(mean_gain(step) - GAIN_DB, abs=0.005)
    assert figures["step_err_db"] < -0.25
    assert figures["sleep_gain_db"] == pytest.approx(mean_gain(sleep), abs=0.005)
    assert figures["sleep_err_db"] == pytest.approx(0.2, abs=0.01)

    # the 15 ns step and the 5 ns bypass before the sleep are too short to judge
    assert err.count("not judged") == 2


@pytest.mark.parametrize("edges", [BENCH_EDGES, STEP_FIRST_EDGES],
                         ids=["long switch first", "step first"])
@pytest.mark.parametrize("slow", ["byp rise", "byp fall"])
def test_slow_direction_is_named(tmp_path, capsys, edges, slow):
    # tau 120 ns misses by 1.6 dB either way at 250 ns; the other direction settles fast
    taus = {"byp rise": 5e-9, "byp fall": 5e-9, "step": 5e-9, slow: 120e-9}
    path, pieces = bypass_record(tmp_path / "switch.txt", edges=edges, taus=taus)
    settled = settled_record(tmp_path / "settled.txt")
    code, figures, err = run_bypass(capsys, path, settled)
    assert code == 0, err
    slow_name, fast_name = (("to_bypass_err_db", "to_amp_err_db") if slow == "byp rise"
                            else ("to_amp_err_db", "to_bypass_err_db"))
    mode_target = BYPASS_SETTLED if slow == "byp rise" else SETTLED
    expected = worst_after_settle(pieces, (slow,), mode_target)
    assert expected > 1.0
    assert figures[slow_name] == pytest.approx(expected, abs=0.01)
    assert figures[fast_name] < 0.01
    assert figures["switch_err_db"] == figures[slow_name]


def test_bypass_reference_is_its_own_record(tmp_path, capsys):
    # A settled record 1 dB low shifts the to-bypass error and byp_gain_db by 1 dB.
    taus = {"byp rise": 5e-9, "byp fall": 5e-9, "step": 5e-9}
    path, _ = bypass_record(tmp_path / "switch.txt", taus=taus)
    low = settled_record(tmp_path / "low.txt", scale=10 ** (-1 / 20))
    code, figures, err = run_bypass(capsys, path, low)
    assert code == 0, err
    assert figures["byp_gain_db"] == pytest.approx(BYPASS_DB - 1, abs=0.005)
    assert figures["to_bypass_err_db"] == pytest.approx(1.0, abs=0.005)
    assert figures["to_amp_err_db"] < 0.01


def test_bypass_command_line_reads_signoff_dir(tmp_path):
    bypass_record(tmp_path / "byp_switch.txt")
    settled_record(tmp_path / "byp_settled.txt")
    result = subprocess.run([sys.executable, "-m", "gomin.envelope", "byp_switch.txt",
                             "--carrier", "2.44e9", "--incident", "3.162e-3",
                             "--bypass", "byp_settled.txt"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60,
                            env={**os.environ, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["switch_err_db", "to_bypass_err_db", "to_amp_err_db", "amp_gain_db",
                     "byp_gain_db", "step_gain_db", "step_err_db", "sleep_gain_db",
                     "sleep_err_db"]


# ==============================================================================
# Bypass switching, bad input
# ==============================================================================

def test_bypass_settled_record_not_in_bypass_fails(tmp_path, capsys):
    path, _ = bypass_record(tmp_path / "switch.txt")
    settled = settled_record(tmp_path / "settled.txt", select_level=0.0)
    code, figures, err = run_bypass(capsys, path, settled)
    assert code != 0 and not figures
    assert str(settled) in err and "does not hold en and byp high" in err


@pytest.mark.parametrize("first_edge, complaint", [
    (-1e-9, "record starts in bypass, not in the amplifier"),
    (5e-9, "settled window of the amplifier before 5.0 ns"),
], ids=["byp high at the start", "byp rising before the lead"])
def test_bypass_record_without_amplifier_start_fails(tmp_path, capsys, first_edge,
                                                      complaint):
    edges = [(first_edge, "byp", 1)] + BENCH_EDGES[1:]
    path, _ = bypass_record(tmp_path / "switch.txt", edges=edges)
    code, figures, err = run_bypass(capsys, path, settled_record(tmp_path / "settled.txt"))
    assert code != 0 and not figures
    assert str(path) in err and complaint in err


@pytest.mark.parametrize("edges, end, complaint", [
    (BENCH_EDGES[:2], 500e-9, "no change from bypass to amplifier lasts past settle"),
    (BENCH_EDGES[:1], 250e-9, "no change from amplifier to bypass lasts past settle"),
    (BENCH_EDGES[:2] + BENCH_EDGES[4:], BENCH_END, "no settled amplifier after a byp step"),
    (BENCH_EDGES[:4], 1.0e-6, "no settled amplifier after en rises"),
], ids=["no return", "cut short", "no step", "no sleep"])
def test_bypass_short_record_fails(tmp_path, capsys, edges, end, complaint):
    path, _ = bypass_record(tmp_path / "switch.txt", edges=edges, end=end)
    code, figures, err = run_bypass(capsys, path, settled_record(tmp_path / "settled.txt"))
    assert code != 0 and not figures
    assert str(path) in err and complaint in err


@pytest.mark.parametrize("which", ["switch", "settled"])
def test_bypass_garbled_record_fails(tmp_path, capsys, which):
    path, _ = bypass_record(tmp_path / "switch.txt")
    settled = settled_record(tmp_path / "settled.txt")
    garbled = path if which == "switch" else settled
    lines = garbled.read_text().splitlines()
    lines[300] = lines[300].replace("e", "x", 1)
    garbled.write_text("\n".join(lines) + "\n")
    code, figures, err = run_bypass(capsys, path, settled)
    assert code != 0 and not figures
    assert str(garbled) in err and "line 301" in err and "not a number" in err


def test_bypass_record_without_byp_fails(tmp_path, capsys):
    path = wake_record(tmp_path / "wake.txt", [30e-9, 30e-9, 30e-9, 30e-9])
    code, figures, err = run_bypass(capsys, path, settled_record(tmp_path / "settled.txt"))
    assert code != 0 and not figures
    assert str(path) in err and "no column 'v(byp)'" in err
