# ==============================================================================
# test_im3.py    Linearity post script on synthetic tone records
# ==============================================================================

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from gomin import im3
from gomin.wrdata import PostError
from post_io import printed_figures, write_wrdata

ROOT = Path(__file__).resolve().parents[1]
SOURCE_OHM = 50.0
GAIN = 11.0
RECORD_START = 50e-9
RECORD_END = 150e-9


# ==============================================================================
# Synthetic records
# ==============================================================================

def emf(dbm):
    return math.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (dbm / 10))


def sample_times(start=RECORD_START, end=RECORD_END, seed=5):
    # uneven steps of 2 to 5 ps, as the simulator's own
    generator = np.random.default_rng(seed)
    steps = generator.uniform(2e-12, 5e-12, int((end - start) / 2e-12) + 2)
    time = start + np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < end - 1e-12], end)


def record(path, first_dbm, second_dbm=None, cubic=0.0, products=(0.0, 0.0),
           start=RECORD_START, end=RECORD_END):
    """Output = GAIN u + cubic u^3 of the incident wave u, plus fixed products."""
    time = sample_times(start, end)
    source = emf(first_dbm) * np.sin(2 * np.pi * im3.TONES[0] * time)
    if second_dbm is not None:
        source = source + emf(second_dbm) * np.sin(2 * np.pi * im3.TONES[1] * time)
    incident = source / 2
    output = 0.5 + GAIN * incident + cubic * incident ** 3
    for amplitude, frequency in zip(products, im3.PRODUCTS):
        output = output + amplitude * np.cos(2 * np.pi * frequency * time)
    write_wrdata(path, {"time": time, "v(src)": source, "v(rfout)": output})
    return path


def cubic_iip3_dbm(cubic):
    """Incident amplitude where the cubic's product meets the tone, as power."""
    amplitude = math.sqrt(4 / 3 * GAIN / abs(cubic))
    return 10 * math.log10(amplitude ** 2 / (2 * SOURCE_OHM) / 1e-3)


def records(folder, cubic, pair_dbm=-35.0):
    return (im3.read_record(record(folder / "weak.txt", -40, cubic=cubic)),
            im3.read_record(record(folder / "strong.txt", -20, cubic=cubic)),
            im3.read_record(record(folder / "pair.txt", pair_dbm, pair_dbm, cubic=cubic)))


# ==============================================================================
# Known answers
# ==============================================================================

@pytest.mark.parametrize("target_dbm", [-12.0, -6.0])
def test_cubic_iip3(tmp_path, target_dbm):
    amplitude = math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (target_dbm / 10))
    cubic = -4 / 3 * GAIN / amplitude ** 2
    assert cubic_iip3_dbm(cubic) == pytest.approx(target_dbm)

    figures = im3.linearity_figures(*records(tmp_path, cubic))
    # a cubic twice as strong moves the intercept by 3 dB
    assert figures["iip3_dbm"] == pytest.approx(target_dbm, abs=0.2)
    assert figures["iip3_lower_dbm"] == pytest.approx(figures["iip3_upper_dbm"], abs=0.05)
    assert figures["pair_dbm"] == pytest.approx(-35.0, abs=0.01)


def test_cubic_compression(tmp_path):
    cubic = -4 / 3 * GAIN / 0.05 ** 2
    figures = im3.linearity_figures(*records(tmp_path, cubic))
    strong = math.sqrt(2 * SOURCE_OHM * 1e-3 * 10 ** (-20 / 10))
    weak = strong / 10
    expected = (20 * math.log10(GAIN + 0.75 * cubic * weak ** 2)
                - 20 * math.log10(GAIN + 0.75 * cubic * strong ** 2))
    assert figures["comp_db"] == pytest.approx(expected, abs=0.01)
    assert figures["comp_db"] > 0.5
    assert figures["small_gain_db"] == pytest.approx(
        20 * math.log10(GAIN + 0.75 * cubic * weak ** 2), abs=0.01)
    assert figures["weak_dbm"] == pytest.approx(-40.0, abs=0.01)
    assert figures["strong_dbm"] == pytest.approx(-20.0, abs=0.01)


