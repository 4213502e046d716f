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