def test_linear_gain_exact(tmp_path):
    figures = im3.linearity_figures(*records(tmp_path, 0.0, pair_dbm=-35.0)[:2],
                                    im3.read_record(record(tmp_path / "p.txt", -35, -35,
                                                           products=(1e-6, 1e-6))))
    assert figures["comp_db"] == pytest.approx(0.0, abs=1e-3)
    assert figures["small_gain_db"] == pytest.approx(20 * math.log10(GAIN), abs=1e-3)


# ==============================================================================
# Worse of the two products, either order
# ==============================================================================

@pytest.mark.parametrize("products", [(2e-4, 5e-4), (5e-4, 2e-4)])
def test_worse_product(tmp_path, products):
    path = record(tmp_path / "pair.txt", -35, -35, products=products)
    level, below, above, worst = im3.intercept(im3.read_record(path))
    tone = GAIN * emf(-35) / 2
    expected = [-35 + 10 * math.log10(tone / product) for product in products]
    assert below == pytest.approx(expected[0], abs=0.05)
    assert above == pytest.approx(expected[1], abs=0.05)
    assert worst == pytest.approx(min(expected), abs=0.05)


def test_product_slope(tmp_path):
    cubic = -4 / 3 * GAIN / 0.05 ** 2
    first = im3.read_record(record(tmp_path / "a.txt", -40, -40, cubic=cubic))
    second = im3.read_record(record(tmp_path / "b.txt", -35, -35, cubic=cubic))
    assert im3.product_slope(first, second) == pytest.approx(3.0, abs=0.05)
    assert im3.product_slope(second, first) == pytest.approx(3.0, abs=0.05)


# ==============================================================================
# Bad records
# ==============================================================================

def test_short_record(tmp_path):
    path = record(tmp_path / "short.txt", -40, start=130e-9)
    with pytest.raises(PostError, match="shorter than the 25 ns window"):
        im3.one_tone(im3.read_record(path))
    path = record(tmp_path / "short_pair.txt", -35, -35, start=80e-9)
    with pytest.raises(PostError, match="shorter than the 100 ns window"):
        im3.intercept(im3.read_record(path))


def test_coarse_record(tmp_path):
    # 100 ps steps, four points a period of the upper product
    time = np.linspace(RECORD_START, RECORD_END, 1001)
    source = emf(-40) * np.sin(2 * np.pi * im3.TONES[0] * time)
    write_wrdata(tmp_path / "coarse.txt", {"time": time, "v(src)": source,
                                           "v(rfout)": GAIN * source / 2})
    with pytest.raises(PostError, match="too coarse"):
        im3.one_tone(im3.read_record(tmp_path / "coarse.txt"))


def test_unequal_tones(tmp_path):
    path = record(tmp_path / "pair.txt", -35, -34)
    with pytest.raises(PostError, match="unequal tones"):
        im3.intercept(im3.read_record(path))


def test_swapped_levels(tmp_path):
    weak, strong, pair = records(tmp_path, 0.0)
    with pytest.raises(PostError, match="records swapped"):
        im3.linearity_figures(strong, weak, pair)


def test_two_tones_as_one(tmp_path):
    path = record(tmp_path / "pair.txt", -35, -35)
    with pytest.raises(PostError, match="more than one tone"):
        im3.one_tone(im3.read_record(path))


def run_post(folder, *arguments):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    return subprocess.run([sys.executable, "-m", "gomin.im3", *arguments],
                          capture_output=True, text=True, env=environment, cwd=ROOT)


def test_command_line(tmp_path):
    cubic = -4 / 3 * GAIN / 0.08 ** 2
    record(tmp_path / "tone40.txt", -40, cubic=cubic)
    record(tmp_path / "tone20.txt", -20, cubic=cubic)
    record(tmp_path / "twotone.txt", -35, -35, cubic=cubic)
    record(tmp_path / "second.txt", -30, -30, cubic=cubic)
    result = run_post(tmp_path, "--second-pair", "second.txt")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert figures["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(cubic), abs=0.2)
    assert figures["im3_slope"] == pytest.approx(3.0, abs=0.1)


def test_command_line_garbled(tmp_path):
    record(tmp_path / "tone40.txt", -40)
    record(tmp_path / "twotone.txt", -35, -35)
    lines = (tmp_path / "tone40.txt").read_text().splitlines()
    lines[200] = lines[200].replace("e", "x", 1)
    (tmp_path / "tone20.txt").write_text("\n".join(lines) + "\n")
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "tone20.txt" in result.stderr and "not a number" in result.stderr


def test_command_line_missing(tmp_path):
    record(tmp_path / "tone40.txt", -40)
    record(tmp_path / "tone20.txt", -20)
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert "twotone.txt" in result.stderr and "cannot be read" in result.stderr


# ==============================================================================
# One-tone mode
# ==============================================================================

COMPRESSION = ["comp_db", "small_gain_db", "strong_gain_db", "weak_dbm", "strong_dbm"]


def cubic_gain_db(cubic, dbm):
    incident = emf(dbm) / 2
    return 20 * math.log10(GAIN + 0.75 * cubic * incident ** 2)


@pytest.mark.parametrize("strong_dbm", [-20.0, -5.0])
def test_one_tone_command_line(tmp_path, strong_dbm):
    # the cubic takes 0.5 dB off at strong_dbm; twice as strong would take about 1 dB
    strong = emf(strong_dbm) / 2
    cubic = -4 / 3 * GAIN * (1 - 10 ** (-0.5 / 20)) / strong ** 2
    record(tmp_path / "tone40.txt", -40, cubic=cubic)
    record(tmp_path / "tone20.txt", strong_dbm, cubic=cubic)
    result = run_post(tmp_path, "--one-tone")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result.stdout)
    assert list(figures) == COMPRESSION
    expected = cubic_gain_db(cubic, -40) - cubic_gain_db(cubic, strong_dbm)
    assert expected == pytest.approx(0.5, abs=0.01)
    assert figures["comp_db"] == pytest.approx(expected, abs=0.01)
    assert figures["small_gain_db"] == pytest.approx(cubic_gain_db(cubic, -40), abs=0.01)
    assert figures["strong_dbm"] == pytest.approx(strong_dbm, abs=0.01)


def test_one_tone_matches_the_whole_bench(tmp_path):
    cubic = -4 / 3 * GAIN / 0.08 ** 2
    record(tmp_path / "tone40.txt", -40, cubic=cubic)
    record(tmp_path / "tone20.txt", -20, cubic=cubic)
    record(tmp_path / "twotone.txt", -35, -35, cubic=cubic)
    whole = printed_figures(run_post(tmp_path).stdout)
    alone = printed_figures(run_post(tmp_path, "--one-tone").stdout)
    assert alone == {name: whole[name] for name in COMPRESSION}
    assert "iip3_dbm" in whole


def test_one_tone_swapped_records(tmp_path):
    record(tmp_path / "tone40.txt", -40)
    record(tmp_path / "tone20.txt", -5)
    result = run_post(tmp_path, "--one-tone", "--weak", "tone20.txt", "--strong", "tone40.txt")
    assert result.returncode == 1
    assert "records swapped" in result.stderr


@pytest.mark.parametrize("broken, complaint", [
    ("tone40.txt", "cannot be read"),
    ("tone20.txt", "not a number"),
    ("tone40.txt", "shorter than the 25 ns window"),
], ids=["missing weak", "garbled strong", "short weak"])
def test_one_tone_bad_record(tmp_path, broken, complaint):
    record(tmp_path / "tone40.txt", -40)
    record(tmp_path / "tone20.txt", -5)
    path = tmp_path / broken
    if complaint == "cannot be read":
        path.unlink()
    elif complaint == "not a number":
        lines = path.read_text().splitlines()
        lines[200] = lines[200].replace("e", "x", 1)
        path.write_text("\n".join(lines) + "\n")
    else:
        record(path, -40, start=130e-9)
    result = run_post(tmp_path, "--one-tone")
    assert result.returncode == 1 and not result.stdout
    assert broken in result.stderr and complaint in result.stderr


def test_one_tone_refuses_second_pair(tmp_path):
    record(tmp_path / "tone40.txt", -40)
    record(tmp_path / "tone20.txt", -20)
    result = run_post(tmp_path, "--one-tone", "--second-pair", "second.txt")
    assert result.returncode == 2
    assert "--second-pair" in result.stderr
